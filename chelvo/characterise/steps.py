# ======================================================================
# steps.py   Extraction, gmin check and the library run
# ======================================================================

import math
import pathlib
import subprocess
import sys

from chelvo import library, rules
from chelvo.characterise import arcs, corners, decks, liberty, run, tables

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

    # Read back
    try:
        for path, (_, cell_tables) in zip(written, by_corner.values()):
            liberty.check_written(path, cell_tables)
    except liberty.LibertyError:
        for path in written:
            path.unlink(missing_ok=True)
        raise
    fallbacks = sum(job.fallbacks for job in jobs)
    return written, worst, len(jobs), fallbacks
