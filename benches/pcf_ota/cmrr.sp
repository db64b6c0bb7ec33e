* pcf_ota common-mode rejection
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

* Null the output offset as in the ac bench
GSERVO servo 0 outp outn 50m
CSERVO servo 0 1
RSERVO servo 0 1e3

.control
op

* Sweep the differential gain at the pins
ac dec 50 1 1e9
let gain = (v(outp)-v(outn))/(v(inp)-v(inn))

* Drive both inputs in phase and sweep the common-mode gain
alter @vacn[acphase]=0
ac dec 50 1 1e9
let gain_cm = ((v(outp)+v(outn))/2)/((v(inp)+v(inn))/2)

* Read the rejection at 10 Hz and at the unity-gain frequency of the differential gain
let gain_db = db(ac1.gain)
let rejection_db = db(ac1.gain)-db(gain_cm)
meas ac unity_hz when gain_db=0 fall=1
meas ac cmrr_db find rejection_db at=10
meas ac cmrr_gbw_db find rejection_db at=unity_hz
.endc
.end
