* pcf_ota input-referred noise
XDUT vdd 0 inp inn outp outn ibias pcf_ota
VDD vdd 0 {vdd}
IBIAS ibias 0 10u
CLP outp 0 {cload}
CLN outn 0 {cload}
.param cload=5p

* Drive the inputs at the common mode with the servo correction and the test signal
VCM cm 0 {vicm}
ESERVOP inp_dc cm servo 0 0.5
ESERVON inn_dc cm servo 0 -0.5
VACP inp inp_dc dc 0 ac 0.5
VACN inn inn_dc dc 0 ac 0.5 180

* Null the output offset as in the ac bench. The servo resistor is kept
* noiseless, so that only the block adds noise.
GSERVO servo 0 outp outn 50m
CSERVO servo 0 1
RSERVO servo 0 1e3 noisy=0

.control
op

* Sweep the differential gain at the pins, where the servo drops out
ac dec 10 1e3 1e7
let gain = (v(outp)-v(outn))/(v(inp)-v(inn))

* Sweep the differential output noise on the same grid, ten points a decade so
* that 10 kHz and 1 MHz are points of it, and refer it to the input with that gain
noise v(outp,outn) vacp dec 10 1e3 1e7
let vn_10k_nv = 1e9*noise1.onoise_spectrum[10]/abs(ac1.gain[10])
let vn_1meg_nv = 1e9*noise1.onoise_spectrum[30]/abs(ac1.gain[30])
print vn_10k_nv
print vn_1meg_nv
.endc
.end
