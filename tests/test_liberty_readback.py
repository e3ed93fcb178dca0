# ======================================================================
# test_liberty_readback.py   Written Liberty against its measured tables
# ======================================================================

import pathlib
import re

import pytest

from chelvo import library
from chelvo.characterise import corners, liberty, tables
from chelvo.characterise.liberty import LibertyError

FF = corners.Corner("ff_n40C_1v95", "ff", 1.95, -40.0)
MAJ3 = "chelvo_sc__maj3_1"
INV = "chelvo_sc__inv_1"


def grid(base, scale):
    # Every entry differs from every other, so a swap of two shows
    return [[scale * base * (1 + 0.13 * row + 0.017 * column) for column in range(7)] for row in range(7)]


def cell_tables(name, sense="positive_unate", share=1.0):
    cell = library.cell(name)
    output = cell.outputs[0]
    timing, power = {}, {}
    for index, pin in enumerate(cell.inputs):
        timing[pin, output] = {"sense": sense,
                               "cell_rise":       grid(0.11 + index * 0.01, share * 1e-9),
                               "cell_fall":       grid(0.09 + index * 0.01, share * 1e-9),
                               "rise_transition": grid(0.07, share * 1e-9),
                               "fall_transition": grid(0.05, share * 1e-9)}
        power[pin, output] = {"rise_power": grid(3.1 + index, share * 1e-15),
                              "fall_power": grid(-0.4 + index, share * 1e-15)}
    capacitance = {pin: (1.5e-15 + index * 1e-16, 1.6e-15) for index, pin in enumerate(cell.inputs)}
    leakage = [(f"state{index}", (index + 1) * 1.1e-12) for index in range(2 ** len(cell.inputs))]
    return tables.CellTables(cell, FF, corners.slews_ns(), corners.loads_ff(name), timing, power,
                             capacitance, leakage)


@pytest.fixture
def measured():
    return [cell_tables(INV, "negative_unate", share=1.5), cell_tables(MAJ3)]


@pytest.fixture
def written(tmp_path, measured):
    return liberty.write_liberty(tmp_path / "chelvo_sc__ff_n40C_1v95.lib", FF, measured,
                                 {INV: 4.7952, MAJ3: 12.787})


def edit(path, old, new, after=""):
    """Replace the first old that follows the text after."""
    text = path.read_text()
    start = text.index(after) if after else 0
    at = text.index(old, start)
    path.write_text(text[:at] + new + text[at + len(old):])
    return path


def power_row(text, cell, pin, table, row):
    """Text of one values row of a power table of a cell's arc."""
    body = text[text.index(f'cell ("{cell}")'):]
    body = body[body.index("internal_power"):]
    body = body[body.index(f'related_pin : "{pin}"'):]
    body = body[body.index(f"{table} ("):]
    return re.findall(r'"([-0-9.e, ]+)"', body[body.index("values"):])[row]


# ----------------------------------------------------------------------
# Clean files
# ----------------------------------------------------------------------

def test_written_file_reads_back_equal(written, measured):
    assert liberty.differences(liberty.read(written), measured) == []
    assert liberty.check_written(written, measured) == written


# ----------------------------------------------------------------------
# One entry off
# ----------------------------------------------------------------------

def test_energy_entry_times_one_point_three(written, measured):
    row = power_row(written.read_text(), MAJ3, "A", "fall_power", 1)
    fields = row.split(", ")
    fields[0] = f"{float(fields[0]) * 1.3:.7g}"
    edit(written, row, ", ".join(fields))
    found = liberty.differences(liberty.read(written), measured)
    assert len(found) == 1
    assert found[0].startswith(f"{MAJ3} A to X fall_power [1][0]:")
    with pytest.raises(LibertyError, match="1 entries read back differ from the measured values"):
        liberty.check_written(written, measured)


@pytest.mark.parametrize("share, flagged", [(4.8e-7, False), (5.2e-7, True), (-5.2e-7, True)])
def test_entry_just_past_rounding(written, measured, share, flagged):
    row = power_row(written.read_text(), MAJ3, "B", "rise_power", 2)
    fields = row.split(", ")
    fields[3] = repr(float(fields[3]) * (1 + share))
    edit(written, row, ", ".join(fields))
    found = liberty.differences(liberty.read(written), measured)
    assert bool(found) == flagged
    if flagged:
        assert found[0].startswith(f"{MAJ3} B to X rise_power [2][3]:")


def test_two_entries_swapped(written, measured):
    row = power_row(written.read_text(), MAJ3, "C", "rise_power", 0)
    fields = row.split(", ")
    fields[0], fields[1] = fields[1], fields[0]
    edit(written, row, ", ".join(fields))
    found = liberty.differences(liberty.read(written), measured)
    assert [line.split(":")[0] for line in found] == [f"{MAJ3} C to X rise_power [0][0]",
                                                      f"{MAJ3} C to X rise_power [0][1]"]


def test_leakage_state_off(written, measured):
    edit(written, "value : 0.0022;", "value : 0.0023;", after=f'cell ("{MAJ3}")')
    found = liberty.differences(liberty.read(written), measured)
    assert found and "leakage_power (state1)" in found[0]


def test_leakage_state_twice(written, measured):
    edit(written, 'when : "state0";', 'when : "state1";', after=f'cell ("{MAJ3}")')
    found = liberty.differences(liberty.read(written), measured)
    assert f"{MAJ3}: leakage state state1 read back twice" in found


def test_capacitance_off(written, measured):
    edit(written, "rise_capacitance : 0.0016;", "rise_capacitance : 0.0017;", after=f'cell ("{MAJ3}")')
    found = liberty.differences(liberty.read(written), measured)
    assert found == [f"{MAJ3}/B rise_capacitance: 0.0017 read back, 0.0016 measured"]


def test_load_index_off(written, measured):
    text = written.read_text()
    anchor = text.index('cell_rise ("delay_7x7")')
    first = re.search(r'index_2 \("([^"]+)"\);', text[anchor:]).group(1)
    loads = first.split(", ")
    loads[6] = f"{float(loads[6]) * 1.01:.7g}"
    edit(written, f'index_2 ("{first}");', f'index_2 ("{", ".join(loads)}");', after='cell_rise ("delay_7x7")')
    found = liberty.differences(liberty.read(written), measured)
    assert found == [found[0]] and "cell_rise index_2[6]" in found[0]


def test_timing_sense_off(written, measured):
    edit(written, "timing_sense : negative_unate;", "timing_sense : positive_unate;")
    found = liberty.differences(liberty.read(written), measured)
    assert found == [f"{INV} A to Y: timing_sense positive_unate read back, negative_unate measured"]


# ----------------------------------------------------------------------
# Missing and garbled groups
# ----------------------------------------------------------------------

def test_missing_power_table(written, measured):
    text = written.read_text()
    start = text.index("fall_power", text.index(f'cell ("{MAJ3}")'))
    end = text.index("}", start) + 1
    written.write_text(text[:start] + text[end:])
    with pytest.raises(LibertyError, match="0 groups fall_power"):
        liberty.differences(liberty.read(written), measured)


def test_missing_arc(written, measured):
    text = written.read_text()
    cell = text.index(f'cell ("{MAJ3}")')
    start = text.index("            internal_power () {", cell)
    end = text.index("\n            }\n", start) + len("\n            }\n")
    written.write_text(text[:start] + text[end:])
    found = liberty.differences(liberty.read(written), measured)
    assert found == [f"{MAJ3}/X: internal_power groups of ['B', 'C'] read back, arcs of ['A', 'B', 'C'] measured"]


def test_arc_not_measured(written, measured):
    shorter = cell_tables(MAJ3)
    del shorter.timing["C", "X"]
    del shorter.power["C", "X"]
    found = liberty.differences(liberty.read(written), [shorter])
    assert found[0] == f"{MAJ3}/X: timing groups of ['A', 'B', 'C'] read back, arcs of ['A', 'B'] measured"


def test_cell_missing_from_file(written):
    with pytest.raises(LibertyError, match="0 groups cell \\(chelvo_sc__a21oi_1\\)"):
        liberty.differences(liberty.read(written), [cell_tables("chelvo_sc__a21oi_1", "negative_unate")])


def test_garbled_value(written, measured):
    edit(written, "rise_capacitance : 0.0016;", "rise_capacitance : 0.00x16;", after=f'cell ("{MAJ3}")')
    with pytest.raises(LibertyError, match="rise_capacitance is not a number"):
        liberty.differences(liberty.read(written), measured)


def test_missing_file(tmp_path, measured):
    with pytest.raises(LibertyError, match="no such Liberty file"):
        liberty.check_written(pathlib.Path(tmp_path) / "absent.lib", measured)
