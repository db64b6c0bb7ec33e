* classab_buffer output swing of the follower into 10 kOhm to VDD/2
* The input is driven to each rail in turn, and the output's distance from that rail is printed.
XDUT vdd 0 inp out out ibias classab_buffer
VDD vdd 0 {vdd}
IBIAS ibias 0 10u
VIN inp 0 {vdd}
RL out mid 10k
VMID mid 0 {vdd/2}

.control
op
let high_v = v(vdd) - v(out)
print high_v
alter vin dc = 0
op
let low_v = v(out)
print low_v
.endc
.end
