# Block modules

import importlib
import pkgutil

# Parts that the search and the shared writers take from a block module
PARTS = ("NAME", "topology", "VARIABLES", "GUARD", "read_settings", "decode", "layout_constraints",
         "evaluate_corner", "grid_steps", "sizing_text", "without_wiring")
TOPOLOGY_PARTS = ("PORTS", "TRANSISTORS", "CAPACITORS", "GROUPS", "REFERENCE", "MIRRORS", "PLACEMENT", "TITLES",
                  "DESCRIPTION")
DATASHEET_PARTS = TOPOLOGY_PARTS + ("GAIN_ROW", "MARGIN_ROW", "UNITY_ROWS")


class BlockError(ValueError):
    """A block that is not named, not known or lacks a part that the tool needs."""


def names():
    return sorted(module.name for module in pkgutil.iter_modules(__path__) if module.ispkg)


def load(name, parts=PARTS):
    """The module of a block, checked for the parts asked."""
    if not isinstance(name, str) or not name:
        raise BlockError(f"no block is named; the tool knows {', '.join(names())}")
    if name not in names():
        raise BlockError(f"{name!r} is no block of the tool, which knows {', '.join(names())}")
    module = importlib.import_module(f"{__name__}.{name}")
    missing = [part for part in parts if not hasattr(module, part)]
    if missing:
        raise BlockError(f"the block module {name} lacks {', '.join(missing)}, which the tool needs")
    return module


def topology(name, parts=TOPOLOGY_PARTS):
    """The topology of a block, checked for the parts that the sizing reader and the writers take."""
    module = load(name, parts=("topology",)).topology
    missing = [part for part in parts if not hasattr(module, part)]
    if missing:
        raise BlockError(f"the topology of {name} lacks {', '.join(missing)}")
    return module
