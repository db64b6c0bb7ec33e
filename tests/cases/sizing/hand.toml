# Hand-written first sizing of pcf_ota, from the hand calculation in the
# note "pcf_ota first sizing". Widths are the total width of one device in
# um, and fingers and units are counted per device.

cell = "pcf_ota"
kit = "ihp-sg13g2"
source = "hand"

[bias]
ibias_ua = 10.0

[currents]
tail1_ua = 250.0
tail2_ua = 80.0
casbias_ua = 10.0

[capacitor]
w_um = 26.0
l_um = 26.0

[group.pair]
model = "sg13_hv_pmos"
devices = ["M1", "M2"]
w_um = 280.0
l_um = 0.6
fingers = 56
units = 4

[group.load1a]
model = "sg13_hv_nmos"
devices = ["M3a", "M4a"]
w_um = 7.8
l_um = 1.0
fingers = 2
units = 2

[group.load1b]
model = "sg13_hv_nmos"
devices = ["M3b", "M4b"]
w_um = 5.3
l_um = 1.0
fingers = 2
units = 2

[group.driver]
model = "sg13_hv_pmos"
devices = ["M5", "M6"]
w_um = 18.0
l_um = 0.6
fingers = 2
units = 2

[group.cascode]
model = "sg13_hv_pmos"
devices = ["M7", "M8"]
w_um = 40.0
l_um = 0.4
fingers = 8
units = 2

[group.load2a]
model = "sg13_hv_nmos"
devices = ["M9a", "M10a"]
w_um = 14.0
l_um = 14.0
fingers = 2
units = 2

[group.load2b]
model = "sg13_hv_nmos"
devices = ["M9b", "M10b"]
w_um = 13.93
l_um = 14.0
fingers = 2
units = 2

[group.tail1]
model = "sg13_hv_pmos"
devices = ["Mt1"]
w_um = 100.0
l_um = 1.0
fingers = 25
units = 5

[group.tail2]
model = "sg13_hv_pmos"
devices = ["Mt2"]
w_um = 32.0
l_um = 1.0
fingers = 8
units = 2

[group.ref]
model = "sg13_hv_pmos"
devices = ["MB1"]
w_um = 4.0
l_um = 1.0
fingers = 1
units = 1

[group.casbias]
model = "sg13_hv_pmos"
devices = ["MB2"]
w_um = 4.0
l_um = 1.0
fingers = 1
units = 1

[group.casdiode]
model = "sg13_hv_nmos"
devices = ["MB3"]
w_um = 30.0
l_um = 1.0
fingers = 4
units = 1
