* pcf_ota step response in unity-gain capacitive feedback
XDUT vdd 0 inp inn outp outn ibias pcf_ota
VDD vdd 0 {vdd}
IBIAS ibias 0 10u
CLP outp 0 {cload}
CLN outn 0 {cload}
.param cload=5p

* Step the differential source by 0.5 V up and down for settling, then by 1 V up and down for slewing.
* The windows are 2 us and 1 us long, because a second stage of 10 uA a side slews at
* only a few V/us.
VSTEP step 0 pwl(0 0 10n 0 10.1n 0.5 2010n 0.5 2010.1n 0 4010n 0 4010.1n 1 5010n 1 5010.1n 0)
ESP sp 0 value={vicm+v(step)/2}
ESN sn 0 value={vicm-v(step)/2}

* Close the loop with 1 pF in and 1 pF back, as in the unity-gain amplifier
CINP sp inp 1p
CINN sn inn 1p
CFP outn inp 1p
CFN outp inn 1p

* Hold the input common mode at vicm with the DC feedback resistors. They are
* fed from the output difference about vicm, and are 10 GOhm so that their
* droop stays far below the 0.1 % band.
EFBP fbp 0 value={vicm+(v(outn)-v(outp))/2}
EFBN fbn 0 value={vicm+(v(outp)-v(outn))/2}
RFBP fbp inp 10g
RFBN fbn inn 10g

.control
tran 1n 6010n
let vod = v(outp)-v(outn)

* Read the levels before each step, taking the end of each window as settled
meas tran start_up find vod at=9n
meas tran final_up find vod at=2009n
meas tran final_down find vod at=4009n
meas tran slew_low find vod at=4009n
meas tran slew_high find vod at=5009n
meas tran slew_end find vod at=6009n

* Stop where the output misses its steps by more than 10 % in all, because each
* band is taken from the output's own step
let miss_settle = abs((final_up-start_up)/0.5-1)+abs((final_up-final_down)/0.5-1)
let miss_slew = abs(slew_high-slew_low-1)+abs(slew_high-slew_end-1)
if (miss_settle gt 0.1)+(miss_slew gt 0.1) gt 0
  echo "Error: the output steps are not those of the source"
end

* Find the last exit from the 0.1 % band in each window
let band_up = 1e-3*abs(final_up-start_up)
let band_down = 1e-3*abs(final_down-final_up)
let error_up = abs(vod-final_up)/band_up*(time gt 10n)*(time lt 2009n)
let error_down = abs(vod-final_down)/band_down*(time gt 2010n)*(time lt 4009n)
meas tran settled_up when error_up=1 fall=last
meas tran settled_down when error_down=1 fall=last
let settle_up_ns = 1e9*(settled_up-10n)
let settle_down_ns = 1e9*(settled_down-2010n)

* Take the slope from 20 % to 80 % of each 1 V step
let rise = (vod-slew_low)/(slew_high-slew_low)
let fall = (vod-slew_high)/(slew_end-slew_high)
meas tran rise_20 when rise=0.2 rise=1 td=4010n
meas tran rise_80 when rise=0.8 rise=1 td=4010n
meas tran fall_20 when fall=0.2 rise=1 td=5010n
meas tran fall_80 when fall=0.8 rise=1 td=5010n
let slew_up_vus = 0.6e-6*abs(slew_high-slew_low)/(rise_80-rise_20)
let slew_down_vus = 0.6e-6*abs(slew_end-slew_high)/(fall_80-fall_20)

* Report the slower edge of each
let settle_ns = (settle_up_ns+settle_down_ns+abs(settle_up_ns-settle_down_ns))/2
let slew_vus = (slew_up_vus+slew_down_vus-abs(slew_up_vus-slew_down_vus))/2
print settle_up_ns settle_down_ns slew_up_vus slew_down_vus
print settle_ns
print slew_vus
.endc
.end
