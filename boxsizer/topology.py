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
