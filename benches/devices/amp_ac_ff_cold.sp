* pcf_ota open loop at ff_cold (mos_ff, -40 C, VDD 3.6 V, cap_bcs)
* The kit's .spiceinit must be copied beside this deck, because a deck can't
* include it.  Run: PDK=ihp-sg13g2 ngspice -b amp_ac_ff_cold.sp
.lib cornerMOShv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.temp -40
.param vdd=3.6
.include amp_bench.sp
.include amp_ac_control.sp
.end
