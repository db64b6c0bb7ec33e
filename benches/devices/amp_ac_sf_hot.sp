* pcf_ota open loop at sf_hot (mos_sf, 125 C, VDD 3.0 V, cap_typ)
* The kit's .spiceinit must be copied beside this deck, because a deck can't
* include it.  Run: PDK=ihp-sg13g2 ngspice -b amp_ac_sf_hot.sp
.lib cornerMOShv.lib mos_sf
.lib cornerCAP.lib cap_typ
.temp 125
.param vdd=3.0
.include amp_bench.sp
.include amp_ac_control.sp
.end
