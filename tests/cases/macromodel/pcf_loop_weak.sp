* pcf_ota macromodel, too weak to reach unity gain
.include pcf_loop.sp
.subckt pcf_ota VDD VSS INP INN OUTP OUTN IBIAS
Xcore VDD VSS INP INN OUTP OUTN IBIAS pcf_loop_core gm1=1n r1=2k cc=0
.ends
