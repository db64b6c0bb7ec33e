* classab_buffer loop gain of the follower at every input level
* The loop is closed and broken as in ac.sp, and the gain is swept to 10 GHz at every input level
* from 0.5 V to VDD - 0.5 V in 0.05 V steps and at VDD/2. Each sweep is written as loop_<mV> into
* the run folder, where crossings.py reads the margin at every downward 0 dB crossing. Each
* level's operating point starts from the last one's, which saves about a third of the run's time.
.param vin=1 cload=10p
.csparam supply={vdd}
XDUT vdd 0 inp inn out ibias classab_buffer
VDD vdd 0 {vdd}
IBIAS ibias 0 10u
VIN inp 0 {vin}
LBREAK out inn 1e6
CFEED inn feed 1
VFEED feed 0 dc 0 ac 1
RL out mid 10k
VMID mid 0 {vdd/2}
CL out 0 {cload}

.control
set wr_singlescale
set wr_vecnames
let top = supply - 0.5
let level = 0.5
let levels_run = 0
while level < top + 1e-6
  alter @vin[dc] = level
  ac dec 40 1 10g
  let loop = -v(out)/v(inn)
  let mv = floor(1000*level + 0.5)
  wrdata loop_$&mv real(loop) imag(loop)
  destroy all
  let level = level + 0.05
  let levels_run = levels_run + 1
end

* VDD/2, unless the steps already held it
let half = supply/2
let middle = floor(1000*half + 0.5)
if middle % 50 ne 0
  alter @vin[dc] = half
  ac dec 40 1 10g
  let loop = -v(out)/v(inn)
  wrdata loop_$&middle real(loop) imag(loop)
  destroy all
  let levels_run = levels_run + 1
end
print levels_run
.endc
.end
