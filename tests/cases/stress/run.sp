Stress deck: two levels of own cells and an extracted core below xdut
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.param vdd=3.3
.include cells.spice
.include "core.spice"

Vdd vdd 0 {vdd}
Vdig vdig 0 1.2
Vin in 0 3.0
Xdut vdd 0 vdig in
+ out rovref
Rload out 0 10k

.control
tran 1n 1u
write stress.raw
.endc
.end
