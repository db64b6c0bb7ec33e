* pcf_ota open loop at tt (mos_tt, 27 C, VDD 3.3 V, cap_typ)
* The kit's .spiceinit must be copied beside this deck, because a deck can't
* include it.  Run: PDK=ihp-sg13g2 ngspice -b amp_ac_tt.sp
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3
.include amp_bench.sp
.include amp_ac_control.sp
.end
