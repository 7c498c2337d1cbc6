# ======================================================================
#  cli.py  nave-sizer command line
# ======================================================================

import argparse
import sys

from . import design
from .errors import InfeasibleError, InputError, ToolError
from .kits import known_kits, load_kit
from .spec import load_spec, switch_entries
from .switches import switch_cells


def _kits(argument):
    return known_kits() if argument == "all" else [argument]


def command_design(arguments):
    spec = load_spec(arguments.spec)
    kits = _kits(arguments.kit)
    for kit in kits:
        load_kit(kit)
    for kit in kits:
        command = f"nave-sizer design --kit {kit}"
        record = design.build(spec, kit, arguments.out, command)
        print(f"{kit}: {len(record['cells'])} cells written to {arguments.out}/{kit}")


def command_cells(arguments):
    spec = load_spec(arguments.spec)
    kit = load_kit(arguments.kit)
    print(" ".join(switch_cells(switch_entries(spec, arguments.kit), kit)))


def parser():
    top = argparse.ArgumentParser(prog="nave-sizer",
                                  description="Sizes multirate SC FIR read-out chains.")
    commands = top.add_subparsers(dest="command", required=True)

    made = commands.add_parser("design", help="write sizing, schematics and netlists")
    made.add_argument("--kit", required=True, help="kit name, or all")
    made.add_argument("--spec", default="specs/decimator.toml")
    made.add_argument("--out", default="design")
    made.set_defaults(run=command_design)

    listed = commands.add_parser("cells", help="print the cell names of one kit")
    listed.add_argument("--kit", required=True)
    listed.add_argument("--spec", default="specs/decimator.toml")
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
