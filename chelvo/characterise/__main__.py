# ======================================================================
# __main__.py   Command line: python -m chelvo.characterise
# ======================================================================

import argparse
import math
import pathlib
import subprocess
import sys
import time

from chelvo import library, rules
from chelvo.characterise import arcs, corners, decks, liberty, measure, run, tables

ROOT = corners.ROOT
EXTRACTED = pathlib.Path("build/extracted")

# Largest change of a leakage figure allowed when gmin is divided by ten
GMIN_SHARE = 0.01


class CharacteriseError(RuntimeError):
    """A step of characterisation that did not finish."""


# ----------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------

def extract(cell_names, config, to, work):
    command = ["signoff", "extract", str(config), *cell_names, "--to", str(to), "--out", str(work)]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise CharacteriseError("signoff is not on PATH") from None
    if result.returncode != 0:
        raise CharacteriseError(f"{' '.join(command)} exited with {result.returncode}:\n"
                                f"{result.stdout}{result.stderr}")
    netlists = {}
    for name in cell_names:
        path = ROOT / to / f"{name}.spice"
        if not path.is_file():
            raise CharacteriseError(f"signoff extract wrote no {path}")
        netlists[name] = path
    return netlists


def gmin_changes(base, lower):
    """Relative change of every leakage figure between two gmin values."""
    changes = []
    for key, figures in base.items():
        if key not in lower or [when for when, _ in lower[key]] != [when for when, _ in figures]:
            raise CharacteriseError(f"{key}: the gmin/10 run has other leakage states")
        for (when, value), (_, other) in zip(figures, lower[key]):
            if not (math.isfinite(value) and math.isfinite(other) and value > 0 and other > 0):
                raise CharacteriseError(f"{key} {when}: leakage {value:.4g} W and {other:.4g} W at gmin/10 "
                                        "must both be positive")
            changes.append((abs(other - value) / value, key, when, value, other))
    if not changes:
        raise CharacteriseError("no leakage figure to compare")
    return sorted(changes, key=lambda change: change[0], reverse=True)


def check_gmin(changes, share=GMIN_SHARE):
    moved = [change for change in changes if change[0] >= share]
    if moved:
        lines = [f"{key[0]} at {key[1]} with {when}: {value:.4g} W, {other:.4g} W at gmin/10 ({change:.2%})"
                 for change, key, when, value, other in moved]
        raise CharacteriseError(f"{len(moved)} leakage figures move by {share:.0%} or more when gmin is "
                                "divided by ten:\n" + "\n".join(lines))
    return changes[0]


class Progress:
    def __init__(self, owners, stream=sys.stderr):
        self.left = {}
        for owner in owners:
            self.left[owner] = self.left.get(owner, 0) + 1
        self.cells = len(self.left)
        self.stream = stream

    def __call__(self, done, total, job):
        self.left[job.owner] -= 1
        finished = sum(1 for count in self.left.values() if count == 0)
        self.stream.write(f"characterise: {done} of {total} runs, {finished} of {self.cells} "
                          f"cells and corners done ({job.label})\n")
        self.stream.flush()


# ----------------------------------------------------------------------
# Whole library
# ----------------------------------------------------------------------

def characterise(cell_names, corner_list, options, out, work, netlists, workers=None):
    rule_table = rules.load()
    slews = corners.slews_ns()
    lower_options = corners.with_gmin(options, corners.gmin(options) / 10)

    jobs, owners, plan = [], [], []
    for corner in corner_list:
        for name in cell_names:
            cell = library.cell(name)
            loads = corners.loads_ff(name)
            points = decks.grid_points(slews, loads)
            folder = pathlib.Path(work) / corner.name / name
            states = arcs.input_states(cell)
            families = []
            for arc in arcs.arcs(cell):
                for state in arc.states:
                    job = tables.family_job(cell, netlists[name], corner, options, arc, state, points,
                                            folder / f"{arc.pin}_{arc.output}_{state.label}")
                    families.append((arc, state, len(jobs)))
                    jobs.append(job)
            leakage = len(jobs)
            jobs.append(tables.leakage_job(cell, netlists[name], corner, options, states, folder / "leakage"))
            jobs.append(tables.leakage_job(cell, netlists[name], corner, lower_options, states,
                                           folder / "leakage_gmin_10"))
            plan.append((cell, corner, loads, points, families, leakage))
            owners += [(name, corner.name)] * (len(families) + 2)
    for job, owner in zip(jobs, owners):
        job.owner = owner

    results = run.run_all(jobs, workers, Progress(owners))

    base, lower, by_corner = {}, {}, {}
    for cell, corner, loads, points, families, leakage in plan:
        middle = (len(slews) // 2, len(loads) // 2)
        family_results = {(arc, state): results[index] for arc, state, index in families}
        base[cell.name, corner.name] = results[leakage]
        lower[cell.name, corner.name] = results[leakage + 1]
        cell_tables = tables.assemble(cell, corner, slews, loads, family_results, results[leakage], middle)
        by_corner.setdefault(corner.name, (corner, []))[1].append(cell_tables)

    worst = check_gmin(gmin_changes(base, lower))

    areas = {name: round(library.cell(name).sites * rule_table.row.site_width * rule_table.row.height, 6)
             for name in cell_names}
    written = []
    for corner, cell_tables in by_corner.values():
        path = pathlib.Path(out) / f"{liberty.library_name(corner)}.lib"
        written.append(liberty.write_liberty(path, corner, cell_tables, areas))
    fallbacks = sum(job.fallbacks for job in jobs)
    return written, worst, len(jobs), fallbacks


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
        netlists = extract(names, arguments.config, EXTRACTED, pathlib.Path(arguments.work) / "extract")
        written, worst, count, fallbacks = characterise(names, corner_list, options, ROOT / arguments.out,
                                             ROOT / arguments.work, netlists, arguments.jobs)
    except KeyError as error:
        sys.exit(f"characterise: {error.args[0]}")
    except (CharacteriseError, corners.SetupError, decks.DeckError, measure.MeasureError, run.RunError,
            arcs.ArcError, liberty.LibertyError, rules.RuleError, OSError) as error:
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
