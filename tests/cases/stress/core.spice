* Extracted core, flat
.subckt rovref_core VDD VSS VIN OUT
X0 xota_d2 VIN xota_s VSS sg13_hv_nmos w=1u l=0.5u
XM1 OUT xota_d2 VDD VDD sg13_hv_pmos w=2u l=0.5u
+ ng=2
X2 VDD xota_d2 VSS rppd w=1u l=10u
X3 xota_s VSS VSS rppd w=1u l=10u
.ends rovref_core
