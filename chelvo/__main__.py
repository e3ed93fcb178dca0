# ======================================================================
# __main__.py   Command line: python -m chelvo build
# ======================================================================

import argparse
import pathlib
import sys

from chelvo import cells, library, primitives, rules
from chelvo.cells import frame


def build(names, out, table):
    rule_table = rules.load(table)
    out.mkdir(parents=True, exist_ok=True)
    for name in names:
        canvas = cells.draw(name, rule_table)
        canvas.write(out / f"{name}.gds")
        for fallback in canvas.fallbacks:
            print(f"{name}: one {fallback.layer} in {fallback.primitive} at {fallback.where}: {fallback.reason}")
        free = frame.free_tracks(canvas)
        print(f"{name}: {len(free)} free met1 tracks ({', '.join(map(str, free)) or 'none'})")
        print(f"{name}: {out / (name + '.gds')}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m chelvo")
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("build", help="draw the cells into GDS")
    make.add_argument("cells", nargs="*", help="cells to draw (default: all)")
    make.add_argument("--out", type=pathlib.Path, default=pathlib.Path("build/gds"))
    make.add_argument("--rules", type=pathlib.Path, default=rules.TABLE)
    args = parser.parse_args(argv)
    names = args.cells or list(library.CELLS)
    try:
        for name in names:
            library.cell(name)
        build(names, args.out, args.rules)
    except (rules.RuleError, primitives.DrawError, KeyError) as error:
        print(f"chelvo build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
