* pcf_ota Verilog-A model in the open loop of the ac bench
* The circuit and its readings are those of the ac bench. The block is whatever
* netlist is included, either the transistor netlist or the compiled model, so
* both are read on exactly the same deck.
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
* Load the compiled model, named relative to this deck
pre_osdi ../../build/pcf_ota/pcf_ota.osdi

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

* Read magnitude and phase at ten frequencies from 10 Hz to 100 MHz
meas ac mag_db_1 find gain_mag_db at=10
meas ac phase_deg_1 find phase_deg at=10
meas ac mag_db_2 find gain_mag_db at=100
meas ac phase_deg_2 find phase_deg at=100
meas ac mag_db_3 find gain_mag_db at=1k
meas ac phase_deg_3 find phase_deg at=1k
meas ac mag_db_4 find gain_mag_db at=10k
meas ac phase_deg_4 find phase_deg at=10k
meas ac mag_db_5 find gain_mag_db at=100k
meas ac phase_deg_5 find phase_deg at=100k
meas ac mag_db_6 find gain_mag_db at=1meg
meas ac phase_deg_6 find phase_deg at=1meg
meas ac mag_db_7 find gain_mag_db at=3meg
meas ac phase_deg_7 find phase_deg at=3meg
meas ac mag_db_8 find gain_mag_db at=10meg
meas ac phase_deg_8 find phase_deg at=10meg
meas ac mag_db_9 find gain_mag_db at=30meg
meas ac phase_deg_9 find phase_deg at=30meg
meas ac mag_db_10 find gain_mag_db at=100meg
meas ac phase_deg_10 find phase_deg at=100meg
.endc
.end
