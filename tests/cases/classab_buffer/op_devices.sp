* classab_buffer quiescent point of the follower, with the output pair's current
* Written for the model test: the op bench's circuit, printing the current of each output device.
XDUT vdd 0 inp out out ibias classab_buffer
VDD vdd 0 {vdd}
IBIAS ibias 0 10u
VIN inp 0 {vdd/2}
RL out mid 10k
VMID mid 0 {vdd/2}

.control
op
let iq_ua = -1e6*i(vdd)
let iq_out_p_ua = 1e6*@n.xdut.xmpo.nsg13_hv_pmos[ids]
let iq_out_n_ua = 1e6*@n.xdut.xmno.nsg13_hv_nmos[ids]
print iq_ua iq_out_p_ua iq_out_n_ua
.endc
.end
