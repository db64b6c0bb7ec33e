* classab_buffer open-loop gain at VDD/2, against the loop gain of the ac bench
* Written for the test of the ac bench's method. A closed follower gives the DC level of INN;
* a second copy with its loop open then takes that level plus the test signal at INN, into
* 10 kOhm to VDD/2 in parallel with cload, and its gain -V(OUT)/V(INN) is the loop gain.
.param cload=10p
XCLOSED vdd 0 inp oc oc ibias1 classab_buffer
XOPEN vdd 0 inp inn out ibias2 classab_buffer
VDD vdd 0 {vdd}
IBIAS1 ibias1 0 10u
IBIAS2 ibias2 0 10u
VIN inp 0 {vdd/2}
VINN inn 0 dc {vdd/2} ac 1
RLC oc mid 10k
RL out mid 10k
VMID mid 0 {vdd/2}
CL out 0 {cload}

.control
op
let level = v(oc)
alter @vinn[dc] = level
op
let open_out_v = v(out)
let closed_out_v = v(oc)
print open_out_v closed_out_v
ac dec 40 1 1e9
let loop = -v(out)/v(inn)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac gbw_hz when loop_db=0 fall=1
meas ac phase_at_gbw find loop_deg at=gbw_hz
let gbw_mhz = gbw_hz/1e6
let pm_deg = 180 + phase_at_gbw
print gbw_mhz pm_deg
.endc
.end
