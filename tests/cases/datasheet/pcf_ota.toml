# Small specification of pcf_ota for the committed datasheet run, written by hand
# from the rows of signoff/pcf_ota.limits.toml with two corners

[[cell]]
name = "pcf_ota"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {vicm = 1.0}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.0
temp = 125
cap = "wcs"
params = {vicm = 1.0}

[[spec]]
name = "dc_gain"
figure = "ac.gain_db"
min = 70
unit = "dB"
about = "signed differential DC gain with the output offset nulled"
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
at = {cload = ["5p", "50p"]}

[[spec]]
name = "supply_current"
figure = "op.idd_ua"
max = 400
unit = "uA"
about = "all current drawn by the block, the reference branch included"

[[spec]]
name = "area"
figure = "pcf_ota.area_um2"
max = 12000
unit = "um2"
about = "bounding box of the layout, guard ring included"

[[spec]]
name = "mc_latched"
figure = "mc.latched"
max = 0
about = "1 where the DC transfer is bistable or never crosses zero"
samples = 3
corners = ["tt"]

[[spec]]
name = "gbw_50p"
figure = "ac.gbw_mhz"
unit = "MHz"
about = "unity-gain frequency with 50 pF on each output"
at = {cload = "50p"}
stretch = true
