* classab_buffer follower kicked at its input
* Written for the test of the margin at every crossing. The follower is held at vin, 10 kOhm to
* VDD/2 in parallel with cload, and a pulse of 20 mV and 2 ns at 0.5 us kicks its input. A stable
* follower has rung down far below 1 mV from 2.5 us to 3.5 us; one that oscillates has not. The
* output of that window is written to kick_out for the test to count its cycles.
.param vin=1 cload=10p
XDUT vdd 0 inp out out ibias classab_buffer
VDD vdd 0 {vdd}
IBIAS ibias 0 10u
VIN inp 0 pulse({vin} {vin + 0.02} 0.5u 0.1n 0.1n 2n 1)
RL out mid 10k
VMID mid 0 {vdd/2}
CL out 0 {cload}

.control
set wr_singlescale
tran 0.2n 3.5u 2.5u 0.2n
meas tran top max v(out)
meas tran bottom min v(out)
let ring_mv = 1000*(top - bottom)
wrdata kick_out v(out)
print ring_mv
.endc
.end
