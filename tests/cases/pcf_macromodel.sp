* pcf_ota small-signal macromodel from ideal VCCS, R and C
* Test fixture for the equations, never part of a block. Every value is a
* parameter that the test defines after this body.

* Drive one volt differential
VINP inp 0 dc 0 ac 0.5
VINN inn 0 dc 0 ac 0.5 180

* First stage, input pair with its output conductance
G1 n1 0 inp 0 {gm1}
G2 n2 0 inn 0 {gm1}
RO1 n1 0 {1/gds1}
RO2 n2 0 {1/gds1}

* First-stage load, diodes M3a and M4a and cross-coupled M3b and M4b
G3a n1 0 n1 0 {gm3a}
R3a n1 0 {1/gds3a}
G3b n1 0 n2 0 {gm3b}
R3b n1 0 {1/gds3b}
G4a n2 0 n2 0 {gm3a}
R4a n2 0 {1/gds3a}
G4b n2 0 n1 0 {gm3b}
R4b n2 0 {1/gds3b}
C1p n1 0 {c1}
C1n n2 0 {c1}

* Second-stage drivers M5 and M6 into the cascode nodes
G5 n3 0 n1 0 {gm5}
G6 n4 0 n2 0 {gm5}
R7s n3 0 {1/(gm7+gmb7)}
R8s n4 0 {1/(gm7+gmb7)}
C3p n3 0 {c3}
C3n n4 0 {c3}

* Cascodes M7 and M8 pass the current of their source node to the outputs
G7 0 outp n3 0 {gm7+gmb7}
G8 0 outn n4 0 {gm7+gmb7}
RCASP outp 0 {1/gds7+(1+(gm7+gmb7)/gds7)/gds5}
RCASN outn 0 {1/gds7+(1+(gm7+gmb7)/gds7)/gds5}

* Second-stage load, diodes M9a and M10a and cross-coupled M9b and M10b
G9a outp 0 outp 0 {gm9a}
R9a outp 0 {1/gds9a}
G9b outp 0 outn 0 {gm9b}
R9b outp 0 {1/gds9b}
G10a outn 0 outn 0 {gm9a}
R10a outn 0 {1/gds9a}
G10b outn 0 outp 0 {gm9b}
R10b outn 0 {1/gds9b}
C2p outp 0 {c2}
C2n outn 0 {c2}
CLP outp 0 {cload}
CLN outn 0 {cload}

* Compensation, each first-stage node to the output of the same polarity
Cc1 n1 outn {cc}
Cc2 n2 outp {cc}

.control
* Read the gain at ten frequencies, every second point from 1 kHz to 1 GHz
ac dec 3 1e3 1e9
let gain = (v(outp)-v(outn))/(v(inp)-v(inn))
let f_1 = real(frequency[0])
let re_1 = real(gain[0])
let im_1 = imag(gain[0])
let f_2 = real(frequency[2])
let re_2 = real(gain[2])
let im_2 = imag(gain[2])
let f_3 = real(frequency[4])
let re_3 = real(gain[4])
let im_3 = imag(gain[4])
let f_4 = real(frequency[6])
let re_4 = real(gain[6])
let im_4 = imag(gain[6])
let f_5 = real(frequency[8])
let re_5 = real(gain[8])
let im_5 = imag(gain[8])
let f_6 = real(frequency[10])
let re_6 = real(gain[10])
let im_6 = imag(gain[10])
let f_7 = real(frequency[12])
let re_7 = real(gain[12])
let im_7 = imag(gain[12])
let f_8 = real(frequency[14])
let re_8 = real(gain[14])
let im_8 = imag(gain[14])
let f_9 = real(frequency[16])
let re_9 = real(gain[16])
let im_9 = imag(gain[16])
let f_10 = real(frequency[18])
let re_10 = real(gain[18])
let im_10 = imag(gain[18])
print f_1 re_1 im_1 f_2 re_2 im_2 f_3 re_3 im_3 f_4 re_4 im_4 f_5 re_5 im_5
print f_6 re_6 im_6 f_7 re_7 im_7 f_8 re_8 im_8 f_9 re_9 im_9 f_10 re_10 im_10

* Read the unity-gain frequency and the phase lost on the way there
ac dec 1000 1e-3 1e10
let gain = (v(outp)-v(outn))/(v(inp)-v(inn))
let gain_db = db(gain)
let phase_deg = 180/pi*cph(gain)
meas ac unity_hz when gain_db=0 fall=1
meas ac phase_unity find phase_deg when gain_db=0 fall=1
meas ac phase_low find phase_deg at=1e-3
let lost_deg = phase_low-phase_unity
print lost_deg
.endc
.end
