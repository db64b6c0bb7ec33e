* classab_buffer supply current of the follower at rest
* The follower's input sits at VDD/2 with 10 kOhm to VDD/2, so the output carries no load
* current. iq_ua is the whole current from the supply, the reference branch included. The
* bench's post script divides it by the stored prediction of the same corner for iq_ratio.
XDUT vdd 0 inp out out ibias classab_buffer
VDD vdd 0 {vdd}
IBIAS ibias 0 10u
VIN inp 0 {vdd/2}
RL out mid 10k
VMID mid 0 {vdd/2}

.control
op
let iq_ua = -1e6*i(vdd)
print iq_ua
.endc
.end
