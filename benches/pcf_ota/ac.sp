* pcf_ota open-loop gain, GBW and phase margin
XDUT vdd 0 inp inn outp outn ibias pcf_ota
VDD vdd 0 {vdd}
IBIAS ibias 0 10u
CLP outp 0 {cload}
CLN outn 0 {cload}

* Drive the inputs at the common mode with the servo correction and the test signal
VCM cm 0 {vicm}
ESERVOP inp_dc cm servo 0 0.5
ESERVON inn_dc cm servo 0 -0.5
VACP inp inp_dc dc 0 ac 0.5
VACN inn inn_dc dc 0 ac 0.5 180

* Null the output offset with an integrator. Its loop crosses over near 45 Hz at
* 75 dB, which would corrupt a gain read against the test source, so the gain is
* read over the block's own input pins, where the servo drops out. The servo is
* kept this fast so that a gain read in the wrong place fails the macromodel test.
* Its DC gain is held to 50, because the operating point fails to converge at
* some corners with a stiffer servo, and 50 times the block's own gain still
* nulls the outputs to well below a millivolt.
GSERVO servo 0 outp outn 50m
CSERVO servo 0 1
RSERVO servo 0 1e3

.control
* Report the input offset that the servo applies
op
let offset_mv = 1e3*(v(inn)-v(inp))
print offset_mv

* Sweep the differential gain at the pins
ac dec 100 1 1e9
let gain = (v(outp)-v(outn))/(v(inp)-v(inn))
let gain_mag_db = db(gain)
let gain_real = real(gain)
let phase_deg = 180/pi*cph(gain)

* Write the curve into the run folder for the datasheet
set wr_singlescale
set wr_vecnames
wrdata ac_curve.txt gain_mag_db phase_deg

* Read the signed low-frequency gain at 10 Hz
meas ac real_low find gain_real at=10
meas ac mag_low find gain_mag_db at=10
let gain_db = mag_low*real_low/abs(real_low)

* Read the unity-gain frequency and the phase lost on the way there. An
* inverted stage starts from positive feedback, so its margin is the phase
* lost counted from zero and reads negative.
meas ac unity_hz when gain_mag_db=0 fall=1
meas ac phase_unity find phase_deg when gain_mag_db=0 fall=1
meas ac phase_low find phase_deg at=10
let gbw_mhz = unity_hz/1e6
let pm_deg = 90+90*real_low/abs(real_low)-(phase_low-phase_unity)
print gain_db
print gbw_mhz
print pm_deg
.endc
.end
