"""siklet build [--out DIR] RECIPE...: each recipe to DIR/spice/CELL.spice and DIR/gds/CELL.gds.

A recipe that fails prints its error (file, key, allowed values) and writes nothing; the other
recipes still build, and the exit status is 1 if any failed.
"""
import argparse
import sys

from . import blocks
from .spec import SpecError


def main(argv=None):
    ap = argparse.ArgumentParser(prog="siklet")
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("build", help="build recipes into a netlist and a GDS each")
    b.add_argument("--out", default="build")
    b.add_argument("recipes", nargs="+")
    args = ap.parse_args(argv)
    failed = 0
    for path in args.recipes:
        try:
            recipe, sp, gds, _ = blocks.build(path, args.out)
            print(f"built {recipe.cell}: {sp} {gds}")
        except SpecError as e:
            print(f"siklet: error: {e}", file=sys.stderr)
            failed += 1
        except (RuntimeError, OSError) as e:
            print(f"siklet: error: {path}: {e}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0
