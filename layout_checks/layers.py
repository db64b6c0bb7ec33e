# Kit layers and GDS loading

import os
import re
import sys
import traceback
import xml.etree.ElementTree as ElementTree

import klayout.db as db

KIT = "ihp-sg13g2"

# Exit codes of every check
PASS = 0
VIOLATION = 1
CANNOT_RUN = 2


class CheckError(Exception):
    pass


def table_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set")
    return os.path.join(root, KIT, "libs.tech", "klayout", "tech", "sg13g2.lyp")


# Read the kit's layer table, names such as Activ.drawing to (layer, datatype)
def read_table(path=None):
    path = path or table_path()
    if not os.path.isfile(path):
        raise CheckError(f"no layer table at {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise CheckError(f"cannot parse the layer table {path}: {error}")
    table = {}
    for properties in tree.iter("properties"):
        name = (properties.findtext("name") or "").strip()
        source = (properties.findtext("source") or "").strip()
        match = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", source)
        if name and match:
            table[name] = (int(match.group(1)), int(match.group(2)))
    if not table:
        raise CheckError(f"no layers in the layer table {path}")
    return table


class Cell:
    """The top cell of a GDS file, flattened, with layers looked up by kit name."""

    def __init__(self, gds_path, table):
        self.table = table
        if not os.path.isfile(gds_path):
            raise CheckError(f"no GDS file at {gds_path}")
        self.layout = db.Layout()
        try:
            self.layout.read(gds_path)
        except Exception as error:
            raise CheckError(f"cannot read {gds_path}: {error}")
        tops = self.layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise CheckError(f"{gds_path} must hold exactly one top cell, it holds {names}")
        self.top = tops[0]
        self.name = self.top.name
        self.dbu = self.layout.dbu

        # Flatten a copy so that every shape and label sits in the top cell
        self.layout.flatten(self.top, -1, True)

    def layer_index(self, name):
        if name not in self.table:
            raise CheckError(f"layer {name} is not in the kit's layer table")
        layer, datatype = self.table[name]
        return self.layout.find_layer(layer, datatype)

    def region(self, *names):
        region = db.Region()
        for name in names:
            index = self.layer_index(name)
            if index is not None:
                region += db.Region(self.top.begin_shapes_rec(index))
        return region.merged()

    def texts(self, *names):
        texts = db.Texts()
        for name in names:
            index = self.layer_index(name)
            if index is not None:
                texts += db.Texts(self.top.begin_shapes_rec(index))
        return texts

    def um(self, value):
        return value * self.dbu

    def to_dbu(self, value):
        return int(round(value / self.dbu))

    def place(self, box):
        centre = box.center()
        return f"({self.um(centre.x):.3f}, {self.um(centre.y):.3f})"


def figure(name, value):
    if isinstance(value, float):
        print(f"{name} = {value:.3f}")
    else:
        print(f"{name} = {value}")


# Run a check and turn any failure to run into a FAIL with its own exit code
def run(check_name, check, arguments):
    if len(arguments) != 1:
        print(f"usage: {check_name}.py GDS")
        print(f"{check_name}: FAIL, cannot run without exactly one GDS file")
        return CANNOT_RUN
    try:
        table = read_table()
        cell = Cell(arguments[0], table)
        print(f"{check_name}: reading {arguments[0]}, top cell {cell.name}")
        return check(cell)
    except CheckError as error:
        print(f"{check_name}: {error}")
        print(f"{check_name}: FAIL, cannot run")
        return CANNOT_RUN
    except Exception:
        traceback.print_exc(file=sys.stdout)
        print(f"{check_name}: FAIL, the check crashed")
        return CANNOT_RUN


# Derived layers
#
# These follow the SG13G2 Layout Rules (Rev. 0.4). Its layer table (section 2)
# gives the p-well as NOT(NWell OR PWell:block) and section 5.11 gives the n+
# implant as NOT(pSD OR nSD:block). N+ diffusion is therefore found without any
# drawn nSD, which Magic does not write on NMOS devices.

def pwell(cell):
    extent = db.Region(cell.top.bbox().enlarged(1, 1))
    return extent - cell.region("NWell.drawing", "PWell.block")


def n_plus(cell):
    return cell.region("Activ.drawing") - cell.region("pSD.drawing", "nSD.block")


def p_plus(cell):
    return cell.region("Activ.drawing") & cell.region("pSD.drawing")


def gates(cell):
    return cell.region("GatPoly.drawing") & cell.region("Activ.drawing")


# Contacted p+ diffusion in the p-well
def substrate_ties(cell):
    taps = p_plus(cell) & pwell(cell)
    return taps.interacting(cell.region("Cont.drawing"))
