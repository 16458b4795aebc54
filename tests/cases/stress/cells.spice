* Own cells: top, buffer and pull-up
.subckt rovref vdd vss vdig in out
Xcore vdd vss in mid rovref_core
Xbuf vdig vss mid out buffer
Xw_out out vss cparasitic c=10f
.ends rovref

.subckt buffer supply ground a y
Xup supply ground a y pullup
XMn y supply ground ground sg13_lv_nmos w=1u l=0.13u ; gate on the supply
.ends buffer

.subckt pullup top ground gate drain
XMp drain gate src top sg13_lv_pmos w=2u l=0.13u
XRs top src ground rppd w=1u l=2u
.ends pullup
