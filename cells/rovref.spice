.subckt rovref vdd vss vdig en vbg vref clk bit vg

* BIAS AND CORE
Xbias vdd vss vdig en vbg ibn_ota ibn_bfvf ibp_bfvf ibp_pre pd pd_p ibn_drv rovref_bias
Xcore vdd vss vbg vref vref vref ibn_ota ibn_bfvf ibp_bfvf ibp_pre pd pd_p rovref_core

* DRIVER SUPPLY, DAC AND DECOUPLING
Xdrvsup vdd vss vdig vref vdrv ibn_drv pd pd_p rovref_drvsup
Xdac vdig vss vref vdrv clk bit vg rovref_dac
Xdecap vref vss rovref_decap

* WIRE LOADS
* vref runs from the core across the decap bank to the DAC slice, about 400 um
Xw_vref vref vss cparasitic c=80f
Xw_vdrv vdrv vss cparasitic c=80f                   ; from the follower beside the core, alongside vref
Xw_ibn_drv ibn_drv vss cparasitic c=15f
Xw_ibn_ota ibn_ota vss cparasitic c=15f
Xw_ibn_bfvf ibn_bfvf vss cparasitic c=15f
Xw_ibp_bfvf ibp_bfvf vss cparasitic c=15f
Xw_ibp_pre ibp_pre vss cparasitic c=15f
Xw_pd pd vss cparasitic c=20f
Xw_pd_p pd_p vss cparasitic c=20f
Xw_vbg vbg vss cparasitic c=10f
.ends rovref
