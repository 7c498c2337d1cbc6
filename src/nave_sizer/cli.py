# ======================================================================
#  cli.py  nave-sizer command line
# ======================================================================

import argparse
import json
import sys
from pathlib import Path

from . import design
from .exceptions import InfeasibleError, InputError, ToolError
from .kits import known_kits, load_kit
from .spec import load_spec


def _kits(argument):
    kits = known_kits() if argument == "all" else [argument]
    for kit in kits:
        load_kit(kit)
    return kits


def command_size(arguments):
    spec = load_spec(arguments.spec)
    kits = _kits(arguments.kit)
    sized = design.sizing_kits(spec, kits)
    for kit in kits:
        _, record, files = sized[kit]
        design.write_sizing(files, kit, arguments.out)
        print(f"{kit}: sizing.json and sizing.md written to {arguments.out}/{kit}, "
              f"{record['capacitors']['units']} units")


def command_design(arguments):
    spec = load_spec(arguments.spec)
    kits = _kits(arguments.kit)
    sized = design.sizing_kits(spec, kits)
    design.build(sized, arguments.out)
    for kit in kits:
        print(f"{kit}: {len(sized[kit][1]['cells'])} cells written to {arguments.out}/{kit}")


def command_cells(arguments):
    path = Path(arguments.design) / arguments.kit / "sizing.json"
    load_kit(arguments.kit)
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        raise InputError(f"{path}: no such file; run nave-sizer design --kit {arguments.kit}") from None
    except json.JSONDecodeError as error:
        raise InputError(f"{path}: not JSON ({error})") from None
    if not isinstance(record.get("cells"), dict) or not record["cells"]:
        raise InputError(f"{path}: cells: missing key")
    print(" ".join(record["cells"]))


def parser():
    top = argparse.ArgumentParser(prog="nave-sizer",
                                  description="Sizes multirate SC FIR read-out chains.")
    commands = top.add_subparsers(dest="command", required=True)

    sized = commands.add_parser("size", help="write sizing.json and sizing.md")
    sized.add_argument("--kit", required=True, help="kit name, or all")
    sized.add_argument("--spec", default="specs/decimator.toml")
    sized.add_argument("--out", default="design")
    sized.set_defaults(run=command_size)

    made = commands.add_parser("design", help="write sizing, report, schematics and netlists")
    made.add_argument("--kit", required=True, help="kit name, or all")
    made.add_argument("--spec", default="specs/decimator.toml")
    made.add_argument("--out", default="design")
    made.set_defaults(run=command_design)

    listed = commands.add_parser("cells", help="print the cell names of a kit's sizing record")
    listed.add_argument("--kit", required=True)
    listed.add_argument("--design", default="design")
    listed.set_defaults(run=command_cells)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        arguments.run(arguments)
    except (InputError, InfeasibleError, ToolError) as error:
        print(f"nave-sizer: {error}", file=sys.stderr)
        return error.exit_code
    return 0


if __name__ == "__main__":
    sys.exit(main())
