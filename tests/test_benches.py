# ======================================================================
# test_benches.py   Hand ngspice bench against the committed Liberty
# ======================================================================

import pathlib
import subprocess

import pytest

from benches import point

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LIBERTY = ROOT / "lib" / "chelvo_sc__tt_025C_1v80.lib"

SWAPPED = {
    "delay":  ("timing",         "B1", "cell_fall"),
    "slew":   ("timing",         "B1", "fall_transition"),
    "energy": ("internal_power", "A1", "fall_power"),
}


# ======================================================================
# Fixtures
# ======================================================================

@pytest.fixture(scope="module")
def netlist(built, tmp_path_factory):
    work = tmp_path_factory.mktemp("bench_extract")
    command = ["signoff", "extract", "-D", f"gds={built}", "signoff/chelvo.toml", point.CELL,
               "--to", str(work / "extracted"), "--out", str(work / "extract")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    path = work / "extracted" / f"{point.CELL}.spice"
    assert path.is_file(), f"signoff extract wrote no {path}"
    return path


@pytest.fixture(scope="module")
def hand(netlist, tmp_path_factory):
    folder = tmp_path_factory.mktemp("bench_run")
    output = point.run_deck(netlist, folder)
    return point.hand_figures(point.parse(output, str(folder / "run.out")))


# ======================================================================
# Agreement
# ======================================================================

def test_figures_match_liberty(hand):
    rows = point.compare(hand, point.liberty_figures(LIBERTY))
    point.check(rows)
    assert [row[0] for row in rows] == ["delay", "slew", "energy"]


# ======================================================================
# Tightness
# ======================================================================

@pytest.mark.parametrize("figure", sorted(SWAPPED))
def test_swapped_table_fails(hand, figure):
    tables = dict(point.TABLES, **{figure: SWAPPED[figure]})
    rows = point.compare(hand, point.liberty_figures(LIBERTY, tables))
    with pytest.raises(point.BenchError, match=f"outside 2%: {figure} "):
        point.check(rows)


@pytest.mark.parametrize("figure", sorted(point.TABLES))
def test_doubled_entry_fails(hand, figure):
    reference = point.liberty_figures(LIBERTY)
    reference[figure] *= 2
    with pytest.raises(point.BenchError, match=f"outside 2%: {figure} "):
        point.check(point.compare(hand, reference))


# ======================================================================
# Broken inputs
# ======================================================================

def test_missing_figure_fails():
    output = (CASES / "bench_missing.out").read_text()
    with pytest.raises(point.BenchError, match="no value printed for b1_slew_01"):
        point.parse(output)


def test_garbled_number_fails():
    output = (CASES / "bench_garbled.out").read_text()
    with pytest.raises(point.BenchError, match="b1_delay_10 = 2.47199200O0e-10' is not a number"):
        point.parse(output)


def test_whole_output_parses():
    output = (CASES / "bench_missing.out").read_text()
    whole = output.replace("b1_slew_00 = 1.9973050000e-10\n",
                           "b1_slew_00 = 1.9973050000e-10\nb1_slew_01 = 2.7158360000e-10\n")
    figures = point.hand_figures(point.parse(whole))
    assert figures["slew"] == pytest.approx(0.2867572)


def test_unfinished_run_fails():
    output = (CASES / "bench_garbled.out").read_text().replace("2.47199200O0e-10", "2.4719920000e-10")
    with pytest.raises(point.BenchError, match="stopped before the end"):
        point.parse(output.replace("ngspice-45 done", ""))


def test_missing_table_fails(tmp_path):
    text = LIBERTY.read_text()
    assert text.count("rise_power (") == text.count("fall_power (")
    broken = tmp_path / "bench_no_rise_power.lib"
    broken.write_text(text.replace("rise_power (", "unknown_power ("))
    with pytest.raises(point.BenchError, match="A1 to Y rise_power: 0 tables"):
        point.liberty_figures(broken)


def test_other_grid_fails(tmp_path):
    text = LIBERTY.read_text()
    broken = tmp_path / "bench_other_grid.lib"
    broken.write_text(text.replace("0.0531329", "0.0531"))
    with pytest.raises(point.BenchError, match="index_1 entry 2 is 0.0531"):
        point.liberty_figures(broken)
