# Small-signal values of pcf_ota for the equation tests, in siemens and farads

# The cascode node is left out, as in the paper. Conductances are the inverse
# of the rO column.
[paper_table1]
about = "Table 1 of the PCF paper, with C1, C2 and Cc of its section 3"
cload = 5e-12
gm1 = 4.22e-3
gds1 = 9.1324200913242e-5
gm3a = 1.0e-3
gds3a = 8.7260034904014e-6
gm3b = 1.0e-3
gds3b = 8.7260034904014e-6
gm5 = 0.21e-3
gds5 = 1.5151515151515e-5
gm7 = 0.214e-3
gmb7 = 0.046e-3
gds7 = 7.8003120124805e-6
gm9a = 0.018e-3
gds9a = 8.0e-8
gm9b = 0.018e-3
gds9b = 8.0e-8
c1 = 325e-15
c2 = 137e-15
cc = 0.75e-12
c3 = 0.0

# gm and gds are gm/ID and gds/ID times the current of each group in the
# group table of the note, and gmb7 puts the cascode-node pole at its 1.97 GHz.
[first_sizing_5p]
about = "hand values of the note pcf_ota first sizing, gm5R1 = 1.91, at 5 pF"
cload = 5e-12
gm1 = 1.538e-3
gds1 = 7.9e-6
gm3a = 357.6e-6
gds3a = 4.4e-6
gm3b = 242.4e-6
gds3b = 3.0e-6
gm5 = 248e-6
gds5 = 4.92e-6
gm7 = 428e-6
gmb7 = 128e-6
gds7 = 7.32e-6
gm9a = 64.8e-6
gds9a = 0.07e-6
gm9b = 64.475e-6
gds9b = 0.07e-6
c1 = 158.5e-15
c2 = 1228.5e-15
cc = 1018e-15
c3 = 44.9e-15

[first_sizing_50p]
about = "the same values at 50 pF"
cload = 50e-12
gm1 = 1.538e-3
gds1 = 7.9e-6
gm3a = 357.6e-6
gds3a = 4.4e-6
gm3b = 242.4e-6
gds3b = 3.0e-6
gm5 = 248e-6
gds5 = 4.92e-6
gm7 = 428e-6
gmb7 = 128e-6
gds7 = 7.32e-6
gm9a = 64.8e-6
gds9a = 0.07e-6
gm9b = 64.475e-6
gds9b = 0.07e-6
c1 = 158.5e-15
c2 = 1228.5e-15
cc = 1018e-15
c3 = 44.9e-15

[low_gm5r1_20p]
about = "the first sizing with gm5 cut to 60 uS and Cc to 0.5 pF, gm5R1 = 0.46, at 20 pF"
cload = 20e-12
gm1 = 1.538e-3
gds1 = 7.9e-6
gm3a = 357.6e-6
gds3a = 4.4e-6
gm3b = 242.4e-6
gds3b = 3.0e-6
gm5 = 60e-6
gds5 = 4.92e-6
gm7 = 428e-6
gmb7 = 128e-6
gds7 = 7.32e-6
gm9a = 64.8e-6
gds9a = 0.07e-6
gm9b = 64.475e-6
gds9b = 0.07e-6
c1 = 158.5e-15
c2 = 1228.5e-15
cc = 0.5e-12
c3 = 44.9e-15

[high_gm5r1_10p]
about = "the first sizing with gm3b raised to 323.3 uS, gm5R1 = 5.0, at 10 pF"
cload = 10e-12
gm1 = 1.538e-3
gds1 = 7.9e-6
gm3a = 357.6e-6
gds3a = 4.4e-6
gm3b = 323.3e-6
gds3b = 3.0e-6
gm5 = 248e-6
gds5 = 4.92e-6
gm7 = 428e-6
gmb7 = 128e-6
gds7 = 7.32e-6
gm9a = 64.8e-6
gds9a = 0.07e-6
gm9b = 64.475e-6
gds9b = 0.07e-6
c1 = 158.5e-15
c2 = 1228.5e-15
cc = 1018e-15
c3 = 44.9e-15
