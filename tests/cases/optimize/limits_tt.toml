# Specification of pcf_ota cut to its typical corner, for the optimiser test on the
# committed table slice. Written here from signoff/pcf_ota.limits.toml, with the area
# limit raised to 20000 um2 so that the start of the test's search is feasible.

kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {vicm = 1.0}

# Binding rows

[[spec]]
name = "dc_gain"
figure = "ac.gain_db"
min = 70
unit = "dB"
about = "signed differential DC gain with the output offset nulled, negative where OUTP does not follow INP"
at = {cload = "5p"}

[[spec]]
name = "gbw"
figure = "ac.gbw_mhz"
min = 20
unit = "MHz"
about = "unity-gain frequency of the differential gain, 5 pF on each output"
at = {cload = "5p"}

[[spec]]
name = "phase_margin"
figure = "ac.pm_deg"
min = 50
unit = "deg"
about = "phase margin for CL from 5 pF to 50 pF on each output"
at = {cload = ["5p", "10p", "20p", "30p", "50p"]}

[[spec]]
name = "supply_current"
figure = "op.idd_ua"
max = 400
unit = "uA"
about = "all current drawn by the block, the reference branch included"

[[spec]]
name = "area"
figure = "pcf_ota.area_um2"
max = 20000
unit = "um2"
about = "bounding box of the layout, guard ring included"

[[spec]]
name = "mc_latched"
figure = "mc.latched"
max = 0
about = "1 where the DC transfer is bistable or never crosses zero"
samples = 30
corners = ["tt", "ss_hot", "ff_cold", "sf_hot", "fs_cold"]

[[spec]]
name = "mc_gain"
figure = "mc.gain_db"
min = 60
unit = "dB"
about = "signed differential DC gain of every mismatch sample, offset nulled"
samples = 30
corners = ["tt", "ss_hot", "ff_cold", "sf_hot", "fs_cold"]

[[spec]]
name = "mc_unstable"
figure = "mc.unstable"
max = 0
about = "1 where the open loop with 5 pF on each output has a pole in the right half plane"
samples = 30
corners = ["tt", "ss_hot", "ff_cold", "sf_hot", "fs_cold"]

# Stretch rows

[[spec]]
name = "psrr_at_gbw"
figure = "psrr.psrr_gbw_db"
min = 20
unit = "dB"
about = "PSRR+ at the unity-gain frequency, 5 pF on each output"
at = {cload = "5p"}
stretch = true

[[spec]]
name = "cmrr_dc"
figure = "cmrr.cmrr_db"
min = 90
unit = "dB"
about = "low-frequency CMRR"
stretch = true

[[spec]]
name = "noise_1meg"
figure = "noise.vn_1meg_nv"
max = 10
unit = "nV/rtHz"
about = "input-referred noise density at 1 MHz"
stretch = true

[[spec]]
name = "offset_sigma"
figure = "mc.offset_mv"
max = 3
unit = "mV"
about = "standard deviation of the input-referred offset"
samples = 30
statistic = "sigma"
stretch = true

[[spec]]
name = "gbw_50p"
figure = "ac.gbw_mhz"
unit = "MHz"
about = "unity-gain frequency with 50 pF on each output"
at = {cload = "50p"}
stretch = true

[[spec]]
name = "psrr_dc"
figure = "psrr.psrr_dc_db"
unit = "dB"
about = "low-frequency PSRR+"
stretch = true

[[spec]]
name = "cmrr_at_gbw"
figure = "cmrr.cmrr_gbw_db"
unit = "dB"
about = "CMRR at the unity-gain frequency"
stretch = true

[[spec]]
name = "noise_10k"
figure = "noise.vn_10k_nv"
unit = "nV/rtHz"
about = "input-referred noise density at 10 kHz"
stretch = true

[[spec]]
name = "settling"
figure = "tran.settle_ns"
unit = "ns"
about = "0.1 % settling of a 0.5 V differential step in unity gain, 5 pF on each output"
stretch = true

[[spec]]
name = "slew_rate"
figure = "tran.slew_vus"
unit = "V/us"
about = "slew rate of a full differential step in unity gain, 5 pF on each output"
stretch = true
