* PCF loop macromodel of pcf_ota with limited stage currents
.subckt pcf_loop_core VDD VSS INP INN OUTP OUTN IBIAS
+ gm1=1.5m r1=16k c1=0.16p gx=0 ix=10u gcm=1.5n ccm=0
+ gm5=250u up=80u down=80u r2=2meg c2=0.3p cc=1p
+ vref=3.3 vos=1m vocm=1.2 iq=330u rbias=100k

* Steer the input difference and the offset into N1 and N2, the offset taken from VDD
G1 N1 VSS INP INN {gm1/2}
G2 N2 VSS INN INP {gm1/2}
Goffset1 N1 VSS VDD VSS {gm1/2*vos/vref}
Goffset2 N2 VSS VDD VSS {-gm1/2*vos/vref}

* Couple the input common mode into both first-stage outputs
Ecm CMI VSS value={(v(INP)+v(INN))/2-v(VSS)}
Gcm1 N1 VSS CMI VSS {gcm}
Gcm2 N2 VSS CMI VSS {gcm}
Ccm1 CMI N1 {ccm}
Ccm2 CMI N2 {ccm}

* Load each first-stage output, with a cross-coupled negative conductance that
* saturates at ix, so that gx above 1/r1 makes the stage bistable
R1a N1 VSS {r1}
R1b N2 VSS {r1}
C1a N1 VSS {c1}
C1b N2 VSS {c1}
Bx1 N1 VSS I={-ix*tanh(gx*(v(N1)-v(N2))/(2*ix))}
Bx2 N2 VSS I={-ix*tanh(gx*(v(N2)-v(N1))/(2*ix))}

* Drive the outputs, with the whole differential current limited to up for a
* rising and to down for a falling OUTP minus OUTN
B5 OUTP VSS I={v(N1) > v(VSS) ? down/2*tanh(gm5*(v(N1)-v(VSS))/(down/2)) : up/2*tanh(gm5*(v(N1)-v(VSS))/(up/2))}
B6 OUTN VSS I={v(N2) > v(VSS) ? up/2*tanh(gm5*(v(N2)-v(VSS))/(up/2)) : down/2*tanh(gm5*(v(N2)-v(VSS))/(down/2))}
Gcmp VSS OUTP VDD VSS {vocm/(r2*vref)}
Gcmn VSS OUTN VDD VSS {vocm/(r2*vref)}
R2p OUTP VSS {r2}
R2n OUTN VSS {r2}
C2p OUTP VSS {c2}
C2n OUTN VSS {c2}

* Feed each first-stage output forward to the output of the same polarity
Cc1 N1 OUTN {cc}
Cc2 N2 OUTP {cc}

* Draw the supply and reference currents
Gquiescent VDD VSS VDD VSS {iq/vref}
Rbias VDD IBIAS {rbias}
.ends
