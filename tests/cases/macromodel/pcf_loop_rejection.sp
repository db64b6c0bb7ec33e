* pcf_ota macromodel, common-mode and supply paths, no offset
.include pcf_loop.sp
.subckt pcf_ota VDD VSS INP INN OUTP OUTN IBIAS
Xcore VDD VSS INP INN OUTP OUTN IBIAS pcf_loop_core vos=0 gcm=1.5n ccm=2f
.ends
