* pcf_ota mismatch sample
XDUT vdd 0 inp inn outp outn ibias pcf_ota
VDD vdd 0 {vdd}
IBIAS ibias 0 10u
CLP outp 0 {cload}
CLN outn 0 {cload}
.param cload=5p

* Drive the inputs at the common mode with the servo correction, the swept
* difference and the test signal
VCM cm 0 {vicm}
ESERVOP inp_servo cm servo 0 0.5
ESERVON inn_servo cm servo 0 -0.5
VSHIFT shift 0 0
VSWEEP sweep 0 0
EDIFF diff 0 value={v(shift)+150m*v(sweep)*v(sweep)*v(sweep)}
EDIFFP inp_dc inp_servo diff 0 0.5
EDIFFN inn_dc inn_servo diff 0 -0.5
VACP inp inp_dc dc 0 ac 0.5
VACN inn inn_dc dc 0 ac 0.5 180

* Null the output offset as in the ac bench
GSERVO servo 0 outp outn 50m
CSERVO servo 0 1
RSERVO servo 0 1e3

* Kick the outputs apart with 9 fC at 10 ns
IKICK outn outp pulse(0 1u 10n 1n 1n 8n 1)

.control
* Report the input offset that the servo applies
op
let offset_mv = 1e3*(v(inn)-v(inp))
let center = v(servo)
print offset_mv

* Read the signed gain at 10 Hz, as in the ac bench
ac lin 3 5 15
let gain = (v(outp)-v(outn))/(v(inp)-v(inn))
let gain_db = db(gain[1])*real(gain[1])/abs(real(gain[1]))
print gain_db

* Sweep the difference with the servo off, up and then down over 150 mV about
* the offset, on a cubic grid that steps by 19 uV at the offset and by 21 mV at
* the ends. A unique transfer gives the same mean output both ways and runs
* from negative to positive. A bistable one follows a different branch each
* way, or where the sweep starts inside its hysteresis, stays on one branch or
* follows the unstable middle branch, which runs from positive to negative.
* The means leave out both ends, because rounding can add a point at one end
* of one sweep.
alter @eservop[gain]=0
alter @eservon[gain]=0
let center = op1.center
alter @vshift[dc]=center
dc vsweep -1 1 0.05
let vod = v(outp)-v(outn)
let inner = abs(v(sweep)) lt 0.99
let mean_up = mean(vod*inner)/mean(inner)
let low_end = v(sweep) lt -0.99
let high_end = v(sweep) gt 0.99
let cross_up = (mean(vod*low_end)/mean(low_end) lt 0)*(mean(vod*high_end)/mean(high_end) gt 0)
dc vsweep 1 -1 -0.05
let vod = v(outp)-v(outn)
let inner = abs(v(sweep)) lt 0.99
let mean_down = mean(vod*inner)/mean(inner)
let low_end = v(sweep) lt -0.99
let high_end = v(sweep) gt 0.99
let cross_down = (mean(vod*low_end)/mean(low_end) lt 0)*(mean(vod*high_end)/mean(high_end) gt 0)
let hysteresis = abs(mean_down-dc1.mean_up)
let latched = 1-(1-(hysteresis gt 20m))*dc1.cross_up*cross_down
print hysteresis
print latched

* Kick the open loop with the servo back on and compare the peaks of two
* windows. A right-half-plane pole grows, every other mode decays. Each window
* is longer than a period of the slowest complex pair near the bound (24),
* about 2 us, and a response that has already reached 0.1 V counts as grown,
* because a strong instability saturates within the first window.
alter @eservop[gain]=0.5
alter @eservon[gain]=-0.5
tran 20n 5u
let vod = v(outp)-v(outn)
let kick = abs(vod-vod[0])
let peak_early = vecmax(kick*(time gt 200n)*(time lt 2.5u))
let peak_late = vecmax(kick*(time gt 2.5u))
let growth = peak_late/peak_early
let unstable = (growth gt 1)+(peak_late gt 0.1) gt 0
print growth
print unstable
.endc
.end
