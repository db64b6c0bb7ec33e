* pcf_ota macromodel, bistable first stage that never crosses over within 150 mV
.include pcf_loop.sp
.subckt pcf_ota VDD VSS INP INN OUTP OUTN IBIAS
Xcore VDD VSS INP INN OUTP OUTN IBIAS pcf_loop_core gx=125u ix=1m
.ends
