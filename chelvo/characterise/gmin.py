# ======================================================================
# gmin.py   Leakage of every cell and corner over a gmin sweep
# ======================================================================

import argparse
import pathlib
import sys

from chelvo import library
from chelvo.characterise import arcs, corners, run, tables
from chelvo.characterise.steps import ROOT, CharacteriseError, extract, gmin_changes

VALUES = (1e-19, 1e-18, 1e-17, 1e-16, 1e-15, 1e-14, 1e-13, 1e-12)


def sweep(names, corner_list, options, netlists, work, values=VALUES, workers=None):
    """Leakage runs at every gmin value; returns {gmin: (results, fallbacks, failures)}."""
    jobs, keys = [], []
    for value in values:
        setting = corners.with_gmin(options, value)
        for corner in corner_list:
            for name in names:
                cell = library.cell(name)
                folder = pathlib.Path(work) / f"{value:g}" / corner.name / name
                jobs.append(tables.leakage_job(cell, netlists[name], corner, setting, arcs.input_states(cell),
                                               folder))
                keys.append((value, name, corner.name))

    outcome = {value: ({}, 0, []) for value in values}
    for job, key in zip(jobs, keys):
        try:
            job.result = job()
        except (run.RunError, OSError) as error:
            job.result = error
    for job, (value, name, corner_name) in zip(jobs, keys):
        results, fallbacks, failures = outcome[value]
        if isinstance(job.result, Exception):
            failures.append(f"{name} at {corner_name}: {job.result}")
        else:
            results[name, corner_name] = job.result
        outcome[value] = (results, fallbacks + job.fallbacks, failures)
    return outcome


def report(outcome, values=VALUES):
    lines = ["| gmin (S) | Runs failed | Fallbacks | Largest change at gmin/10 |",
             "|----------|-------------|-----------|---------------------------|"]
    for value, lower in zip(values[1:], values):
        results, fallbacks, failures = outcome[value]
        lower_results, _, lower_failures = outcome[lower]
        if failures or lower_failures:
            change = "not compared"
        else:
            worst = gmin_changes(results, lower_results)[0]
            change = f"{worst[0]:.2%} ({worst[1][0]} at {worst[1][1]}, {worst[2]})"
        lines.append(f"| {value:g} | {len(failures)} | {fallbacks} | {change} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m chelvo.characterise.gmin",
                                     description="Run every leakage state over a sweep of gmin.")
    parser.add_argument("--work", default="build/characterise/gmin", help="run folders")
    arguments = parser.parse_args(argv)

    try:
        names = [name for name, cell in library.CELLS.items() if cell.outputs]
        corner_list = corners.load_corners()
        options = corners.spice_options()
        netlists = extract(names, "signoff/chelvo.toml", pathlib.Path("build/extracted"),
                           pathlib.Path(arguments.work) / "extract")
        outcome = sweep(names, corner_list, options, netlists, ROOT / arguments.work)
    except (CharacteriseError, corners.SetupError, OSError) as error:
        sys.exit(f"gmin: {error}")
    print("\n".join(report(outcome)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
