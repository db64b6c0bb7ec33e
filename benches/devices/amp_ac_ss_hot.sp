* pcf_ota open loop at ss_hot (mos_ss, 125 C, VDD 3.0 V, cap_wcs)
* The kit's .spiceinit must be copied beside this deck, because a deck can't
* include it.  Run: PDK=ihp-sg13g2 ngspice -b amp_ac_ss_hot.sp
.lib cornerMOShv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.temp 125
.param vdd=3.0
.include amp_bench.sp
.include amp_ac_control.sp
.end
