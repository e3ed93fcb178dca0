# ======================================================================
# __main__.py   Command line: python -m chelvo.characterise
# ======================================================================

import argparse
import pathlib
import sys
import time

from chelvo import library, logic, rules
from chelvo.characterise import arcs, corners, decks, liberty, measure, run, steps
from chelvo.characterise.steps import ROOT, CharacteriseError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m chelvo.characterise",
                                     description="Characterise the logic cells into Liberty at every corner.")
    parser.add_argument("cells", nargs="*", metavar="CELL", help="cells (default every cell with an output)")
    parser.add_argument("--out", default="build/lib", help="folder of the Liberty files")
    parser.add_argument("--work", default="build/characterise", help="run folders")
    parser.add_argument("--config", default="signoff/chelvo.toml", help="sign-off configuration")
    parser.add_argument("--limits", default="signoff/chelvo.limits.toml", help="locked corners")
    parser.add_argument("--corner", action="append", help="only this corner (repeatable)")
    parser.add_argument("--jobs", type=int, default=None, help="ngspice processes at once (default: cores)")
    arguments = parser.parse_args(argv)

    started = time.monotonic()
    try:
        names = arguments.cells or [name for name, cell in library.CELLS.items() if cell.outputs]
        for name in names:
            if not library.cell(name).outputs:
                raise CharacteriseError(f"{name} has no output to characterise")
        corner_list = corners.load_corners(ROOT / arguments.limits)
        if arguments.corner:
            unknown = set(arguments.corner) - {corner.name for corner in corner_list}
            if unknown:
                raise CharacteriseError(f"no corner {', '.join(sorted(unknown))}")
            corner_list = [corner for corner in corner_list if corner.name in arguments.corner]
        options = corners.spice_options(ROOT / arguments.config)
        netlists = steps.extract(names, arguments.config, steps.EXTRACTED, pathlib.Path(arguments.work) / "extract")
        written, worst, count, fallbacks = steps.characterise(names, corner_list, options, ROOT / arguments.out,
                                                              ROOT / arguments.work, netlists, arguments.jobs)
    except KeyError as error:
        sys.exit(f"characterise: {error.args[0]}")
    except (CharacteriseError, corners.SetupError, decks.DeckError, measure.MeasureError, run.RunError,
            arcs.ArcError, liberty.LibertyError, logic.ExpressionError, rules.RuleError, OSError) as error:
        sys.exit(f"characterise: {error}")

    change, key, when, value, other = worst
    print(f"characterise: gmin {corners.gmin(options):g}, largest leakage change at gmin/10 is {change:.3%} "
          f"({key[0]} at {key[1]} with {when})")
    print(f"characterise: {fallbacks} operating points reached only through ngspice's stepping fallbacks")
    for path in written:
        print(f"characterise: {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    print(f"characterise: {len(names)} cells at {len(corner_list)} corners, {count} ngspice runs "
          f"on {arguments.jobs or run.cores()} workers, {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
