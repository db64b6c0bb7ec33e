# Schematic writer

from pathlib import Path

from . import topology
from .sizing import CELL

XSCHEM_HEADER = "xschem version=3.4.7 file_version=1.3"
CAPACITOR_MODEL = "cap_cmim"

# Pin offsets of the kit's symbols, unrotated and unflipped
MOS_PINS = {
    "sg13_hv_nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "sg13_hv_pmos": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
}
CAPACITOR_PINS = {"c0": (0, -30), "c1": (0, 30)}

# Placement of every instance as x, y and flip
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
NOTICE_ORIGIN = (-400, -1040)
PORT_ORIGIN = (-400, -800)
PORT_PITCH = 40
PORT_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
STUB = 20
BODY_STUB = 60


def number(value):
    return f"{value:.12g}"


def _sign(value):
    return (value > 0) - (value < 0)


class Drawing:
    def __init__(self):
        self.wires = []
        self.instances = []
        self.label_count = 0

    def instance(self, symbol, x, y, rotation, flip, attributes):
        self.instances.append(f"C {{{symbol}}} {x} {y} {rotation} {flip} {{{attributes}}}")

    def label(self, x, y, side, net):
        self.label_count += 1
        flip = 1 if side > 0 else 0
        self.instance("lab_pin.sym", x, y, 0, flip, f"name=l{self.label_count} lab={net}")

    def terminal(self, origin, offset, direction, length, net):
        """Draw a stub from a pin and label its end, mirrored with a flipped instance."""
        x, y, flip = origin
        mirror = -1 if flip else 1
        start_x = x + mirror * offset[0]
        start_y = y + offset[1]
        end_x = start_x + mirror * direction[0] * length
        end_y = start_y + direction[1] * length
        self.wires.append(f"N {start_x} {start_y} {end_x} {end_y} {{lab={net}}}")
        side = direction[0] if direction[0] else 1
        self.label(end_x, end_y, mirror * side, net)


def _transistor(drawing, sizing, name):
    group = sizing.device(name)
    origin = PLACEMENT[name]
    x, y, flip = origin
    attributes = "\n".join([
        f"name={name}",
        f"l={number(group.l_um)}u",
        f"w={number(group.w_um)}u",
        f"ng={group.fingers}",
        "m=1",
        f"model={group.model}",
        "spiceprefix=X",
    ])
    drawing.instance(f"sg13g2_pr/{group.model}.sym", x, y, 0, flip, attributes)

    # Stub drain and source vertically, gate to the left and body to the right
    pins = MOS_PINS[group.model]
    for pin, net in zip("DGSB", topology.TRANSISTORS[name]):
        offset = pins[pin]
        if pin in "DS":
            drawing.terminal(origin, offset, (0, _sign(offset[1])), STUB, net)
        elif pin == "G":
            drawing.terminal(origin, offset, (-1, 0), STUB, net)
        else:
            drawing.terminal(origin, offset, (1, 0), BODY_STUB, net)


def _capacitor(drawing, sizing, name):
    origin = PLACEMENT[name]
    x, y, flip = origin
    attributes = "\n".join([
        f"name={name}",
        f"model={CAPACITOR_MODEL}",
        f"w={number(sizing.cc_w_um)}u",
        f"l={number(sizing.cc_l_um)}u",
        "m=1",
        "spiceprefix=X",
    ])
    drawing.instance(f"sg13g2_pr/{CAPACITOR_MODEL}.sym", x, y, 0, flip, attributes)

    # Stub both plates vertically
    for pin, net in zip(("c0", "c1"), topology.CAPACITORS[name]):
        offset = CAPACITOR_PINS[pin]
        drawing.terminal(origin, offset, (0, _sign(offset[1])), STUB, net)


def _ports(drawing):
    x, y = PORT_ORIGIN
    for index, (name, direction, _) in enumerate(topology.PORTS):
        drawing.instance(PORT_SYMBOLS[direction], x, y + index * PORT_PITCH, 0, 0, f"name=p{index + 1} lab={name}")


def source_name(path):
    path = Path(path)
    try:
        return path.resolve().relative_to(Path.cwd().resolve()).as_posix()
    except ValueError:
        return path.as_posix()


def render(sizing, source):
    """Return the text of the xschem schematic for a loaded Sizing."""
    # Place ports, transistors and capacitors
    drawing = Drawing()
    _ports(drawing)
    for name in topology.TRANSISTORS:
        _transistor(drawing, sizing, name)
    for name in topology.CAPACITORS:
        _capacitor(drawing, sizing, name)

    # Write the header and the visible notice
    command = f"boxsizer schematic {source}"
    notice = f"{CELL}: generated from the sizing file {source} by the command {command}. Do not edit by hand."
    lines = [
        f"v {{{XSCHEM_HEADER}",
        f"* {CELL}",
        f"* Generated by: {command}",
        f"* Sizing file: {source}",
        "}",
        "G {}",
        "K {}",
        "V {}",
        "S {}",
        "F {}",
        "E {}",
        f"T {{{notice}}} {NOTICE_ORIGIN[0]} {NOTICE_ORIGIN[1]} 0 0 0.4 0.4 {{}}",
    ]
    lines += [f"T {{{text}}} {x} {y} 0 0 0.4 0.4 {{}}" for text, x, y in TITLES]
    lines += drawing.wires
    lines += drawing.instances
    return "\n".join(lines) + "\n"
