# Input of `boxsizer size` for the optimiser test on the committed table slice,
# written here from designs/pcf_ota/spec.toml. The rows, corners and loads are read
# from the specification and the signoff configuration named here, so that
# nothing of the specification is typed twice. The start differs from the hand
# sizing, so that it meets every constraint on the coarse tables of the slice.

block = "pcf_ota"
kit = "ihp-sg13g2"
limits = "tests/cases/optimize/limits_tt.toml"
config = "tests/cases/optimize/limits_tt.toml"
tables = "tests/cases/tables"
output = "build/test_sizing.toml"

[bias]
ibias_ua = 10.0

# Guard bands of the tool for wiring and extraction, taken off each limit
[guard]
gain_db = 3.0
gbw_fraction = 0.2
pm_deg = 5.0
current_fraction = 0.05

# Design conditions that the specification does not give
[design]
saturation_margin_v = 0.1
mismatch_sigma = 4.5
cap_bottom_fraction = 0.004
wire_n1_ff = 100.0
wire_n3_ff = 40.0
wire_out_ff = 190.0

# Layout limits on the finger width of every group, in um
[layout]
script = "designs/pcf_ota/layout.tcl"
max_finger_um = 10.0
min_pair_fingers = 2

# Search, stopped by count
[search]
seed = 1
generations = 3
population = 3
polish_iterations = 5

# Start of the search: the hand sizing of the first cut, in the variables of
# the search (lengths and widths in um, a ratio of widths, a side in um and
# finger counts of the tail mirrors)
[start]
pair_l = 0.6
pair_w = 400.0
load1_l = 1.0
load1a_w = 7.8
load1_ratio = 0.6795
driver_l = 0.6
driver_w = 18.0
cascode_l = 0.4
cascode_w = 40.0
load2_l = 10.0
load2a_w = 14.0
load2_ratio = 0.995
mirror_l = 1.0
mirror_finger = 4.0
casdiode_l = 1.0
casdiode_w = 30.0
cc_side = 26.0
tail1_fingers = 25
tail2_fingers = 8
