* pcf_ota macromodel, bound (24) violated, gm5R1 = 10
.include pcf_loop.sp
.subckt pcf_ota VDD VSS INP INN OUTP OUTN IBIAS
Xcore VDD VSS INP INN OUTP OUTN IBIAS pcf_loop_core r1=40k
.ends
