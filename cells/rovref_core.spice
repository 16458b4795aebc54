.subckt rovref_core vdd vss vdig vbg sense fb out ibn_ota ibn_bfvf ibp_bfvf pd pd_p preb
Xota vdd vss vdig vbg sense vset ibn_ota pd pd_p preb rovref_ota
Xbfvf vdd vss vset fb out ibn_bfvf ibp_bfvf pd pd_p rovref_bfvf
Xw_vset vset vss cparasitic c=20f
.ends rovref_core
