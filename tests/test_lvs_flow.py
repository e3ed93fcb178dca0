# ======================================================================
# test_lvs_flow.py   Block LVS setup, scripts and make target
# ======================================================================

import json
import os
import pathlib
import re
import shutil
import subprocess
import time

import klayout.db as db
import pytest

from chelvo import lvs, rules

ROOT       = pathlib.Path(__file__).resolve().parent.parent
CASES      = ROOT / "tests" / "cases"
SCHEMATICS = ROOT / "schematics"
SETUP      = ROOT / "netgen" / "chelvo_setup.tcl"
NETGEN     = ROOT / "flow" / "netgen_block.tcl"
MAGIC      = ROOT / "flow" / "lvs_block.tcl"
MAGICRC    = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/magic/sky130A.magicrc"
TIMEOUT    = 120

RULES = rules.load()
FETS  = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")
INV   = "chelvo_sc__inv_1"
TAP   = "chelvo_sc__tap_1"
FILL  = "chelvo_sc__fill_1"
PROBE = "chelvo_sc__probe_1"
EMPTY = "chelvo_sc__probe_tap"

# Limit of netgen/chelvo_setup.tcl, relative to the mean of the two values
TOLERANCE = 1e-4


def case(name):
    path = CASES / name
    assert path.is_file(), f"{path} is missing"
    return path


def tool(name):
    path = shutil.which(name)
    assert path is not None, f"{name} is not on the PATH"
    return path


def subckt_lines(path):
    text = re.sub(r"\n\+", " ", pathlib.Path(path).read_text())
    return [line.split() for line in text.splitlines() if line.lower().startswith(".subckt")]


def subckt(path, name):
    """Ports and elements of one subcircuit, read as the audit reads it."""
    subcircuits = lvs.read_spice(path)
    assert name in subcircuits, f"{path} holds no subcircuit {name}"
    return subcircuits[name].ports, subcircuits[name].elements


# ======================================================================
# Setup
# ======================================================================

def setup_commands():
    lines = [line.split("#")[0].strip() for line in SETUP.read_text().splitlines()]
    return [line for line in lines if line]


def test_setup_ignores_and_flattens_no_cell():
    for line in setup_commands():
        words = line.split()
        assert words[0] not in ("ignore", "flatten", "equate"), line
        assert "ignore" not in words and "flatten" not in words, line


def test_setup_is_literal_for_the_audit():
    commands = lvs.read_setup(SETUP)
    assert [(command.lines[0], lvs.rules.refusal(command)) for command in commands
            if lvs.rules.refusal(command)] == []
    assert len(commands) == 19


def test_setup_describes_both_device_classes():
    text = SETUP.read_text()
    for fet in FETS:
        assert fet in text
    assert "property parallel none" in setup_commands()


# ======================================================================
# Netgen on the probe block
# ======================================================================

def run_netgen(tmp_path, layout=None, source=None, schematics=None, setup=SETUP, empty=EMPTY):
    report = tmp_path / "probe.out"
    settings = {"LVS_LAYOUT": str(layout or case("lvs_flow_layout.spice")),
                "LVS_SOURCE": str(source or case("lvs_flow_source.v")),
                "LVS_SCHEMATICS": " ".join(map(str, schematics or [case("lvs_flow_cells.spice")])),
                "LVS_SETUP": str(setup), "LVS_REPORT": str(report), "LVS_EMPTY": empty}
    result = subprocess.run([tool("netgen"), "-batch", "source", str(NETGEN)], cwd=tmp_path,
                            env=os.environ | settings, stdin=subprocess.DEVNULL, capture_output=True,
                            text=True, timeout=TIMEOUT)
    return result.returncode, result.stdout + result.stderr, report


def verdict(log):
    found = re.findall(r"^netgen_block: (.*)$", log, re.M)
    assert len(found) == 1, log[-2000:]
    return found[0]


def changed(tmp_path, name, old, new, count=1):
    text = case(name).read_text()
    assert text.count(old) >= count, f"{old} not in {name}"
    path = tmp_path / name
    path.write_text(text.replace(old, new, count))
    return path


def test_probe_block_matches(tmp_path):
    status, log, report = run_netgen(tmp_path)
    assert status == 0, log
    assert verdict(log) == "Circuits match uniquely."
    assert "errors reading the setup file" not in log
    assert "No property" not in log
    assert json.loads(report.with_suffix(".json").read_text())


def test_device_less_cells_are_flattened_on_the_source_side_only(tmp_path):
    # The layout netlist holds no tap, as Magic writes none. Netgen drops
    # the source's taps by flattening them, and says so in its report only.
    status, log, report = run_netgen(tmp_path)
    assert status == 0, log
    text = report.read_text()
    assert "Flattening unmatched subcell chelvo_sc__probe_tap in circuit chelvo_block (1)(2 instances)" in text
    assert "Flattening" not in log
    assert "probe_tap" not in report.with_suffix(".json").read_text()


def emptied_decap(tmp_path):
    """The probe decap without devices in its schematic and without its subcircuit and instances in the layout."""
    layout = case("lvs_flow_layout.spice").read_text()
    start = layout.index(".subckt chelvo_sc__probe_decap")
    layout = layout[:start] + layout[layout.index(".ends", start) + len(".ends\n"):]
    layout = re.sub(r"^Xdecap_\d .*\n", "", layout, flags=re.M)
    (tmp_path / "layout.spice").write_text(layout)
    cells = changed(tmp_path, "lvs_flow_cells.spice", "XMN VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=1\n"
                    "XMP VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.87 l=1\n", "")
    return tmp_path / "layout.spice", cells


def test_decap_emptied_on_both_sides_is_not_flattened(tmp_path):
    # Only the cells in LVS_EMPTY may be flattened away. Were the decap
    # among them, netgen would drop it and report a match.
    layout, cells = emptied_decap(tmp_path)
    status, log, report = run_netgen(tmp_path, layout=layout, schematics=[cells])
    assert status == 0, log
    assert verdict(log) == "Netlists do not match."
    assert "Will not flatten these subcells: chelvo_sc__probe_decap chelvo_sc__probe_inv" in log

    status, log, report = run_netgen(tmp_path, layout=layout, schematics=[cells],
                                     empty=f"{EMPTY} chelvo_sc__probe_decap")
    assert status == 0, log
    assert verdict(log) == "Circuits match uniquely."
    assert "Flattening unmatched subcell chelvo_sc__probe_decap in circuit chelvo_block (1)(3 instances)" \
        in report.read_text()


def test_missing_decap_is_a_mismatch(tmp_path):
    layout = changed(tmp_path, "lvs_flow_layout.spice",
                     "Xdecap_2 VGND VGND VPWR VPWR chelvo_sc__probe_decap\n", "")
    status, log, _ = run_netgen(tmp_path, layout=layout)
    assert status == 0, log
    assert verdict(log) == "Netlists do not match."


def test_extra_decap_is_a_mismatch(tmp_path):
    layout = changed(tmp_path, "lvs_flow_layout.spice", "Xdecap_2 VGND VGND VPWR VPWR chelvo_sc__probe_decap\n",
                     "Xdecap_2 VGND VGND VPWR VPWR chelvo_sc__probe_decap\n"
                     "Xdecap_3 VGND VGND VPWR VPWR chelvo_sc__probe_decap\n")
    status, log, _ = run_netgen(tmp_path, layout=layout)
    assert status == 0, log
    assert verdict(log) == "Netlists do not match."


def scaled(value, factor):
    return f"{value * factor:.9g}"


@pytest.mark.parametrize("factor, errors", [(1 + 1.05 * TOLERANCE, True), (1 - 1.05 * TOLERANCE, True),
                                            (1 + 0.95 * TOLERANCE, False), (1 - 0.95 * TOLERANCE, False)],
                         ids=["wider", "narrower", "wider_within", "narrower_within"])
def test_width_tolerance(tmp_path, factor, errors):
    cells = changed(tmp_path, "lvs_flow_cells.spice", "w=0.84 ", f"w={scaled(0.84, factor)} ")
    status, log, report = run_netgen(tmp_path, schematics=[cells])
    assert status == 0, log
    expected = "Circuits match uniquely." + (" Property errors in chelvo_sc__probe_inv." if errors else "")
    assert verdict(log) == expected
    assert ("properties" in report.with_suffix(".json").read_text()) == errors


@pytest.mark.parametrize("factor, errors", [(1 + 1.05 * TOLERANCE, True), (1 - 1.05 * TOLERANCE, True),
                                            (1 + 0.95 * TOLERANCE, False)],
                         ids=["longer", "shorter", "longer_within"])
def test_length_tolerance(tmp_path, factor, errors):
    cells = changed(tmp_path, "lvs_flow_cells.spice", "w=0.87 l=1", f"w=0.87 l={scaled(1.0, factor)}")
    status, log, _ = run_netgen(tmp_path, schematics=[cells])
    assert status == 0, log
    expected = "Circuits match uniquely." + (" Property errors in chelvo_sc__probe_decap." if errors else "")
    assert verdict(log) == expected


def test_fingers_of_other_length_do_not_add_up(tmp_path):
    layout = changed(tmp_path, "lvs_flow_layout.spice", "ps=0 w=1.2 l=0.15", "ps=0 w=1.2 l=0.18")
    status, log, _ = run_netgen(tmp_path, layout=layout)
    assert status == 0, log
    assert verdict(log) == "Circuits match uniquely. Property errors in chelvo_sc__probe_inv."


def test_wrong_device_variant_is_a_mismatch_and_skips_its_setup_lines(tmp_path):
    # The setup is literal, so its lines of a class that one side lacks
    # are skipped with an error, which the audit reports
    layout = changed(tmp_path, "lvs_flow_layout.spice", "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8",
                     count=3)
    status, log, _ = run_netgen(tmp_path, layout=layout)
    assert status == 0, log
    assert verdict(log) == ("Subcell(s) failed matching. Failed to match chelvo_sc__probe_inv(0), "
                            "chelvo_sc__probe_inv(1), chelvo_sc__probe_decap(0), chelvo_sc__probe_decap(1).")
    skipped = re.findall(r"^Error \S+chelvo_setup.tcl:(\d+) \(ignoring\)", log, re.M)
    lines = SETUP.read_text().splitlines()
    assert skipped and all("-circuit1 sky130_fd_pr__pfet_01v8_hvt" in lines[int(number) - 1] for number in skipped)
    assert "errors reading the setup file" in log


@pytest.mark.parametrize("name, message", [("LVS_SCHEMATICS", "LVS_SCHEMATICS names no schematic"),
                                           ("LVS_EMPTY", "LVS_EMPTY names no cell that the library declares empty")])
def test_netgen_refuses_an_empty_list(tmp_path, name, message):
    report = tmp_path / "probe.out"
    settings = {"LVS_LAYOUT": str(case("lvs_flow_layout.spice")), "LVS_SOURCE": str(case("lvs_flow_source.v")),
                "LVS_SCHEMATICS": str(case("lvs_flow_cells.spice")), "LVS_EMPTY": EMPTY, "LVS_REPORT": str(report)}
    environment = os.environ | settings
    environment.pop(name)
    result = subprocess.run([tool("netgen"), "-batch", "source", str(NETGEN)], cwd=ROOT, env=environment,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=TIMEOUT)
    assert result.returncode == 1
    assert f"netgen_block: {message}" in result.stderr
    assert not report.exists()


@pytest.mark.parametrize("missing", ["layout", "source", "schematic", "setup"])
def test_netgen_refuses_a_missing_input(tmp_path, missing):
    absent = tmp_path / "absent"
    arguments = {missing: absent} if missing != "schematic" else {"schematics": [absent]}
    status, log, report = run_netgen(tmp_path, **arguments)
    assert status == 1
    assert f"netgen_block: cannot read {absent}" in log
    assert not report.exists()


def test_netgen_refuses_a_layout_without_the_block(tmp_path):
    layout = changed(tmp_path, "lvs_flow_layout.spice", ".subckt chelvo_block ", ".subckt probe_block ")
    status, log, report = run_netgen(tmp_path, layout=layout)
    assert status == 1
    assert f"netgen_block: {layout} holds no chelvo_block" in log
    assert not report.exists()


# ======================================================================
# Magic extraction
# ======================================================================

def run_magic(run, arguments=(), rcfile=True, **settings):
    run.mkdir(parents=True, exist_ok=True)
    command = [tool("magic"), "-dnull", "-noconsole"]
    if rcfile:
        assert MAGICRC.is_file(), f"no Magic startup file {MAGICRC} (is PDK_ROOT set to the kit?)"
        command += ["-rcfile", str(MAGICRC)]
    command += [str(MAGIC), *arguments]
    result = subprocess.run(command, cwd=ROOT, env=os.environ | settings, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, errors="replace", timeout=TIMEOUT)
    return result.returncode, result.stdout + result.stderr


def alone(gds, run, cell):
    status, log = run_magic(run, [cell], BLOCK_GDS=str(gds), LVS_DIR=str(run / "lvs"))
    return status, log, run / "lvs" / "alone" / f"{cell}.spice"


def placed_block(path, sources, unplaced=()):
    """A block GDS that places the cell of each source GDS once and holds those of unplaced unused."""
    layout = db.Layout()
    layout.dbu = RULES.dbu
    top = layout.create_cell("chelvo_block")
    for index, source in enumerate(sources):
        layout.read(str(source))
        cell = layout.cell(pathlib.Path(source).stem)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(index * 10000, 0)))
    for source in unplaced:
        layout.read(str(source))
    gds = path / "final.gds"
    layout.write(str(gds))
    return gds


@pytest.fixture(scope="module")
def library_block(built, tmp_path_factory):
    return placed_block(tmp_path_factory.mktemp("block"), [built / f"{cell}.gds" for cell in (INV, TAP, FILL)])


@pytest.mark.parametrize("cell", [TAP, FILL])
def test_device_less_cell_alone_is_an_empty_subcircuit_with_the_schematic_ports(library_block, tmp_path, cell):
    status, log, netlist = alone(library_block, tmp_path, cell)
    assert status == 0, log[-2000:]
    ports, body = subckt(netlist, cell)
    schematic_ports, schematic_body = subckt(SCHEMATICS / f"{cell}.spice", cell)
    assert ports == schematic_ports
    assert body == schematic_body == []
    assert len(subckt_lines(netlist)) == 1


def test_cell_alone_keeps_its_devices(library_block, tmp_path):
    status, log, netlist = alone(library_block, tmp_path, INV)
    assert status == 0, log[-2000:]
    ports, body = subckt(netlist, INV)
    assert ports == subckt(SCHEMATICS / f"{INV}.spice", INV)[0]
    assert sorted(element.model for element in body) == sorted(FETS)


def test_decap_alone_keeps_its_tied_devices(built, tmp_path):
    decap = "chelvo_sc__decap_4"
    gds = placed_block(tmp_path, [built / f"{decap}.gds"])
    status, log, netlist = alone(gds, tmp_path / "run", decap)
    assert status == 0, log[-2000:]
    assert f"lvs_block: {decap} has 2 devices with source and drain on one net" in log
    ports, body = subckt(netlist, decap)
    assert ports == subckt(SCHEMATICS / f"{decap}.spice", decap)[0]
    tied = sorted((element.nets[0], element.nets[2], element.model) for element in body)
    assert tied == [("VGND", "VGND", "sky130_fd_pr__nfet_01v8"), ("VPWR", "VPWR", "sky130_fd_pr__pfet_01v8_hvt")]


def probe_cell(path, labels):
    """A block placing a cell of two met1 boxes 1 um apart, with one label on each given box."""
    layout = db.Layout()
    layout.dbu = RULES.dbu
    cell = layout.create_cell(PROBE)
    met1 = layout.layer(*RULES.layer("met1"))
    label = layout.layer(*RULES.layer("met1_label"))
    for index, box in enumerate([db.Box(0, 0, 500, 500), db.Box(1500, 0, 2000, 500)]):
        cell.shapes(met1).insert(box)
        if index < len(labels):
            cell.shapes(label).insert(db.Text(labels[index], db.Trans(box.center().x, box.center().y)))
    layout.write(str(path / f"{PROBE}.gds"))
    return placed_block(path, [path / f"{PROBE}.gds"])


def test_label_on_two_unconnected_nodes_stops_the_extraction(tmp_path):
    gds = probe_cell(tmp_path, ["VGND", "VGND"])
    status, log, netlist = alone(gds, tmp_path / "run", PROBE)
    assert status == 1
    assert 'Label "VGND" attached to more than one unconnected node' in log
    assert f'lvs_block: extraction of {PROBE} warns: Label "VGND" attached to more than one unconnected node' in log
    assert not netlist.exists()


def test_cell_without_labels_is_refused(tmp_path):
    gds = probe_cell(tmp_path, [])
    status, log, netlist = alone(gds, tmp_path / "run", PROBE)
    assert status == 1
    assert f"lvs_block: {PROBE} has no label" in log
    assert not netlist.exists()


def test_cell_alone_without_block_gds_is_refused(tmp_path):
    status, log, netlist = alone(tmp_path / "final.gds", tmp_path / "run", INV)
    assert status == 1
    assert f"lvs_block: cannot read {tmp_path / 'final.gds'}" in log
    assert not netlist.exists()


def test_cell_that_the_block_does_not_place_is_refused(built, tmp_path):
    # The tap is in the GDS but not placed in the block
    gds = placed_block(tmp_path, [built / f"{INV}.gds"], unplaced=[built / f"{TAP}.gds"])
    status, log, netlist = alone(gds, tmp_path / "run", TAP)
    assert status == 1
    assert f"lvs_block: {gds} places no {TAP} in chelvo_block" in log
    assert not netlist.exists()


def test_missing_block_gds_is_refused(tmp_path):
    status, log = run_magic(tmp_path, BLOCK_GDS=str(tmp_path / "final.gds"), LVS_DIR=str(tmp_path / "lvs"))
    assert status == 1
    assert f"lvs_block: cannot read {tmp_path / 'final.gds'}" in log
    assert not (tmp_path / "lvs" / "chelvo_block.spice").exists()


def test_magic_without_the_kit_is_refused(tmp_path):
    status, log = run_magic(tmp_path, rcfile=False, BLOCK_GDS=str(tmp_path / "final.gds"))
    assert status == 1
    assert "lvs_block: the sky130A tech is not loaded" in log


def label_positions(path):
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*RULES.layer("met1_label"))
    top = layout.top_cells()[0]
    return {text.text.string: (text.text.x, text.text.y) for text in top.shapes(index).each(db.Shapes.STexts)}


def probe_block(built, path, bridge):
    """inv_1 and tap_1 in a row, pads with labels on top, two VGND pads joined by a cell named bridge."""
    layout = db.Layout()
    layout.dbu = RULES.dbu
    for name in (INV, TAP):
        layout.read(str(built / f"{name}.gds"))
    met1 = layout.layer(*RULES.layer("met1"))
    label = layout.layer(*RULES.layer("met1_label"))
    top = layout.create_cell("chelvo_block")
    top.insert(db.CellInstArray(layout.cell(INV).cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(layout.cell(TAP).cell_index(), db.Trans(3 * 480, 0)))

    pins = label_positions(built / f"{INV}.gds")
    pads = [("A", *pins["A"]), ("Y", *pins["Y"]), ("VPWR", 300, 3330), ("VGND", 200, 0), ("VGND", 800, 0)]
    for name, x, y in pads:
        top.shapes(met1).insert(db.Box(x - 50, y - 50, x + 50, y + 50))
        top.shapes(label).insert(db.Text(name, db.Trans(x, y)))
    joint = layout.create_cell(bridge)
    joint.shapes(met1).insert(db.Box(200, -30, 800, 30))
    joint.shapes(label).insert(db.Text("VGND", db.Trans(500, 0)))
    top.insert(db.CellInstArray(joint.cell_index(), db.Trans(0, 0)))

    gds = path / "final.gds"
    layout.write(str(gds))
    return gds


def test_block_ports_are_its_labels_and_vias_are_flat(built, tmp_path):
    gds = probe_block(built, tmp_path, "VIA_probe")
    status, log = run_magic(tmp_path / "run", BLOCK_GDS=str(gds), LVS_DIR=str(tmp_path / "lvs"))
    assert status == 0, log[-2000:]
    netlist = tmp_path / "lvs" / "chelvo_block.spice"
    ports, body = subckt(netlist, "chelvo_block")
    assert ports == ["A", "VGND", "VPWR", "Y"]
    assert [element.model for element in body] == [INV]
    assert [line[1] for line in subckt_lines(netlist)] == [INV, "chelvo_block"]


def test_block_label_joined_only_through_a_subcell_stops_the_extraction(built, tmp_path):
    gds = probe_block(built, tmp_path, "chelvo_sc__probe_bridge")
    status, log = run_magic(tmp_path / "run", BLOCK_GDS=str(gds), LVS_DIR=str(tmp_path / "lvs"))
    assert status == 1
    assert 'Label "VGND" attached to more than one unconnected node' in log
    assert 'lvs_block: extraction of chelvo_block warns: Label "VGND" attached to more than one unconnected node' in log
    assert not (tmp_path / "lvs" / "chelvo_block.spice").exists()


def test_block_with_a_foreign_cell_is_refused(built, tmp_path):
    gds = probe_block(built, tmp_path, "probe_bridge")
    status, log = run_magic(tmp_path / "run", BLOCK_GDS=str(gds), LVS_DIR=str(tmp_path / "lvs"))
    assert status == 1
    assert f"lvs_block: {gds} places probe_bridge, which is neither a library cell nor a via" in log


def test_duplicate_ports_fault_repeats_the_supplies_on_the_block_line(built, tmp_path):
    fault = ROOT / "tests" / "faults" / "duplicate_ports.patch"
    assert fault.read_text().startswith("Deliberate test bug:")
    copy = tmp_path / "copy"
    (copy / "flow").mkdir(parents=True)
    shutil.copy(MAGIC, copy / "flow" / "lvs_block.tcl")
    result = subprocess.run([tool("patch"), "-p1", "-i", str(fault)], cwd=copy, capture_output=True, text=True,
                            timeout=TIMEOUT)
    assert result.returncode == 0, result.stdout + result.stderr

    gds = probe_block(built, tmp_path, "VIA_probe")
    command = [tool("magic"), "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(copy / "flow" / "lvs_block.tcl")]
    result = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                            errors="replace", timeout=TIMEOUT,
                            env=os.environ | {"BLOCK_GDS": str(gds), "LVS_DIR": str(tmp_path / "lvs")})
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    ports, _ = subckt(tmp_path / "lvs" / "chelvo_block.spice", "chelvo_block")
    assert ports == ["A", "VGND", "VGND", "VPWR", "Y"]


# ======================================================================
# Make target
# ======================================================================

# Stand-ins for Magic, netgen and Python that log each call and write
# what the real tool would, so that the test sees which steps make runs.
FAKE_MAGIC = """#!/bin/sh
for argument; do last=$argument; done
[ -f "$BLOCK_GDS" ] || { echo "lvs_block: cannot read $BLOCK_GDS"; exit 1; }
if [ "$last" = flow/lvs_block.tcl ]; then
    echo "magic block" >>"$FAKE_CALLS"
    printf '.subckt chelvo_block A Y\\nX0 A n1 chelvo_sc__inv_1\\nX1 n1 Y chelvo_sc__inv_1\\n.ends\\n' \\
        >"$LVS_DIR/chelvo_block.spice"
else
    echo "magic $last" >>"$FAKE_CALLS"
    [ "$last" != "$FAKE_UNPLACED" ] || { echo "lvs_block: $BLOCK_GDS places no $last in chelvo_block"; exit 1; }
    mkdir -p "$LVS_DIR/alone"
    echo ".subckt $last" >"$LVS_DIR/alone/$last.spice"
fi
"""

FAKE_NETGEN = """#!/bin/sh
echo "netgen $LVS_SCHEMATICS" >>"$FAKE_CALLS"
if [ -n "$FAKE_SETUP_ERROR" ]; then
    echo "Error netgen/chelvo_setup.tcl:12 (ignoring), $FAKE_SETUP_ERROR"
    echo "Warning:  There were errors reading the setup file"
fi
echo "Cells declared empty: $LVS_EMPTY" >"$LVS_REPORT"
echo "Final result: Circuits match uniquely." >>"$LVS_REPORT"
echo "[]" >"${LVS_REPORT%.out}.json"
echo "netgen_block: Circuits match uniquely."
"""

# The fake audit writes the one report line that the grep count of
# GREP_MASTER=chelvo_sc__inv_1 is compared with.
FAKE_PYTHON = """#!/bin/sh
case "$*" in
    *stream_gds.py*) echo "stream" >>"$FAKE_CALLS"; touch build/block/final.gds ;;
    *"chelvo.lvs audit"*"--comparison build/lvs/chelvo_block.out"*)
        echo "audit" >>"$FAKE_CALLS"
        rm -f build/reports/lvs_audit.txt
        [ -n "$FAKE_NO_REPORT" ] ||
            echo "  chelvo_sc__inv_1 ${FAKE_AUDIT_COUNTS:-2 2} netlist" >build/reports/lvs_audit.txt ;;
    *"import CELLS"*)
        [ -z "$FAKE_NO_LIBRARY" ] || exit 1
        case "$*" in
            *.empty*) echo "chelvo_sc__tap_1" ;;
            *) echo "chelvo_sc__inv_1 chelvo_sc__tap_1" ;;
        esac ;;
    *) echo "python $*" >>"$FAKE_CALLS"; exit 1 ;;
esac
"""

CELL_NAMES = ["chelvo_sc__inv_1", "chelvo_sc__tap_1"]
INPUTS = ["flow/lvs_block.tcl", "flow/netgen_block.tcl", "netgen/chelvo_setup.tcl", "chelvo/library.py",
          "schematics/chelvo_sc__inv_1.spice", "schematics/chelvo_sc__tap_1.spice",
          "build/block/final.def", "build/block/final.v", "build/block/final.gds"] + \
         [f"build/gds/{cell}.gds" for cell in CELL_NAMES]
VERILOG = " chelvo_sc__inv_1 first (.A(A), .Y(n1));\n chelvo_sc__inv_1 second (.A(n1), .Y(Y));\n"


class Tree:
    """A copy of the Makefile with empty inputs, two inverters in the Verilog and fake tools."""

    def __init__(self, path):
        self.path = path
        shutil.copy(ROOT / "Makefile", path / "Makefile")
        for name in INPUTS:
            (path / name).parent.mkdir(parents=True, exist_ok=True)
            (path / name).write_text("")
        (path / "build/block/final.v").write_text(VERILOG)
        self.tools = {}
        for name, text in [("magic", FAKE_MAGIC), ("netgen", FAKE_NETGEN), ("python", FAKE_PYTHON)]:
            script = path / "fake" / name
            script.parent.mkdir(exist_ok=True)
            script.write_text(text)
            script.chmod(0o755)
            self.tools[name] = script
        self.calls = path / "calls.txt"
        self.age()

    def age(self):
        """Every file of the tree of one age, older than a touched input and the outputs of a run."""
        self.stamp = int(time.time()) - 1000
        for path in self.path.rglob("*"):
            if path.is_file():
                os.utime(path, (self.stamp - 200, self.stamp - 200))

    def touch(self, name):
        os.utime(self.path / name, (self.stamp, self.stamp))

    def make(self, *arguments, **settings):
        self.calls.write_text("")
        command = ["make", "-C", str(self.path), "lvs-block", f"MAGIC={self.tools['magic']}",
                   f"NETGEN={self.tools['netgen']}", f"PYTHON={self.tools['python']}", "MAGICRC=rc",
                   "GREP_MASTER=chelvo_sc__inv_1", *arguments]
        result = subprocess.run(command, env=os.environ | {"FAKE_CALLS": str(self.calls)} | settings,
                                capture_output=True, text=True, timeout=TIMEOUT)
        return result.returncode, result.stdout + result.stderr, self.calls.read_text().splitlines()


EXTRACTION = ["magic block", "magic chelvo_sc__inv_1", "magic chelvo_sc__tap_1"]
ALL_SCHEMATICS = "netgen schematics/chelvo_sc__inv_1.spice schematics/chelvo_sc__tap_1.spice"


@pytest.fixture
def tree(tmp_path):
    tool("make")
    tree = Tree(tmp_path)
    status, log, calls = tree.make()
    assert status == 0, log
    assert calls == EXTRACTION + [ALL_SCHEMATICS, "audit"]
    assert "lvs-block: grep counts 2 chelvo_sc__inv_1 in final.v and 2 in the layout netlist, the audit 2 2" in log
    assert "Cells declared empty: chelvo_sc__tap_1" in (tree.path / "build/lvs/chelvo_block.out").read_text()
    tree.age()
    return tree


def test_make_runs_only_the_audit_when_nothing_changed(tree):
    status, log, calls = tree.make()
    assert status == 0, log
    assert calls == ["audit"]


@pytest.mark.parametrize("name", ["schematics/chelvo_sc__tap_1.spice", "netgen/chelvo_setup.tcl",
                                  "flow/netgen_block.tcl", "build/block/final.v"])
def test_make_reruns_netgen_only_after_a_source_side_change(tree, name):
    tree.touch(name)
    status, log, calls = tree.make()
    assert status == 0, log
    assert calls == [ALL_SCHEMATICS, "audit"]


def test_make_reruns_netgen_when_a_schematic_is_dropped(tree):
    status, log, calls = tree.make("LVS_SCHEMATICS=schematics/chelvo_sc__inv_1.spice")
    assert status == 0, log
    assert calls == ["netgen schematics/chelvo_sc__inv_1.spice", "audit"]


def test_make_reruns_magic_after_a_change_to_the_extraction_script(tree):
    tree.touch("flow/lvs_block.tcl")
    status, log, calls = tree.make()
    assert status == 0, log
    assert calls == EXTRACTION + [ALL_SCHEMATICS, "audit"]


def test_make_reruns_the_cells_alone_and_netgen_after_a_change_to_the_library(tree):
    tree.touch("chelvo/library.py")
    status, log, calls = tree.make()
    assert status == 0, log
    assert calls == EXTRACTION[1:] + [ALL_SCHEMATICS, "audit"]


def test_make_stops_at_a_cell_that_the_block_does_not_place(tree):
    tree.touch("chelvo/library.py")
    status, log, calls = tree.make(FAKE_UNPLACED="chelvo_sc__inv_1")
    assert status != 0
    assert "lvs_block: build/block/final.gds places no chelvo_sc__inv_1 in chelvo_block" in log
    assert "lvs-block: extraction of chelvo_sc__inv_1 alone failed" in log
    assert calls == ["magic chelvo_sc__inv_1"]


@pytest.mark.parametrize("name, message", [("chelvo/library.py", "no cell list from chelvo.library"),
                                           ("netgen/chelvo_setup.tcl", "no list of empty cells from chelvo.library")])
def test_make_stops_without_the_cell_lists(tree, name, message):
    tree.touch(name)
    status, log, calls = tree.make(FAKE_NO_LIBRARY="1")
    assert status != 0
    assert f"lvs-block: {message}" in log
    assert calls == []


@pytest.mark.parametrize("counts", ["2 1", "1 2", "3 2"])
def test_make_stops_when_the_audit_counts_otherwise_than_grep(tree, counts):
    status, log, calls = tree.make(FAKE_AUDIT_COUNTS=counts)
    assert status != 0
    assert f"in the layout netlist, the audit {counts}" in log
    assert "lvs-block: the audit's count of chelvo_sc__inv_1 differs from grep" in log


def test_make_stops_when_the_audit_writes_no_report(tree):
    status, log, calls = tree.make(FAKE_NO_REPORT="1")
    assert status != 0
    assert "lvs-block: the audit's count of chelvo_sc__inv_1 differs from grep" in log
    assert calls == ["audit"]


def test_make_restreams_the_block_after_a_change_to_a_cell_gds(tree):
    tree.touch("build/gds/chelvo_sc__inv_1.gds")
    status, log, calls = tree.make()
    assert status == 0, log
    assert calls == ["stream"] + EXTRACTION + [ALL_SCHEMATICS, "audit"]


def test_make_needs_a_routed_block(tree):
    (tree.path / "build/block/final.def").unlink()
    status, log, calls = tree.make()
    assert status != 0
    assert "lvs-block: no build/block/final.def, run make block first" in log
    assert calls == []


def test_make_stops_after_the_audit_when_netgen_skips_part_of_the_setup(tree):
    tree.touch("netgen/chelvo_setup.tcl")
    status, log, calls = tree.make(FAKE_SETUP_ERROR="invalid command name")
    assert status != 0
    assert "lvs-block: netgen skipped part of the setup" in log
    assert "Error netgen/chelvo_setup.tcl:12 (ignoring), invalid command name" in log
    assert calls == [ALL_SCHEMATICS, "audit"]

    # netgen is not run again, and make stops again
    tree.age()
    status, log, calls = tree.make()
    assert status != 0
    assert "lvs-block: netgen skipped part of the setup" in log
    assert calls == ["audit"]
