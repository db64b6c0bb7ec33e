# Topology of classab_buffer

PORTS = [
    ("VDD", "inout", "supply, 3.3 V nominal"),
    ("VSS", "inout", "ground and substrate"),
    ("INP", "in", "non-inverting input"),
    ("INN", "in", "inverting input, tied to OUT by the follower"),
    ("OUT", "out", "output"),
    ("IBIAS", "inout", "reference current drawn out of the pin"),
]

# Terminals of each transistor: drain, gate, source, body
TRANSISTORS = {
    # Bias: the reference diode, the NMOS reference fed from it, and the two cascode gates
    "MB1": ("IBIAS", "IBIAS", "VDD", "VDD"),
    "MB2": ("NB", "IBIAS", "VDD", "VDD"),
    "MB3": ("NB", "NB", "VSS", "VSS"),
    "MB4": ("VCN", "IBIAS", "VDD", "VDD"),
    "MB5": ("VCN", "VCN", "VSS", "VSS"),
    "MB6": ("VCP", "NB", "VSS", "VSS"),
    "MB7": ("VCP", "VCP", "VDD", "VDD"),
    # Complementary input pairs and their tails
    "MTP": ("TAILP", "IBIAS", "VDD", "VDD"),
    "MP1": ("FN1", "INN", "TAILP", "VDD"),
    "MP2": ("FN2", "INP", "TAILP", "VDD"),
    "MTN": ("TAILN", "NB", "VSS", "VSS"),
    "MN1": ("FP1", "INN", "TAILN", "VSS"),
    "MN2": ("FP2", "INP", "TAILN", "VSS"),
    # Folded-cascode summing stage: the PMOS mirror on top, the NMOS sinks below, and the
    # floating source of the left branch, which copies the class-AB pair of the right one
    "M5": ("FP1", "X1", "VDD", "VDD"),
    "M6": ("FP2", "X1", "VDD", "VDD"),
    "M7": ("X1", "VCP", "FP1", "VDD"),
    "M8": ("GP", "VCP", "FP2", "VDD"),
    "MPF": ("X2", "VABP", "X1", "VDD"),
    "MNF": ("X1", "VABN", "X2", "VSS"),
    "M11": ("X2", "VCN", "FN1", "VSS"),
    "M12": ("GN", "VCN", "FN2", "VSS"),
    "M9": ("FN1", "NB", "VSS", "VSS"),
    "M10": ("FN2", "NB", "VSS", "VSS"),
    # Floating class-AB control between the output gates, and the two diode stacks that set it
    "MPAB": ("GN", "VABP", "GP", "VDD"),
    "MNAB": ("GP", "VABN", "GN", "VSS"),
    "MSN": ("VABN", "IBIAS", "VDD", "VDD"),
    "MND2": ("VABN", "VABN", "ND", "VSS"),
    "MND1": ("ND", "ND", "VSS", "VSS"),
    "MSP": ("VABP", "NB", "VSS", "VSS"),
    "MPD2": ("VABP", "VABP", "PD", "VDD"),
    "MPD1": ("PD", "PD", "VDD", "VDD"),
    # Common-source output pair
    "MPO": ("OUT", "GP", "VDD", "VDD"),
    "MNO": ("OUT", "GN", "VSS", "VSS"),
}

# Compensation capacitors from OUT to the cascode nodes of the summing stage: top plate, bottom plate
CAPACITORS = {
    "CM1": ("FP2", "OUT"),
    "CM2": ("FN2", "OUT"),
}

# Device groups and the instances each one sizes
GROUPS = {
    "ref": ("sg13_hv_pmos", ["MB1"]),
    "nfeed": ("sg13_hv_pmos", ["MB2"]),
    "nref": ("sg13_hv_nmos", ["MB3"]),
    "vcnfeed": ("sg13_hv_pmos", ["MB4"]),
    "vcndiode": ("sg13_hv_nmos", ["MB5"]),
    "vcpsink": ("sg13_hv_nmos", ["MB6"]),
    "vcpdiode": ("sg13_hv_pmos", ["MB7"]),
    "tailp": ("sg13_hv_pmos", ["MTP"]),
    "ppair": ("sg13_hv_pmos", ["MP1", "MP2"]),
    "tailn": ("sg13_hv_nmos", ["MTN"]),
    "npair": ("sg13_hv_nmos", ["MN1", "MN2"]),
    "top": ("sg13_hv_pmos", ["M5", "M6"]),
    "pcas": ("sg13_hv_pmos", ["M7", "M8"]),
    "ncas": ("sg13_hv_nmos", ["M11", "M12"]),
    "sink": ("sg13_hv_nmos", ["M9", "M10"]),
    "abp": ("sg13_hv_pmos", ["MPF", "MPAB"]),
    "abn": ("sg13_hv_nmos", ["MNF", "MNAB"]),
    "abfeed": ("sg13_hv_pmos", ["MSN"]),
    "dn2": ("sg13_hv_nmos", ["MND2"]),
    "dn1": ("sg13_hv_nmos", ["MND1"]),
    "absink": ("sg13_hv_nmos", ["MSP"]),
    "dp2": ("sg13_hv_pmos", ["MPD2"]),
    "dp1": ("sg13_hv_pmos", ["MPD1"]),
    "outp": ("sg13_hv_pmos", ["MPO"]),
    "outn": ("sg13_hv_nmos", ["MNO"]),
}

# Reference diode, and the mirror outputs with the branch current each one sets. The NMOS
# mirrors copy the diode nref, which the PMOS mirror nfeed feeds.
REFERENCE = "ref"
MIRRORS = {
    "nfeed": "nfeed_ua",
    "vcnfeed": "vcnfeed_ua",
    "tailp": "tailp_ua",
    "abfeed": "abfeed_ua",
    "vcpsink": "vcpsink_ua",
    "tailn": "tailn_ua",
    "sink": "sink_ua",
    "absink": "absink_ua",
}
MIRROR_REFERENCES = {"vcpsink": "nref", "tailn": "nref", "sink": "nref", "absink": "nref"}
REFERENCE_CURRENTS = {"nref": "nfeed_ua"}

# The class-AB bias pair: the lower diodes of both stacks, which set the output pair's current
BIAS_PAIR = ("dn1", "dp1")

# Schematic: instances in rows under each title, placed 240 apart across and 200 down


def _placement(sections):
    placement, titles = {}, []
    for title, x, rows in sections:
        titles.append((title, x, -1320))
        for row, names in enumerate(rows):
            for column, name in enumerate(names):
                placement[name] = (x + 240 * column, -1160 + 200 * row, 0)
    return placement, titles


PLACEMENT, TITLES = _placement([
    ("Bias", 0, [["MB1", "MB2", "MB4", "MB7"], ["MB3", "MB5", "MB6"]]),
    ("Input pairs", 1080, [["MTP"], ["MP1", "MP2"], ["MN1", "MN2"], ["MTN"]]),
    ("Summing stage", 1720, [["M5", "M6"], ["M7", "M8"], ["MPF", "MNF"], ["M11", "M12"], ["M9", "M10"]]),
    ("Class-AB control", 2360, [["MSN", "MSP"], ["MPD1", "MND2"], ["MPD2", "MND1"], ["MPAB", "MNAB"]]),
    ("Output", 3000, [["MPO", "CM1"], ["MNO", "CM2"]]),
])

# Datasheet: the opening paragraph
DESCRIPTION = (
    "classab_buffer is a unity-gain buffer with a rail-to-rail output, drawn in IHP SG13G2 with the thick-oxide "
    "devices sg13_hv_nmos and sg13_hv_pmos and two cap_cmim compensation capacitors. Complementary input pairs "
    "feed a folded-cascode summing stage, whose floating class-AB control sets the quiescent current of a "
    "common-source output pair."
)
