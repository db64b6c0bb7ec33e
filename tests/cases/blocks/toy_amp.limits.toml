# Specification of the common-source test block, written here for the block-module tests

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 30

[[spec]]
name = "gbw"
figure = "ac.gbw_mhz"
min = 20
at = {cload = "1p"}
