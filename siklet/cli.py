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

    # a failed recipe writes nothing, and the others still build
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
