* pcf_ota macromodel, inverted first stage
.include core.sp
.subckt pcf_ota VDD VSS INP INN OUTP OUTN IBIAS
Xcore VDD VSS INP INN OUTP OUTN IBIAS pcf_ota_core polarity=-1
.ends
