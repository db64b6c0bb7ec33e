* pcf_ota macromodel, bistable first stage with a narrow hysteresis
.include pcf_loop.sp
.subckt pcf_ota VDD VSS INP INN OUTP OUTN IBIAS
Xcore VDD VSS INP INN OUTP OUTN IBIAS pcf_loop_core gx=70u ix=0.3u
.ends
