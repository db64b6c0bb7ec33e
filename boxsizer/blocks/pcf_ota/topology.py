# Topology of pcf_ota

PORTS = [
    ("VDD", "inout", "supply, 3.3 V nominal"),
    ("VSS", "inout", "ground and substrate"),
    ("INP", "in", "non-inverting input"),
    ("INN", "in", "inverting input"),
    ("OUTP", "out", "output that follows INP"),
    ("OUTN", "out", "output that follows INN"),
    ("IBIAS", "inout", "reference current drawn out of the pin"),
]

# Terminals of each transistor: drain, gate, source, body
TRANSISTORS = {
    "MB1": ("IBIAS", "IBIAS", "VDD", "VDD"),
    "Mt1": ("TAIL1", "IBIAS", "VDD", "VDD"),
    "Mt2": ("TAIL2", "IBIAS", "VDD", "VDD"),
    "MB2": ("VCAS", "IBIAS", "VDD", "VDD"),
    "MB3": ("VCAS", "VCAS", "VSS", "VSS"),
    "M1": ("N1", "INP", "TAIL1", "VDD"),
    "M2": ("N2", "INN", "TAIL1", "VDD"),
    "M3a": ("N1", "N1", "VSS", "VSS"),
    "M3b": ("N1", "N2", "VSS", "VSS"),
    "M4a": ("N2", "N2", "VSS", "VSS"),
    "M4b": ("N2", "N1", "VSS", "VSS"),
    "M5": ("N3", "N1", "TAIL2", "VDD"),
    "M6": ("N4", "N2", "TAIL2", "VDD"),
    "M7": ("OUTP", "VCAS", "N3", "VDD"),
    "M8": ("OUTN", "VCAS", "N4", "VDD"),
    "M9a": ("OUTP", "OUTP", "VSS", "VSS"),
    "M9b": ("OUTP", "OUTN", "VSS", "VSS"),
    "M10a": ("OUTN", "OUTN", "VSS", "VSS"),
    "M10b": ("OUTN", "OUTP", "VSS", "VSS"),
}

# Compensation capacitors: top plate, bottom plate
CAPACITORS = {
    "Cc1": ("N1", "OUTN"),
    "Cc2": ("N2", "OUTP"),
}

# Device groups and the instances each one sizes
GROUPS = {
    "pair": ("sg13_hv_pmos", ["M1", "M2"]),
    "load1a": ("sg13_hv_nmos", ["M3a", "M4a"]),
    "load1b": ("sg13_hv_nmos", ["M3b", "M4b"]),
    "driver": ("sg13_hv_pmos", ["M5", "M6"]),
    "cascode": ("sg13_hv_pmos", ["M7", "M8"]),
    "load2a": ("sg13_hv_nmos", ["M9a", "M10a"]),
    "load2b": ("sg13_hv_nmos", ["M9b", "M10b"]),
    "tail1": ("sg13_hv_pmos", ["Mt1"]),
    "tail2": ("sg13_hv_pmos", ["Mt2"]),
    "ref": ("sg13_hv_pmos", ["MB1"]),
    "casbias": ("sg13_hv_pmos", ["MB2"]),
    "casdiode": ("sg13_hv_nmos", ["MB3"]),
}

# Reference diode, and the mirror outputs with the branch current each one sets
REFERENCE = "ref"
MIRRORS = {"tail1": "tail1_ua", "tail2": "tail2_ua", "casbias": "casbias_ua"}

# Schematic: placement of every instance as x, y and flip, and the titles
PLACEMENT = {
    "Mt1": (380, -640, 0),
    "M1": (240, -480, 0),
    "M2": (520, -480, 1),
    "M3a": (0, -320, 0),
    "M3b": (240, -320, 0),
    "M4b": (520, -320, 1),
    "M4a": (760, -320, 1),
    "Cc1": (1000, -480, 0),
    "Cc2": (1160, -480, 0),
    "Mt2": (1740, -800, 0),
    "M5": (1600, -640, 0),
    "M6": (1880, -640, 1),
    "M7": (1600, -480, 0),
    "M8": (1880, -480, 1),
    "M9a": (1360, -320, 0),
    "M9b": (1600, -320, 0),
    "M10b": (1880, -320, 1),
    "M10a": (2120, -320, 1),
    "MB1": (240, -80, 0),
    "MB2": (520, -80, 0),
    "MB3": (760, -80, 0),
}
TITLES = [
    ("First stage", 0, -920),
    ("Second stage", 1360, -920),
    ("Bias", 0, -240),
]

# Datasheet: the opening paragraph, the rows of the plot over the loads and the unity-gain
# rows that the open-loop curves at tt are held to, by load
DESCRIPTION = (
    "pcf_ota is a fully differential two-stage amplifier with positive capacitive feedback compensation and "
    "positive-feedback active loads, drawn in IHP SG13G2 with the thick-oxide devices sg13_hv_nmos and "
    "sg13_hv_pmos and two cap_cmim compensation capacitors. The first stage is a PMOS pair with cross-coupled "
    "NMOS loads, and the second stage is a cascoded PMOS pair into cross-coupled NMOS loads."
)
GAIN_ROW = "dc_gain"
MARGIN_ROW = "phase_margin"
UNITY_ROWS = {"5p": "gbw", "50p": "gbw_50p"}
