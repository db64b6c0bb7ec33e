* pcf_ota macromodel, bistable first stage, R1 = -16 kOhm
.include pcf_loop.sp
.subckt pcf_ota VDD VSS INP INN OUTP OUTN IBIAS
Xcore VDD VSS INP INN OUTP OUTN IBIAS pcf_loop_core gx=125u
.ends
