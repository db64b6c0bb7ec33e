* classab_buffer loop gain of the follower
* The follower's loop is closed for DC through a large inductor from OUT to INN and broken
* above 1 Hz, where a large capacitor feeds the test signal into INN. INN is a gate, so the
* break does not load the loop, and the loop gain is -V(OUT)/V(INN).
* inlevel sets the input: -1 is 0.5 V, 0 is VDD/2 and 1 is VDD - 0.5 V.
.param inlevel=0 cload=10p
XDUT vdd 0 inp inn out ibias classab_buffer
VDD vdd 0 {vdd}
IBIAS ibias 0 10u
VIN inp 0 {vdd/2 + inlevel*(vdd/2 - 0.5)}
LBREAK out inn 1e6
CFEED inn feed 1
VFEED feed 0 dc 0 ac 1
RL out mid 10k
VMID mid 0 {vdd/2}
CL out 0 {cload}

.control
ac dec 40 1 1e9
let loop = -v(out)/v(inn)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac gbw_hz when loop_db=0 fall=1
meas ac phase_at_gbw find loop_deg at=gbw_hz
let gbw_mhz = gbw_hz/1e6
let pm_deg = 180 + phase_at_gbw
let dc_loop_db = loop_db[0]
print gbw_mhz pm_deg dc_loop_db
.endc
.end
