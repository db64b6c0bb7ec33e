# The boxsizer command

import argparse
import os
import sys
import tempfile
from pathlib import Path

from . import layout, schematic, sizing


def write_atomically(path, text):
    """Write text to path through a temporary file in the same folder, so a failed run leaves no partial file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    try:
        with os.fdopen(handle, "w", newline="\n") as stream:
            stream.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def run_schematic(arguments):
    loaded = sizing.load(arguments.sizing)
    output = arguments.output or Path(arguments.sizing).parent / f"{loaded.cell}.sch"
    text = schematic.render(loaded, schematic.source_name(arguments.sizing))
    write_atomically(output, text)
    print(f"boxsizer: wrote {output}")


def run_layout_tcl(arguments):
    loaded = sizing.load(arguments.sizing)
    write_atomically(arguments.output, layout.tcl_text(loaded, schematic.source_name(arguments.sizing)))
    print(f"boxsizer: wrote {arguments.output}")


def parser():
    top = argparse.ArgumentParser(prog="boxsizer", description="Size analog blocks on IHP SG13G2 and write their views.")
    commands = top.add_subparsers(dest="command", metavar="command", required=True)

    # schematic
    command = commands.add_parser("schematic", help="write the xschem schematic of a sizing file")
    command.add_argument("sizing", help="sizing file, for example designs/pcf_ota/sizing.toml")
    command.add_argument("-o", "--output", type=Path, help="schematic to write (default: <cell>.sch beside the sizing file)")
    command.set_defaults(run=run_schematic)

    # layout-tcl
    command = commands.add_parser("layout-tcl", help="write the layout parameters of a sizing file for Magic")
    command.add_argument("sizing", help="sizing file, for example designs/pcf_ota/sizing.toml")
    command.add_argument("-o", "--output", type=Path, required=True, help="Tcl file to write")
    command.set_defaults(run=run_layout_tcl)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        arguments.run(arguments)
    except sizing.SizingError as error:
        print(f"boxsizer: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"boxsizer: {error.filename or arguments.command}: {error.strerror}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
