# ======================================================================
# test_characterise.py   Tests of the characteriser and its Liberty
# ======================================================================

import math
import pathlib
import re

import pytest

from chelvo import library
from chelvo.characterise import arcs, corners, decks, liberty, measure, run, steps, tables
from chelvo.characterise.arcs import ArcError
from chelvo.characterise.corners import SetupError
from chelvo.characterise.liberty import LibertyError
from chelvo.characterise.measure import MeasureError
from chelvo.characterise.run import RunError
from chelvo.library import VGND, VNB, VPB, VPWR, Cell, Pin
from chelvo.views import verilog

CASES = pathlib.Path(__file__).resolve().parent / "cases"

VDD = 1.8
INV = "chelvo_sc__inv_1"
TT = corners.Corner("tt_025C_1v80", "tt", 1.8, 25.0)


def case(name):
    path = CASES / name
    assert path.is_file(), f"{path} is missing"
    return path


def absent(name):
    path = CASES / name
    assert not path.exists(), f"{path} should not exist"
    return path


def logic_cell(name, inputs, output, function):
    pins = tuple(Pin(pin, "input", "signal") for pin in inputs) + (VGND, VNB, VPB, VPWR)
    return Cell(name, 4, pins + (Pin(output, "output", "signal"),), {output: function})


# ----------------------------------------------------------------------
# Crossings, delays and slews
# ----------------------------------------------------------------------

# Straight ramp up over 1 ns, held, then straight down over 2 ns
RAMP_TIMES  = [0.0, 1e-9, 2e-9, 3e-9, 5e-9]
RAMP_VALUES = [0.0, 0.0,  VDD,  VDD,  0.0]


@pytest.mark.parametrize("level, edge, expected", [
    (0.9,  "rise", 1.5e-9),
    (0.36, "rise", 1.2e-9),
    (1.44, "rise", 1.8e-9),
    (0.9,  "fall", 4.0e-9),
    (0.36, "fall", 4.6e-9),
])
def test_crossing_of_ramp(level, edge, expected):
    assert measure.crossing(RAMP_TIMES, RAMP_VALUES, level, edge) == pytest.approx(expected, rel=1e-12, abs=0)


def test_crossing_after_a_time():
    with pytest.raises(MeasureError, match="no rise"):
        measure.crossing(RAMP_TIMES, RAMP_VALUES, 0.9, "rise", after=1.6e-9)
    found = measure.crossing(RAMP_TIMES, RAMP_VALUES, 0.9, "rise", after=1.4e-9)
    assert found == pytest.approx(1.5e-9, rel=1e-12, abs=0)


# Input rises over 1 ns from 1 ns, output falls over 2 ns from 2 ns
EDGE_TIMES = [0.0, 1e-9, 2e-9, 4e-9, 6e-9]
INPUT_RISE = [0.0, 0.0,  VDD,  VDD,  VDD]
OUTPUT_FALL = [VDD, VDD, VDD,  0.0,  0.0]


def test_delay_of_inverting_edge():
    found = measure.delay(EDGE_TIMES, INPUT_RISE, OUTPUT_FALL, VDD, "rise", "fall", 0.0)
    assert found == pytest.approx(1.5e-9, rel=1e-12, abs=0)


OUTPUT_RISE = [VDD - value for value in OUTPUT_FALL]


@pytest.mark.parametrize("values, edge", [(OUTPUT_FALL, "fall"), (OUTPUT_RISE, "rise")])
def test_slew_20_to_80(values, edge):
    assert measure.slew(EDGE_TIMES, values, VDD, edge, 0.0) == pytest.approx(1.2e-9, rel=1e-12, abs=0)


def test_swapped_output_edge_in_delay():
    with pytest.raises(MeasureError, match="no rise"):
        measure.delay(EDGE_TIMES, INPUT_RISE, OUTPUT_FALL, VDD, "rise", "rise", 0.0)


def test_swapped_input_edge_in_delay():
    with pytest.raises(MeasureError, match="no fall"):
        measure.delay(EDGE_TIMES, INPUT_RISE, OUTPUT_FALL, VDD, "fall", "fall", 0.0)


def test_rise_slew_of_falling_waveform():
    with pytest.raises(MeasureError, match="no rise"):
        measure.slew(EDGE_TIMES, OUTPUT_FALL, VDD, "rise", 0.0)


def test_unknown_edge():
    with pytest.raises(MeasureError, match="neither rise nor fall"):
        measure.crossing(RAMP_TIMES, RAMP_VALUES, 0.9, "up")


@pytest.mark.parametrize("time", [-1e-12, 5e-9 + 1e-12])
def test_value_outside_waveform(time):
    with pytest.raises(MeasureError, match="outside the waveform"):
        measure.value_at(RAMP_TIMES, RAMP_VALUES, time)


@pytest.mark.parametrize("value", [0.017, -0.017])
def test_settled_inside_share(value):
    assert measure.settled([0.0, 1.0], [value, value], 0.0, VDD, 0.5) == pytest.approx(value)


@pytest.mark.parametrize("value", [0.019, -0.019])
def test_settled_outside_share(value):
    with pytest.raises(MeasureError, match="not within 1.0%"):
        measure.settled([0.0, 1.0], [value, value], 0.0, VDD, 0.5)


# ----------------------------------------------------------------------
# Charge and energy
# ----------------------------------------------------------------------

# Trapezoid of height 2: up over 1 s, flat over 2 s, down over 1 s
TRAPEZOID_TIMES  = [0.0, 1.0, 3.0, 4.0]
TRAPEZOID_VALUES = [0.0, 2.0, 2.0, 0.0]


@pytest.mark.parametrize("start, stop, expected", [
    (0.0, 4.0, 6.0),
    (0.5, 3.5, 5.5),
    (1.5, 2.5, 2.0),
    (0.25, 0.75, 0.5),
    (1.0, 3.0, 4.0),
])
def test_integral_of_trapezoid(start, stop, expected):
    found = measure.integral(TRAPEZOID_TIMES, TRAPEZOID_VALUES, start, stop)
    assert found == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("start, stop", [(-0.5, 2.0), (2.0, 4.5), (2.0, 2.0), (3.0, 1.0)])
def test_integral_window_refused(start, stop):
    with pytest.raises(MeasureError, match="window"):
        measure.integral(TRAPEZOID_TIMES, TRAPEZOID_VALUES, start, stop)


# ngspice reads a delivering supply as negative current. Each source has
# its own static draw, and VPWR adds a triangle of 100 uA peak over 2 ns.
SUPPLY_TIMES = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
SUPPLY_PWR   = [-1e-6, -1e-6, -101e-6, -1e-6, -1e-6]
SUPPLY_PB    = [-0.5e-6] * 5
PULSE_CHARGE = 100e-15


@pytest.mark.parametrize("start, stop", [(0.0, 4e-9), (1e-9, 3e-9), (0.5e-9, 3.5e-9)])
def test_supply_energy_less_static(start, stop):
    energy = measure.supply_energy(SUPPLY_TIMES, [SUPPLY_PWR, SUPPLY_PB], VDD, start, stop)
    assert energy == pytest.approx(VDD * PULSE_CHARGE, rel=1e-9, abs=0)


def test_supply_energy_with_static_given():
    energy = measure.supply_energy(SUPPLY_TIMES, [SUPPLY_PWR, SUPPLY_PB], VDD, 0.0, 4e-9, static=0.0)
    assert energy == pytest.approx(VDD * (PULSE_CHARGE + 1.5e-6 * 4e-9), rel=1e-9, abs=0)


@pytest.mark.parametrize("edge, sign", [("rise", -1.0), ("fall", 1.0)])
def test_input_charge(edge, sign):
    current = [0.0, 0.0, sign * 2e-6, 0.0, 0.0]
    charge = measure.input_charge(SUPPLY_TIMES, current, 0.0, 4e-9, edge)
    assert charge == pytest.approx(2e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("edge, sign", [("rise", 1.0), ("fall", -1.0)])
def test_input_charge_of_wrong_sign(edge, sign):
    current = [0.0, 0.0, sign * 2e-6, 0.0, 0.0]
    with pytest.raises(MeasureError, match="wrong sign"):
        measure.input_charge(SUPPLY_TIMES, current, 0.0, 4e-9, edge)


# ----------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------

WAVE_COLUMNS = decks.columns("A", "Y")


def test_waveform_file_reads():
    data = measure.read_wrdata(case("characterise_wave_good.txt"), WAVE_COLUMNS)
    assert list(data) == ["time"] + WAVE_COLUMNS
    assert data["time"] == [0.0, 1e-10, 1.5e-10, 2e-10, 3e-10]
    assert data["v(y)"][-1] == 2e-3
    assert data["i(va)"][2] == -1.8e-5


@pytest.mark.parametrize("name, message", [
    ("characterise_wave_empty.txt",     "empty waveform file"),
    ("characterise_wave_header.txt",    "columns"),
    ("characterise_wave_fields.txt",    ":3: 5 fields, expected 6"),
    ("characterise_wave_word.txt",      ":3: not a number"),
    ("characterise_wave_nan.txt",       ":3: value not finite"),
    ("characterise_wave_backwards.txt", "time runs backwards"),
])
def test_damaged_waveform_file(name, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_wrdata(case(name), WAVE_COLUMNS)


def test_missing_waveform_file():
    with pytest.raises(MeasureError, match="no waveform file"):
        measure.read_wrdata(absent("characterise_wave_absent.txt"), WAVE_COLUMNS)


# ----------------------------------------------------------------------
# Arcs and side states
# ----------------------------------------------------------------------

def arc_map(cell):
    return {arc.pin: arc for arc in arcs.arcs(cell)}


def test_a21oi_arcs():
    found = arc_map(library.cell("chelvo_sc__a21oi_1"))
    assert {pin: len(arc.states) for pin, arc in found.items()} == {"A1": 1, "A2": 1, "B1": 3}
    assert found["A1"].states[0].side == (("A2", 1), ("B1", 0))
    assert {state.side for state in found["B1"].states} == {
        (("A1", 0), ("A2", 0)), (("A1", 0), ("A2", 1)), (("A1", 1), ("A2", 0))}
    assert all(arc.timing_sense == "negative_unate" for arc in found.values())


def test_maj3_arcs():
    found = arc_map(library.cell("chelvo_sc__maj3_1"))
    assert sorted(found) == ["A", "B", "C"]
    for arc in found.values():
        assert len(arc.states) == 2
        assert arc.timing_sense == "positive_unate"
        assert all(state.side[0][1] != state.side[1][1] for state in arc.states)


def test_xor_is_non_unate():
    found = arc_map(logic_cell("chelvo_sc__xor2_1", ("A", "B"), "X", "A^B"))
    for arc in found.values():
        assert {state.sense for state in arc.states} == {"positive", "negative"}
        assert arc.timing_sense == "non_unate"


@pytest.mark.parametrize("function", ["A&!A", "1", "B|!B"])
def test_constant_output_has_no_arc(function):
    with pytest.raises(ArcError, match="no input sensitises any output"):
        arcs.arcs(logic_cell("chelvo_sc__const_1", ("A", "B"), "Y", function))


@pytest.mark.parametrize("sense, pin_edge, out_edge", [
    ("positive", "rise", "rise"),
    ("positive", "fall", "fall"),
    ("negative", "rise", "fall"),
    ("negative", "fall", "rise"),
])
def test_output_edge(sense, pin_edge, out_edge):
    assert arcs.output_edge(arcs.State((), sense), pin_edge) == out_edge


# ----------------------------------------------------------------------
# Slowest side state
# ----------------------------------------------------------------------

FIRST  = [[1.0, 5.0], [3.0, 2.0]]
SECOND = [[2.0, 4.0], [3.5, 1.0]]


@pytest.mark.parametrize("order", [("A20", "A21"), ("A21", "A20")])
def test_pick_slowest_keeps_greatest(order):
    given = {"A20": FIRST, "A21": SECOND}
    worst, chosen = arcs.pick_slowest({label: given[label] for label in order})
    assert worst == [[2.0, 5.0], [3.5, 2.0]]
    assert chosen == [["A21", "A20"], ["A21", "A20"]]


@pytest.mark.parametrize("other", [
    [[1.0, 2.0], [3.0]],
    [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0]],
    [[1.0, 2.0]],
])
@pytest.mark.parametrize("other_first", [False, True])
def test_pick_slowest_needs_equal_shapes(other, other_first):
    given = {"other": other, "good": FIRST} if other_first else {"good": FIRST, "other": other}
    with pytest.raises(ArcError, match="another shape|empty or ragged"):
        arcs.pick_slowest(given)


def test_pick_slowest_refuses_ragged_tables():
    with pytest.raises(ArcError):
        arcs.pick_slowest({"A20": [[1.0, 2.0], [3.0]], "A21": [[2.0, 1.0], [4.0]]})


def test_pick_slowest_of_nothing():
    with pytest.raises(ArcError, match="no side state"):
        arcs.pick_slowest({})


# ----------------------------------------------------------------------
# ngspice logs
# ----------------------------------------------------------------------

def test_clean_log_is_accepted():
    assert run.check_log(case("characterise_log_good.txt").read_text(), "good") == 0


def test_stepping_fallbacks_are_counted():
    assert run.check_log(case("characterise_log_fallback.txt").read_text(), "fallback") == 2


@pytest.mark.parametrize("name, message", [
    ("characterise_log_timestep.txt",  "Timestep too small"),
    ("characterise_log_error.txt",     "Error: no such vector"),
    ("characterise_log_aborted.txt",   r"simulation\(s\) aborted"),
    ("characterise_log_truncated.txt", "stopped before the end of its deck"),
])
def test_failed_log_is_refused(name, message):
    with pytest.raises(RunError, match=message):
        run.check_log(case(name).read_text(), name)


def test_printed_values():
    found = run.parse_prints(case("characterise_log_good.txt").read_text(), ["leak0", "leak1"], "good")
    assert found == {"leak0": 1.408014e-12, "leak1": 1.391920e-12}


def test_printed_value_missing():
    with pytest.raises(RunError, match="no value printed for leak2"):
        run.parse_prints(case("characterise_log_good.txt").read_text(), ["leak0", "leak2"], "good")


def test_printed_value_garbled():
    with pytest.raises(RunError, match="is not a number"):
        run.parse_prints("leak0 = 1.40e-12\nleak1 = 1.3.9e-12\n", ["leak0", "leak1"], "garbled")


def test_printed_nan_is_refused():
    with pytest.raises(RunError, match="nan: 'leak0 = nan' is not finite"):
        run.parse_prints("leak0 = nan\n", ["leak0"], "nan")


# ----------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------

def test_good_deck_runs(tmp_path):
    log, fallbacks = run.run_deck(tmp_path, case("characterise_divider.sp").read_text())
    assert fallbacks == 0
    assert run.parse_prints(log, ["v(x)"], "divider") == {"v(x)": pytest.approx(0.9, rel=1e-9)}
    assert (tmp_path / "run.log").read_text() == log
    assert "num_threads=1" in (tmp_path / ".spiceinit").read_text()


def test_deck_without_solution_fails(tmp_path):
    with pytest.raises(RunError, match="characterise_parallel.sp: ngspice says"):
        run.run_deck(tmp_path, case("characterise_parallel.sp").read_text(), "characterise_parallel")


# ----------------------------------------------------------------------
# Corners and simulator options
# ----------------------------------------------------------------------

def test_signoff_corners():
    found = corners.load_corners()
    assert [corner.name for corner in found] == ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"]
    assert [(corner.process, corner.vdd, corner.temp) for corner in found] == [
        ("tt", 1.8, 25.0), ("ss", 1.6, 100.0), ("ff", 1.95, -40.0)]
    assert [(corner.res, corner.cap) for corner in found] == [
        ("nom", "nom"), ("high", "high"), ("low", "low")]


@pytest.mark.parametrize("name, message", [
    ("characterise_garbled.toml", "characterise_garbled.toml"),
    ("characterise_no_vdd.toml",  "corner tt_025C_1v80 lacks or garbles 'vdd'"),
    ("characterise_process.toml", "process 'typical'"),
    ("characterise_zero_vdd.toml", "has vdd 0"),
])
def test_damaged_corners(name, message):
    with pytest.raises(SetupError, match=message):
        corners.load_corners(case(name))


def test_missing_corner_file():
    with pytest.raises(SetupError, match="no such file"):
        corners.load_corners(absent("characterise_absent.toml"))


def test_corner_table_is_refused():
    with pytest.raises(SetupError, match=re.escape("corners must be an array of tables ([[corner]])")):
        corners.load_corners(case("characterise_corner_table.toml"))


def test_signoff_options():
    assert corners.gmin(corners.spice_options()) == 1e-18


@pytest.mark.parametrize("name, message", [
    ("characterise_no_spice.toml", "no \\[spice\\] options"),
    ("characterise_no_gmin.toml",  "must set gmin exactly once"),
])
def test_options_refused(name, message):
    with pytest.raises(SetupError, match=message):
        corners.spice_options(case(name))


@pytest.mark.parametrize("options, message", [
    ("gmin=1e-18 gmin=1e-12", "exactly once"),
    ("rshunt=1e12",           "exactly once"),
    ("gmin=1e-1e-18",         "is not a number"),
    ("gmin=e-",               "is not a number"),
    ("gmin=1e-3",             "out of range"),
])
def test_gmin_refused(options, message):
    with pytest.raises(SetupError, match=message):
        corners.gmin(options)


def test_with_gmin():
    changed = corners.with_gmin("rshunt=1e12 gmin = 1e-18 itl1=500", 1e-19)
    assert changed == "rshunt=1e12 gmin=1e-19 itl1=500"
    assert corners.gmin(changed) == 1e-19


# ----------------------------------------------------------------------
# Index grid
# ----------------------------------------------------------------------

def check_geometric(values, low, high):
    assert len(values) == 7
    assert values[0] == low and values[-1] == high
    ratios = [later / earlier for earlier, later in zip(values, values[1:])]
    assert all(ratio == pytest.approx(ratios[0], rel=1e-5) for ratio in ratios)


def test_slew_index():
    check_geometric(corners.slews_ns(), 0.01, 1.5)


@pytest.mark.parametrize("name, low, high", [(INV, 0.5, 60.0), ("chelvo_sc__inv_4", 2.0, 240.0)])
def test_load_index(name, low, high):
    check_geometric(corners.loads_ff(name), low, high)


@pytest.mark.parametrize("name", ["chelvo_sc__inv", "chelvo_sc__maj3", "chelvo_sc__inv_x"])
def test_load_index_needs_drive(name):
    with pytest.raises(SetupError, match="no drive strength suffix"):
        corners.loads_ff(name)


# ----------------------------------------------------------------------
# Leakage against gmin
# ----------------------------------------------------------------------

KEY = (INV, "tt_025C_1v80")


def leakage(first, second):
    return {KEY: [("!A", first), ("A", second)]}


@pytest.mark.parametrize("base, lower", [(100.0, 100.99), (100.0, 99.01), (100.99, 100.0)])
def test_gmin_change_below_share(base, lower):
    changes = steps.gmin_changes(leakage(5.0, base), leakage(5.0, lower))
    change, key, when, value, other = steps.check_gmin(changes)
    assert (key, when, value, other) == (KEY, "A", base, lower)
    assert change == pytest.approx(abs(lower - base) / base)


@pytest.mark.parametrize("base, lower", [(100.0, 101.0), (100.0, 99.0), (100.0, 101.5), (100.0, 98.5)])
def test_gmin_change_at_share(base, lower):
    with pytest.raises(steps.CharacteriseError, match="1 leakage figures move by 1% or more"):
        steps.check_gmin(steps.gmin_changes(leakage(5.0, base), leakage(5.0, lower)))


@pytest.mark.parametrize("base, lower, worst", [
    ([("!A", 100.0), ("A", 5.0)], [("!A", 100.5), ("A", 5.01)], "!A"),
    ([("!A", 5.0), ("A", 100.0)], [("!A", 5.01), ("A", 100.5)], "A"),
], ids=["moving_first", "moving_second"])
def test_gmin_worst_change_is_returned(base, lower, worst):
    change, key, when, _, _ = steps.check_gmin(steps.gmin_changes({KEY: base}, {KEY: lower}))
    assert (key, when) == (KEY, worst)
    assert change == pytest.approx(0.005)


def test_gmin_worst_change_over_cells():
    other = (INV, "ff_n40C_1v95")
    base = {KEY: [("!A", 5.0), ("A", 100.0)], other: [("!A", 100.0), ("A", 5.0)]}
    lower = {KEY: [("!A", 5.01), ("A", 100.3)], other: [("!A", 100.8), ("A", 5.02)]}
    change, key, when, _, _ = steps.check_gmin(steps.gmin_changes(base, lower))
    assert (key, when, change) == (other, "!A", pytest.approx(0.008))


@pytest.mark.parametrize("base, lower", [
    ([("!A", 100.0), ("A", 5.0)], [("!A", 103.0), ("A", 5.075)]),
    ([("!A", 5.0), ("A", 100.0)], [("!A", 5.075), ("A", 103.0)]),
], ids=["largest_first", "largest_second"])
def test_gmin_changes_listed_largest_first(base, lower):
    with pytest.raises(steps.CharacteriseError) as error:
        steps.check_gmin(steps.gmin_changes({KEY: base}, {KEY: lower}))
    lines = str(error.value).splitlines()
    assert lines[0].startswith("2 leakage figures move by 1% or more")
    assert [line.rsplit("(", 1)[1] for line in lines[1:]] == ["3.00%)", "1.50%)"]


@pytest.mark.parametrize("lower", [
    {KEY: [("!A", 5.0)]},
    {KEY: [("A", 5.0), ("!A", 5.0)]},
    {(INV, "ss_100C_1v60"): [("!A", 5.0), ("A", 5.0)]},
])
def test_gmin_runs_disagree(lower):
    with pytest.raises(steps.CharacteriseError, match="other leakage states"):
        steps.gmin_changes(leakage(5.0, 5.0), lower)


@pytest.mark.parametrize("value", [0.0, -1e-12])
def test_gmin_leakage_not_positive(value):
    with pytest.raises(steps.CharacteriseError, match="must both be positive"):
        steps.gmin_changes(leakage(5.0, value), leakage(5.0, 5.0))


@pytest.mark.parametrize("base, lower", [(math.nan, 5.0), (5.0, math.nan)])
def test_gmin_nan_leakage_is_refused(base, lower):
    with pytest.raises(steps.CharacteriseError, match=f"A: leakage {base:.4g} W and {lower:.4g} W at gmin/10 "
                                                      "must both be positive"):
        steps.check_gmin(steps.gmin_changes(leakage(5.0, base), leakage(5.0, lower)))


# ----------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------

# Middle delays in ns, one that rounds up to 1 ps and one that rounds down
MIDDLE_RISE = 0.1237
MIDDLE_FALL = 0.1232


def table(middle, scale):
    # Entries grow with slew and load, and the middle entry is given exactly
    return [[middle * scale * (1 + 0.1 * (row - 3) + 0.01 * (column - 3)) for column in range(7)]
            for row in range(7)]


def inverter_tables():
    timing = {"sense": "negative_unate",
              "cell_rise":       table(MIDDLE_RISE, 1e-9),
              "cell_fall":       table(MIDDLE_FALL, 1e-9),
              "rise_transition": table(0.09, 1e-9),
              "fall_transition": table(0.07, 1e-9)}
    power = {"rise_power": table(2.5, 1e-15), "fall_power": table(1.5, 1e-15)}
    return tables.CellTables(library.cell(INV), TT, corners.slews_ns(), corners.loads_ff(INV),
                             {("A", "Y"): timing}, {("A", "Y"): power},
                             {"A": (1.6e-15, 1.7e-15)}, [("!A", 1.4e-12), ("A", 1.2e-12)])


@pytest.fixture
def written(tmp_path):
    path = tmp_path / "chelvo_sc__tt_025C_1v80.lib"
    return liberty.write_liberty(path, TT, [inverter_tables()], {INV: 4.7952})


def test_liberty_round_trip(written):
    group = liberty.read(written)
    assert group.args == ["chelvo_sc__tt_025C_1v80"]
    (arc, (rise, fall)), = liberty.middle_delays(group, INV).items()
    assert arc == ("A", "Y")
    assert rise == pytest.approx(MIDDLE_RISE, rel=1e-6)
    assert fall == pytest.approx(MIDDLE_FALL, rel=1e-6)


def test_liberty_units(written):
    cell = liberty.read(written).one("cell", INV)
    pin = cell.one("pin", "A")
    assert float(pin.attributes["rise_capacitance"]) == pytest.approx(0.0016)
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(1.3e-3)
    power = cell.one("pin", "Y").one("internal_power").one("rise_power")
    assert liberty.table_values(power)[3][3] == pytest.approx(2.5e-3)


def test_small_liberty_reads():
    delays = liberty.middle_delays(liberty.read(case("characterise_small.lib")), INV)
    assert delays == {("A", "Y"): (0.061, 0.052)}


@pytest.mark.parametrize("name, message", [
    ("characterise_unbalanced.lib", "'}' expected, found 'the end'"),
    ("characterise_words.lib",      "values row '0.031, fast, 0.2' is not numbers"),
    ("characterise_ragged.lib",     "ragged"),
])
def test_damaged_liberty(name, message):
    with pytest.raises(LibertyError, match=message):
        liberty.middle_delays(liberty.read(case(name)), INV)


def test_missing_liberty():
    with pytest.raises(LibertyError, match="no such Liberty file"):
        liberty.read(absent("characterise_absent.lib"))


# ----------------------------------------------------------------------
# Delays of the Verilog models
# ----------------------------------------------------------------------

def test_typical_delays_to_1ps(written):
    (rise, fall), = verilog.typical_delays(library.cell(INV), liberty.read(written)).values()
    assert (rise, fall) == (0.124, 0.123)


def test_typical_delays_of_cell_without_output(written):
    assert verilog.typical_delays(library.cell("chelvo_sc__fill_1"), liberty.read(written)) is None


def test_typical_delays_of_cell_without_arcs():
    text = case("characterise_small.lib").read_text()
    start = text.index("            timing () {")
    end = text.index("        }\n    }\n}")
    group = liberty.parse(text[:start] + text[end:], "no arcs")
    with pytest.raises(LibertyError, match="no timing arc"):
        verilog.typical_delays(library.cell(INV), group)


def test_typical_delays_of_cell_not_in_liberty(written):
    with pytest.raises(LibertyError, match="0 groups cell \\(chelvo_sc__maj3_1\\)"):
        verilog.typical_delays(library.cell("chelvo_sc__maj3_1"), liberty.read(written))


def test_verilog_command_writes_delays(written, tmp_path):
    assert verilog.main(["--lib", str(written), "--out", str(tmp_path / "verilog"), INV]) == 0
    text = (tmp_path / "verilog" / f"{INV}.v").read_text()
    assert "(A => Y) = (0.124, 0.123);" in text


def test_verilog_command_without_liberty(tmp_path):
    with pytest.raises(SystemExit, match="verilog: .*no such Liberty file"):
        verilog.main(["--lib", str(absent("characterise_absent.lib")), "--out", str(tmp_path), INV])
    assert not list(tmp_path.iterdir())


# ----------------------------------------------------------------------
# Figures of one grid point
# ----------------------------------------------------------------------

# The window opens at decks.START (100 ps) and closes at 1 ns. The pin
# ramps over 100 ps from START, the output over the next 100 ps.
POINT = decks.Point(3, 3, 60e-12, 10e-15, 100e-12, 1e-9)
GRID_TIMES = [0.0, 0.1e-9, 0.15e-9, 0.2e-9, 0.25e-9, 0.3e-9, 1.0e-9, 1.2e-9]
PIN_RISE   = [0.0, 0.0,    0.9,     VDD,    VDD,     VDD,    VDD,    VDD]
OUT_FALL   = [VDD, VDD,    VDD,     VDD,    0.9,     0.0,    0.0,    0.0]
PIN_PEAK   = 20e-6          # A, triangle over the pin ramp
STATIC_PWR = -1e-9          # A, VPWR source before the edge
STATIC_PB  = -2e-12         # A, VPB source
NEGATIVE   = arcs.State((), "negative")


def grid_data(pin_edge, supply_peak, miss=0.0, lead=0.0):
    """Waveforms of an inverter edge, the output off its first level by lead and its last by miss."""
    output = [VDD - lead] * 3 + OUT_FALL[3:6] + [miss, miss]
    pin, sign = PIN_RISE, -1.0
    if pin_edge == "fall":
        pin, output, sign = [VDD - value for value in PIN_RISE], [VDD - value for value in output], 1.0
    names = decks.columns("A", "Y")
    supply = [STATIC_PWR - (supply_peak if index == 4 else 0.0) for index in range(8)]
    current = [sign * PIN_PEAK if index == 2 else 0.0 for index in range(8)]
    return {"time": GRID_TIMES, names[0]: pin, names[1]: output, names[2]: supply,
            names[3]: [STATIC_PB] * 8, names[4]: current}


@pytest.mark.parametrize("pin_edge, out_edge, supply_peak, load_energy", [
    ("rise", "fall", 100e-6, 0.0),
    ("fall", "rise", 500e-6, POINT.load * VDD * VDD),
])
def test_grid_point_figures(pin_edge, out_edge, supply_peak, load_energy):
    data = grid_data(pin_edge, supply_peak)
    figures = tables.measure_edge(data, POINT, VDD, "A", "Y", NEGATIVE, pin_edge)
    assert figures["out_edge"] == out_edge
    assert figures["delay"] == pytest.approx(0.1e-9, rel=1e-9, abs=0)
    assert figures["slew"] == pytest.approx(0.06e-9, rel=1e-9, abs=0)
    assert figures["energy"] == pytest.approx(VDD * 0.5 * 0.1e-9 * supply_peak - load_energy, rel=1e-6, abs=0)
    assert figures["charge"] == pytest.approx(0.5 * 0.1e-9 * PIN_PEAK, rel=1e-9, abs=0)


# The output must lie within 0.2 % of 1.8 V (3.6 mV) at both ends of the window
@pytest.mark.parametrize("pin_edge", ["rise", "fall"])
@pytest.mark.parametrize("share", [0.01, 0.0037])
@pytest.mark.parametrize("end, at", [("miss", "1e-09"), ("lead", "1e-10")])
def test_grid_point_not_settled(pin_edge, share, end, at):
    data = grid_data(pin_edge, 100e-6, **{end: share})
    with pytest.raises(MeasureError, match=f"V at {at} s, not within 0.2%"):
        tables.measure_edge(data, POINT, VDD, "A", "Y", NEGATIVE, pin_edge)


@pytest.mark.parametrize("pin_edge", ["rise", "fall"])
@pytest.mark.parametrize("miss", [0.003, 0.0035])
def test_grid_point_settles_just_inside(pin_edge, miss):
    data = grid_data(pin_edge, 100e-6, miss=miss)
    figures = tables.measure_edge(data, POINT, VDD, "A", "Y", NEGATIVE, pin_edge)
    assert figures["delay"] == pytest.approx(0.1e-9, rel=1e-9, abs=0)


@pytest.mark.parametrize("pin_edge", ["rise", "fall"])
def test_grid_point_settled_at_start_just_inside(pin_edge):
    data = grid_data(pin_edge, 100e-6, lead=0.0035)
    figures = tables.measure_edge(data, POINT, VDD, "A", "Y", NEGATIVE, pin_edge)
    assert figures["slew"] == pytest.approx(0.06e-9, rel=1e-9, abs=0)


# ----------------------------------------------------------------------
# Pin capacitance over side states
# ----------------------------------------------------------------------

A21OI = library.cell("chelvo_sc__a21oi_1")


def families(cell, charges):
    """Results on a 2 by 2 grid, equal but for the input charge (C) of each side state."""
    found = {}
    for arc in arcs.arcs(cell):
        rises, falls = charges.get(arc.pin, ([1e-15] * len(arc.states),) * 2)
        for state, rise, fall in zip(arc.states, rises, falls):
            figures = {edge: {"delay": 1e-10, "slew": 1e-10, "energy": 1e-15, "charge": charge}
                       for edge, charge in (("rise", rise), ("fall", fall))}
            found[arc, state] = {(row, column): figures for row in range(2) for column in range(2)}
    return found


@pytest.mark.parametrize("rises, falls", [
    ((3.0e-15, 1.0e-15, 2.0e-15), (1.2e-15, 1.8e-15, 2.4e-15)),
    ((1.0e-15, 2.0e-15, 3.0e-15), (2.4e-15, 1.8e-15, 1.2e-15)),
], ids=["rise_greatest_first", "rise_greatest_last"])
def test_capacitance_is_greatest_over_side_states(rises, falls):
    assert len(arc_map(A21OI)["B1"].states) == 3
    found = tables.assemble(A21OI, TT, [0.01, 0.1], [0.5, 5.0], families(A21OI, {"B1": (rises, falls)}),
                            [("!A1", 1e-12)], (1, 1))
    assert found.capacitance["B1"] == pytest.approx((3.0e-15 / VDD, 2.4e-15 / VDD), rel=1e-9, abs=0)
    assert found.capacitance["A1"] == pytest.approx((1e-15 / VDD, 1e-15 / VDD), rel=1e-9, abs=0)
