* pcf_ota as its compiled Verilog-A model
* The model's module is loaded by pre_osdi in the bench that includes this file.
.model pcf_ota_va pcf_ota
.subckt pcf_ota VDD VSS INP INN OUTP OUTN IBIAS
NVA VDD VSS INP INN OUTP OUTN IBIAS pcf_ota_va
.ends
