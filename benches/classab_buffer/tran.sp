* classab_buffer step response and power-up of the follower
* Power-up: VDD ramps from 0 V to its value in 10 us with the input held at inlevel (-1 is
* 0.5 V, 0 is VDD/2, 1 is VDD - 0.5 V) and a load of rload to VDD/2 (1e12 stands for none).
* start_error_mv is the largest |V(OUT) - V(INP)| from 20 us after the ramp, 30 us, to the end.
* Step: two more followers on a steady supply, each 10 kOhm to VDD/2 in parallel with 10 pF
* or 50 pF, take a 1 V step from VDD/2 - 0.5 V to VDD/2 + 0.5 V at 20 us; overshoot in percent
* of the step, and the time after the edge until the output stays within 1 mV (0.1 percent).
.param inlevel=0 rload=10e3
XDUT vdd 0 inp out out ibias classab_buffer
VDD vdd 0 pwl(0 0 10u {vdd})
IBIAS ibias 0 10u
VIN inp 0 {vdd/2 + inlevel*(vdd/2 - 0.5)}
RL out mid {rload}
VMID mid 0 {vdd/2}

XS10 svdd 0 sinp s10 s10 sibias10 classab_buffer
XS50 svdd 0 sinp s50 s50 sibias50 classab_buffer
VSDD svdd 0 {vdd}
ISBIAS10 sibias10 0 10u
ISBIAS50 sibias50 0 10u
VSIN sinp 0 pwl(0 {vdd/2 - 0.5} 20u {vdd/2 - 0.5} 20.01u {vdd/2 + 0.5})
RS10 s10 smid 10e3
RS50 s50 smid 10e3
VSMID smid 0 {vdd/2}
CS10 s10 0 10p
CS50 s50 0 50p

.control
tran 5n 40u
let start_error = abs(v(out) - v(inp))
meas tran start_max max start_error from=30u to=40u
let start_error_mv = 1e3*start_max
meas tran final_10p find v(s10) at=40u
meas tran final_50p find v(s50) at=40u
meas tran top_10p max v(s10) from=20u to=40u
meas tran top_50p max v(s50) from=20u to=40u
let overshoot_pct_10p = 100*(top_10p - final_10p)
let overshoot_pct_50p = 100*(top_50p - final_50p)
let miss_10p = abs(v(s10) - final_10p)
let miss_50p = abs(v(s50) - final_50p)
meas tran last_10p when miss_10p=1m cross=last from=20.01u
meas tran last_50p when miss_50p=1m cross=last from=20.01u
let settle_us_10p = (last_10p - 20.01u)*1e6
let settle_us_50p = (last_50p - 20.01u)*1e6
print start_error_mv overshoot_pct_10p settle_us_10p overshoot_pct_50p settle_us_50p
.endc
.end
