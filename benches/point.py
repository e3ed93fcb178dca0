# ======================================================================
# point.py   Hand bench of one a21oi_1 grid point against Liberty
# ======================================================================

import argparse
import math
import os
import pathlib
import sys

# Run by hand from any folder, so the repository goes on the path first
ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from chelvo.characterise import corners, decks, liberty, run     # noqa: E402

CELL      = "chelvo_sc__a21oi_1"
DECK      = ROOT / "benches" / "a21oi_1_point.sp"
CONFIG    = ROOT / "signoff" / "chelvo.toml"
PORTS     = ["A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"]
NETLIST   = ROOT / "build" / "extracted" / f"{CELL}.spice"
LIBERTY   = ROOT / "lib" / "chelvo_sc__tt_025C_1v80.lib"
WORK      = ROOT / "build" / "bench" / "a21oi_1_point"

# Grid point of the deck, as index and value (ns, pF)
SLEW_INDEX, SLEW_NS = 2, 0.0531329
LOAD_INDEX, LOAD_PF = 4, 0.0121644

SUPPLY    = 1.8
SETTLED   = 0.01        # share of the supply
TOLERANCE = 0.02

# B1 side states (A1 A2) that sensitise B1 to Y
SIDE_STATES = ("00", "01", "10")

# Figure -> Liberty group, related pin and table
TABLES = {
    "delay":  ("timing",         "B1", "cell_rise"),
    "slew":   ("timing",         "B1", "rise_transition"),
    "energy": ("internal_power", "A1", "rise_power"),
}
UNITS = {"delay": "ns", "slew": "ns", "energy": "pJ"}



class BenchError(RuntimeError):
    """A bench run, printout or Liberty table that gives no comparison."""


# ----------------------------------------------------------------------
# Deck and run
# ----------------------------------------------------------------------

def check_ports(netlist):
    try:
        ports = decks.subckt_ports(netlist, CELL)
    except decks.DeckError as error:
        raise BenchError(str(error)) from None
    if ports != PORTS:
        raise BenchError(f"{netlist}: ports {' '.join(ports)}, the deck expects {' '.join(PORTS)}")


def check_options(text):
    """Refuse a deck whose simulator options have fallen behind the sign-off configuration."""
    try:
        options = corners.spice_options(CONFIG)
    except corners.SetupError as error:
        raise BenchError(str(error)) from None
    if f".option {options}" not in text.splitlines():
        raise BenchError(f"{DECK}: no line '.option {options}' as {CONFIG.name} asks")


def deck_text(netlist, pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    models = pathlib.Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "continuous"
    if not models.is_dir():
        raise BenchError(f"{models}: no such folder")
    check_ports(netlist)

    text = DECK.read_text(encoding="ascii")
    check_options(text)
    for placeholder, value in (("@PDK_ROOT@", pdk_root), ("@NETLIST@", pathlib.Path(netlist).resolve())):
        if placeholder not in text:
            raise BenchError(f"{DECK}: no {placeholder} to fill in")
        text = text.replace(placeholder, str(value))
    return text


def run_deck(netlist, folder=WORK, pdk_root=None):
    """Run the deck in its own folder on one thread and return ngspice's output."""
    try:
        output, _ = run.run_deck(folder, deck_text(netlist, pdk_root))
    except run.RunError as error:
        raise BenchError(str(error)) from None
    return output


# ----------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------

def printed_names():
    names = []
    for state in SIDE_STATES:
        names += [f"b1_delay_{state}", f"b1_slew_{state}", f"b1_end_{state}"]
    return names + ["a1_energy", "a1_end"]


def parse(output, where="ngspice output"):
    """Values of the deck's 'name = number' lines, after the log check of the characteriser's runs."""
    try:
        run.check_log(output, where)
        return run.parse_prints(output, printed_names(), where)
    except run.RunError as error:
        raise BenchError(str(error)) from None


def hand_figures(values):
    """Slowest B1 delay and slew over the side states (ns), and the A1 energy (pJ)."""
    for name in [f"b1_end_{state}" for state in SIDE_STATES] + ["a1_end"]:
        if abs(values[name] - SUPPLY) > SETTLED * SUPPLY:
            raise BenchError(f"{name}: Y ends at {values[name]:.4g} V, not settled at {SUPPLY:g} V")
    return {
        "delay":  max(values[f"b1_delay_{state}"] for state in SIDE_STATES) * 1e9,
        "slew":   max(values[f"b1_slew_{state}"] for state in SIDE_STATES) * 1e9,
        "energy": values["a1_energy"] * 1e12,
    }


# ----------------------------------------------------------------------
# Liberty entries
# ----------------------------------------------------------------------

def _index(table, name, position, expected, where):
    try:
        text = table.attributes[name][0][0]
        value = float(text.split(",")[position])
    except (KeyError, IndexError, ValueError):
        raise BenchError(f"{where}: no readable {name}") from None
    if not math.isclose(value, expected, rel_tol=1e-6):
        raise BenchError(f"{where}: {name} entry {position} is {value:g}, the deck is at {expected:g}")


def liberty_figures(path=LIBERTY, tables=TABLES):
    """Entries of the deck's grid point in the Liberty tables named by tables."""
    try:
        cell = liberty.read(path).one("cell", CELL)
        output = cell.one("pin", "Y")
    except liberty.LibertyError as error:
        raise BenchError(f"{path}: {error}") from None

    figures = {}
    for figure, (group, pin, name) in tables.items():
        where = f"{path}: {CELL} {group} {pin} to Y {name}"
        related = [found for found in output.find(group) if found.attributes.get("related_pin") == pin]
        found = [table for entry in related for table in entry.find(name)]
        if len(found) != 1:
            raise BenchError(f"{where}: {len(found)} tables, expected 1")
        table = found[0]
        _index(table, "index_1", SLEW_INDEX, SLEW_NS, where)
        _index(table, "index_2", LOAD_INDEX, LOAD_PF, where)
        try:
            rows = liberty.table_values(table)
            figures[figure] = rows[SLEW_INDEX][LOAD_INDEX]
        except (liberty.LibertyError, IndexError) as error:
            raise BenchError(f"{where}: no entry ({error})") from None
    return figures


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

def compare(hand, reference):
    """Rows of figure, hand value, Liberty value and relative difference."""
    if set(hand) != set(reference):
        raise BenchError(f"figures {sorted(hand)} against Liberty entries {sorted(reference)}")
    rows = []
    for figure in hand:
        if reference[figure] == 0:
            raise BenchError(f"{figure}: the Liberty entry is zero")
        rows.append((figure, hand[figure], reference[figure], hand[figure] / reference[figure] - 1))
    return rows


def check(rows, tolerance=TOLERANCE):
    failed = [f"{figure} {value:.6g} against {entry:.6g} ({difference:+.2%})"
              for figure, value, entry, difference in rows if not abs(difference) <= tolerance]
    if failed:
        raise BenchError(f"outside {tolerance:.0%}: " + ", ".join(failed))


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/point.py",
                                     description=f"Check one grid point of {CELL} against a Liberty file.")
    parser.add_argument("--netlist", default=NETLIST, help="extracted netlist (default: make lib's)")
    parser.add_argument("--liberty", default=LIBERTY, help="Liberty file at tt_025C_1v80")
    parser.add_argument("--work", default=WORK, help="run folder")
    arguments = parser.parse_args(argv)

    try:
        output = run_deck(arguments.netlist, arguments.work)
        hand = hand_figures(parse(output, f"{pathlib.Path(arguments.work) / 'run.out'}"))
        rows = compare(hand, liberty_figures(arguments.liberty))
    except (BenchError, OSError) as error:
        sys.exit(f"point: {error}")

    print(f"point: {CELL}, slew {SLEW_NS:g} ns, load {LOAD_PF * 1e3:g} fF")
    print(f"  {'figure':<8} {'table':<20} {'unit':<5} {'hand':>12} {'liberty':>12} {'difference':>11}")
    for figure, value, entry, difference in rows:
        _, pin, name = TABLES[figure]
        print(f"  {figure:<8} {pin + ' ' + name:<20} {UNITS[figure]:<5} {value:>12.6g} {entry:>12.6g} "
              f"{difference:>+11.3%}")
    try:
        check(rows)
    except BenchError as error:
        sys.exit(f"point: {error}")
    print(f"point: every figure within {TOLERANCE:.0%}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
