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


@pytest.fixture
def models(tmp_path):
    # Only the folder is checked before the run, so an empty one will do
    (tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined" / "continuous").mkdir(parents=True)
    return tmp_path / "pdk"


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


UNITY = {"delay": 1.0, "slew": 1.0, "energy": 1.0}


@pytest.mark.parametrize("figure", sorted(point.TABLES))
@pytest.mark.parametrize("value", [1.021, 0.979])
def test_just_past_tolerance_fails(figure, value):
    rows = point.compare(dict(UNITY, **{figure: value}), UNITY)
    with pytest.raises(point.BenchError, match=f"outside 2%: {figure} {value:g} against 1 "):
        point.check(rows)


@pytest.mark.parametrize("figure", sorted(point.TABLES))
@pytest.mark.parametrize("value", [1.019, 0.981])
def test_just_inside_tolerance_passes(figure, value):
    point.check(point.compare(dict(UNITY, **{figure: value}), UNITY))


# ======================================================================
# Hand figures from the printout
# ======================================================================

def printout(**changed):
    values = {}
    for state in point.SIDE_STATES:
        values[f"b1_delay_{state}"] = 0.25e-9
        values[f"b1_slew_{state}"] = 0.2e-9
        values[f"b1_end_{state}"] = 1.8
    values.update(a1_energy=3e-15, a1_end=1.8)
    values.update(changed)
    return values


@pytest.mark.parametrize("figure", ["delay", "slew"])
@pytest.mark.parametrize("spread", [(0.3, 0.1, 0.2), (0.2, 0.3, 0.1), (0.1, 0.2, 0.3)],
                         ids=["greatest_first", "greatest_between", "greatest_last"])
def test_slowest_side_state_is_taken(figure, spread):
    given = {f"b1_{figure}_{state}": value * 1e-9 for state, value in zip(point.SIDE_STATES, spread)}
    figures = point.hand_figures(printout(**given))
    assert figures[figure] == pytest.approx(0.3, rel=1e-12)


# The bench allows 1 % of 1.8 V (18 mV) at the end of every run
@pytest.mark.parametrize("name", ["b1_end_00", "b1_end_01", "b1_end_10", "a1_end"])
@pytest.mark.parametrize("value", [1.7811, 1.8189, 1.7])
def test_unsettled_run_fails(name, value):
    with pytest.raises(point.BenchError, match=f"{name}: Y ends at {value:.4g} V, not settled"):
        point.hand_figures(printout(**{name: value}))


@pytest.mark.parametrize("name", ["b1_end_00", "b1_end_01", "b1_end_10", "a1_end"])
@pytest.mark.parametrize("value", [1.7829, 1.8171])
def test_run_settled_just_inside(name, value):
    assert point.hand_figures(printout(**{name: value}))["energy"] == pytest.approx(3e-3)


# ======================================================================
# Deck
# ======================================================================

def test_deck_is_filled_in(models):
    text = point.deck_text(CASES / "bench_ports.spice", models)
    assert "@PDK_ROOT@" not in text and "@NETLIST@" not in text
    assert f".include {models}/sky130A/libs.tech/combined/continuous/models_fet.spice" in text.splitlines()
    assert ".option gmin=1e-18" in text.splitlines()


@pytest.mark.parametrize("line", [".option gmin=1e-17", "*.option gmin=1e-18", ""],
                         ids=["other_gmin", "commented_out", "removed"])
def test_deck_with_other_options_fails(models, tmp_path, monkeypatch, line):
    deck = tmp_path / "a21oi_1_point.sp"
    deck.write_text(point.DECK.read_text().replace(".option gmin=1e-18\n", line + "\n"))
    monkeypatch.setattr(point, "DECK", deck)
    with pytest.raises(point.BenchError, match="no line '.option gmin=1e-18' as chelvo.toml asks"):
        point.deck_text(CASES / "bench_ports.spice", models)


def test_deck_behind_configuration_fails(models, tmp_path, monkeypatch):
    config = tmp_path / "chelvo.toml"
    config.write_text(point.CONFIG.read_text().replace('options = "gmin=1e-18"', 'options = "gmin=1e-17"'))
    monkeypatch.setattr(point, "CONFIG", config)
    with pytest.raises(point.BenchError, match="no line '.option gmin=1e-17' as chelvo.toml asks"):
        point.deck_text(CASES / "bench_ports.spice", models)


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
