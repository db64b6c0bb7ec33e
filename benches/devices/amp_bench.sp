* pcf_ota open-loop bench with a DC servo
* The corner deck sets vdd and the model sections before it includes this file.

* The schematic netlist, written by `make netlist` from the sizing file
.include ../../build/pcf_ota/pcf_ota.spice
.param vicm=1.0 cl=5p

VDD vdd 0 {vdd}
IB ibias 0 10u
XDUT vdd 0 inp inn outp outn ibias pcf_ota
CLP outp 0 {cl}
CLN outn 0 {cl}

* ac drive of 0.5 V on each input, opposite in sign
Vcm cm 0 {vicm}
Vacp acp 0 dc 0 ac 0.5
Vacn acn 0 dc 0 ac -0.5
Esrvp inp cmp acp 0 1
Esrvn inn cmn acn 0 1

* servo that nulls V(OUTP) - V(OUTN) by moving the input difference
* Keep its DC loop gain near 1e3 times the amplifier's. At 1e6 (Rint of
* 1e12) the operating point at tt and ss_hot converged to a false latched
* state with the servo output far outside the supplies.
Ep cmp cm sx 0 0.5
En cmn cm sx 0 -0.5
Gint sx 0 outp outn 1u
Cint sx 0 1
Rint sx 0 1e9
