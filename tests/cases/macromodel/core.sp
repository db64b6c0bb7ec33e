* Two-pole, one-zero macromodel of pcf_ota
.subckt pcf_ota_core VDD VSS INP INN OUTP OUTN IBIAS polarity=1
.param gm1=250u r1=1.5meg rz=40 c1=16p
.param gm2=10m r2=750 c2=0.2p
.param vref=3.3 vos=2m vocm=1.2 iq=330u rbias=100k

* Take the offset, the output common mode and the quiescent current from VDD,
* because the model holds no independent source.
G1 VSS N1 INP INN {polarity*gm1}
Goffset VSS N1 VDD VSS {polarity*gm1*vos/vref}
R1 N1 VSS {r1}
Rz N1 NZ {rz}
C1 NZ VSS {c1}

* Drive the outputs in antiphase about the common mode
G2p VSS OUTP N1 VSS {gm2}
G2n OUTN VSS N1 VSS {gm2}
Gcmp VSS OUTP VDD VSS {vocm/(r2*vref)}
Gcmn VSS OUTN VDD VSS {vocm/(r2*vref)}
R2p OUTP VSS {r2}
R2n OUTN VSS {r2}
C2p OUTP VSS {c2}
C2n OUTN VSS {c2}

* Draw the supply and reference currents
Gquiescent VDD VSS VDD VSS {iq/vref}
Rbias VDD IBIAS {rbias}
.ends
