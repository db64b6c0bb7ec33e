# Input of `boxsizer size` for the common-source test block, on the committed table slice

block = "toy_amp"
kit = "ihp-sg13g2"
limits = "tests/cases/blocks/toy_amp.limits.toml"
config = "tests/cases/blocks/toy_amp.limits.toml"
tables = "tests/cases/tables"
output = "build/test_toy_amp.toml"

[bias]
current_ua = 10.0

[guard]
gain_db = 3.0

[search]
seed = 1
generations = 12
population = 8
polish_iterations = 80

[start]
l = 2.0
w = 50.0
