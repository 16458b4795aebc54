.subckt rovref_core vdd vss vbg sense fb out ibn_ota ibn_bfvf ibp_bfvf ibp_pre pd pd_p
Xota vdd vss vbg sense vset ibn_ota ibp_pre pd pd_p rovref_ota
Xbfvf vdd vss vset fb out ibn_bfvf ibp_bfvf pd pd_p rovref_bfvf
.ends rovref_core
