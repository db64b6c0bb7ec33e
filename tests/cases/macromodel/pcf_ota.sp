* pcf_ota macromodel, non-inverting
.include core.sp
.subckt pcf_ota VDD VSS INP INN OUTP OUTN IBIAS
Xcore VDD VSS INP INN OUTP OUTN IBIAS pcf_ota_core polarity=1
.ends
