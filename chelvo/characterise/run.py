# ======================================================================
# run.py   ngspice runs in a pool, one folder and thread each
# ======================================================================

import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# Log lines that void a run, whatever it printed after them
FAILURES = re.compile(r"error|abort|timestep too small|singular matrix|no convergence|"
                      r"failed|cannot|can't|not found|unknown", re.IGNORECASE)

# ngspice's own fallbacks on the way to an operating point. Each ends in a
# converged solution or in an error, an abort or a missing result, so they are counted, not refused.
FALLBACKS = re.compile(r"^(Warning: (Dynamic gmin|True gmin|source) stepping failed"
                       r"|Warning: singular matrix: +check node \S+"
                       r"|Note: Starting (dynamic gmin|true gmin|source) stepping"
                       r"|Note: Dynamic gmin stepping completed"
                       r"|Note: Transient op (started|finished successfully))\s*$")

# A run longer than this many simulated steps is not expected of any cell
STEP_LIMIT = 5_000_000


class RunError(RuntimeError):
    """An ngspice run that did not end cleanly."""


def check_log(text, where):
    """Refuse a log that holds a failure line or never reached the end of its deck.

    Returns the number of operating points that needed a fallback.
    """
    fallbacks = 0
    after_failure = False
    for line in text.splitlines():
        if FALLBACKS.match(line.strip()):
            # A stepping method started after another one failed belongs to the same operating point
            if line.strip().startswith("Note: Starting") and not after_failure:
                fallbacks += 1
            after_failure = line.strip().endswith("stepping failed")
            continue
        if FAILURES.search(line):
            raise RunError(f"{where}: ngspice says '{line.strip()}'")
    if not re.search(r"^ngspice-\S+ done$", text, re.MULTILINE):
        raise RunError(f"{where}: ngspice stopped before the end of its deck")
    return fallbacks


def run_deck(folder, deck, name="run"):
    """Write deck into its own folder, run ngspice there on one thread.

    Returns the log and the number of operating points that needed a fallback.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*"):
        if stale.is_file():
            stale.unlink()
    (folder / ".spiceinit").write_text(SPICEINIT, encoding="ascii")
    (folder / f"{name}.sp").write_text(deck, encoding="ascii")

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    except FileNotFoundError:
        raise RunError("ngspice is not on PATH") from None
    log = result.stdout
    (folder / f"{name}.log").write_text(log, encoding="utf-8")
    if result.returncode != 0:
        raise RunError(f"{folder / name}.sp: ngspice exited with {result.returncode}")
    return log, check_log(log, f"{folder / name}.sp")


def parse_prints(text, names, where):
    """Values of 'name = number' lines for every name asked for."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*([A-Za-z_][\w()]*)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise RunError(f"{where}: '{line.strip()}' is not a number") from None
            if not math.isfinite(value):
                raise RunError(f"{where}: '{line.strip()}' is not finite")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"{where}: no value printed for {', '.join(missing)}")
    return found


# ----------------------------------------------------------------------
# Pool
# ----------------------------------------------------------------------

def cores():
    return len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count() or 1


def run_all(jobs, workers=None, progress=None):
    """Run jobs, each a callable with a label, in a thread pool; return results in job order.

    Every job runs one ngspice process, so threads suffice to keep the cores busy.
    """
    workers = workers or cores()
    results = [None] * len(jobs)
    errors = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(job): index for index, job in enumerate(jobs)}
        done = 0
        for future in concurrent.futures.as_completed(futures):
            index = futures[future]
            try:
                results[index] = future.result()
            except Exception as error:          # noqa: BLE001  every failure is reported below
                errors.append(f"{jobs[index].label}: {error}")
            done += 1
            if progress:
                progress(done, len(jobs), jobs[index])
    if errors:
        raise RunError("\n".join(sorted(errors)))
    return results


def progress_line(stream=sys.stderr):
    def report(done, total, job):
        stream.write(f"characterise: {done} of {total} runs done ({job.label})\n")
        stream.flush()
    return report
