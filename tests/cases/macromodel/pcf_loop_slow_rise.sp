* pcf_ota macromodel, differential current 40 uA rising, 80 uA falling
.include pcf_loop.sp
.subckt pcf_ota VDD VSS INP INN OUTP OUTN IBIAS
Xcore VDD VSS INP INN OUTP OUTN IBIAS pcf_loop_core r1=2k cc=0 up=40u down=80u
.ends
