* pcf_ota open loop at fs_cold (mos_fs, -40 C, VDD 3.6 V, cap_typ)
* The kit's .spiceinit must be copied beside this deck, because a deck can't
* include it.  Run: PDK=ihp-sg13g2 ngspice -b amp_ac_fs_cold.sp
.lib cornerMOShv.lib mos_fs
.lib cornerCAP.lib cap_typ
.temp -40
.param vdd=3.6
.include amp_bench.sp
.include amp_ac_control.sp
.end
