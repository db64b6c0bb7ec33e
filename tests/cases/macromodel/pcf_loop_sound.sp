* pcf_ota macromodel, sound, gm5R1 = 4
.include pcf_loop.sp
.subckt pcf_ota VDD VSS INP INN OUTP OUTN IBIAS
Xcore VDD VSS INP INN OUTP OUTN IBIAS pcf_loop_core
.ends
