# ======================================================================
# test_lvs.py   Tests of the audit of the block's device-level LVS
# ======================================================================

import json
import pathlib
import re
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from chelvo import gds, lvs

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"

TOP  = "chelvo_block"
INV  = "chelvo_sc__inv_1"
TAP  = "chelvo_sc__tap_1"
FILL = "chelvo_sc__fill_1"
DECAP = "chelvo_sc__decap_4"

NFET = "sky130_fd_pr__nfet_01v8"
HVT = "sky130_fd_pr__pfet_01v8_hvt"
SVT = "sky130_fd_pr__pfet_01v8"

# Two inverters, two taps and a fill; the taps and the fill are device-less
PLACED = {INV: 2, TAP: 2, FILL: 1}


# ======================================================================
# Cases
# ======================================================================

def write_gds(path, placed=PLACED, array=(), top=TOP):
    """A block GDS with each cell placed count times; cells in array are placed as one array."""
    layout = db.Layout()
    layout.dbu = 0.001
    block = layout.create_cell(top)
    for name, count in placed.items():
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(235, 4)).insert(db.Box(0, 0, 460, 2720))
        if name in array:
            block.insert(db.CellInstArray(cell.cell_index(), db.Trans(), db.Vector(460, 0), db.Vector(0, 2720),
                                          count, 1))
            continue
        for index in range(count):
            block.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(index * 1000, 0))))
    layout.write(str(path))
    return path


class Case:
    """The clean audit case copied to a folder, to be edited there."""

    def __init__(self, folder):
        self.folder = folder
        self.layout = folder / "layout.spice"
        self.alone = folder / "alone"
        self.source = folder / "source.v"
        self.schematics = folder / "schematics.spice"
        self.gds = folder / "block.gds"
        self.setup = folder / "setup.tcl"
        self.json = folder / "netgen.json"
        self.log = folder / "netgen.log"
        self.comparison = folder / "netgen.out"
        shutil.copy(CASES / "lvs_layout.spice", self.layout)
        shutil.copytree(CASES / "lvs_alone", self.alone)
        shutil.copy(CASES / "lvs_source.v", self.source)
        shutil.copy(CASES / "lvs_schematics.spice", self.schematics)
        shutil.copy(CASES / "lvs_setup.tcl", self.setup)
        shutil.copy(CASES / "lvs_netgen.json", self.json)
        shutil.copy(CASES / "lvs_netgen_log.txt", self.log)
        shutil.copy(CASES / "lvs_netgen_comparison.txt", self.comparison)
        write_gds(self.gds)

    def edit(self, path, old, new):
        text = path.read_text()
        assert text.count(old) == 1, f"{old!r} is not in {path.name} exactly once"
        path.write_text(text.replace(old, new))

    def edit_json(self, change):
        entries = json.loads(self.json.read_text())
        change({entry["name"][0]: entry for entry in entries if "name" in entry})
        self.json.write_text(json.dumps(entries))

    def arguments(self):
        return ["--layout", self.layout, "--alone", self.alone, "--source", self.source,
                "--schematics", self.schematics, "--gds", self.gds, "--setup", self.setup,
                "--json", self.json, "--log", self.log, "--comparison", self.comparison,
                "--netgen-folder", self.folder,
                "--report", self.folder / "audit.txt"]

    def inputs(self):
        return lvs.read_inputs(self.layout, self.alone, self.source, [self.schematics], self.gds,
                               self.setup, self.json, self.log, self.comparison, self.folder)

    def findings(self):
        return lvs.audit(self.inputs(), self.setup)


@pytest.fixture
def case(tmp_path):
    return Case(tmp_path)


def rules(findings):
    return sorted({(finding.rule, finding.cell) for finding in findings})


def command(*arguments):
    return subprocess.run([sys.executable, "-m", "chelvo.lvs", "audit", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def run_netgen(case, schematics=None):
    """netgen on the case as the block flow runs it: layout as circuit 1, Verilog and schematics as 2."""
    # Fail rather than skip, so a CI image without netgen cannot pass
    assert shutil.which("netgen"), "netgen is not on PATH"
    schematics = schematics or [case.schematics]
    reads = "\n".join(f"readnet spice {path.name} $source" for path in schematics)
    (case.folder / "run.tcl").write_text(
        f"set layout [readnet spice {case.layout.name}]\n"
        f"set source [readnet verilog {case.source.name}]\n"
        f"{reads}\n"
        f'lvs "$layout {TOP}" "$source {TOP}" {case.setup.name} comparison.txt -json\n')
    result = subprocess.run(["netgen", "-batch", "source", "run.tcl"], cwd=case.folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    case.log.write_text(result.stdout)
    shutil.copy(case.folder / "comparison.json", case.json)
    shutil.copy(case.folder / "comparison.txt", case.comparison)


# ======================================================================
# The clean case
# ======================================================================

def test_clean_case_passes(case):
    assert case.findings() == []


def test_clean_case_report(case):
    result = command(*case.arguments())
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.count("\n") == 1 and "pass" in result.stdout
    text = (case.folder / "audit.txt").read_text()
    assert text.splitlines()[0] == "Generated by python3 -m chelvo.lvs audit. Do not edit."
    rows = [line.split() for line in text.splitlines()]
    assert [TAP, "2", "2", "GDS", "hierarchy"] in rows
    assert [FILL, "1", "1", "GDS", "hierarchy"] in rows
    assert [INV, "2", "2", "netlist"] in rows
    assert [INV, HVT, "0.15", "1.2", "1.2"] in rows
    assert [INV, HVT, "1", "1", "1", "1"] in rows
    assert [TAP, "VGND", "VPWR", "VGND", "VPWR"] in rows
    assert ["permute", "4"] in rows and ["property", "15"] in rows
    assert "Final result: Circuits match uniquely." in text
    assert ["Devices", "2", "2"] in rows and ["Nets", "5", "5"] in rows
    assert ["netgen", "comparison", str(case.comparison)] in rows
    assert f"    Flattening unmatched subcell {TAP} in circuit {TOP} (1)(2 instances)" in text
    assert f"    Flattening unmatched subcell {FILL} in circuit {TOP} (1)(1 instance)" in text
    assert text.splitlines()[-1] == "Result: PASS, 0 findings"


def test_report_is_the_same_on_a_second_run(case):
    first = command(*case.arguments())
    text = (case.folder / "audit.txt").read_bytes()
    second = command(*case.arguments())
    assert first.returncode == second.returncode == 0
    assert (case.folder / "audit.txt").read_bytes() == text


def test_committed_netgen_outputs_are_netgens_own(case):
    """The committed JSON, log and comparison output are what netgen writes for the clean case."""
    committed = json.loads(case.json.read_text())
    comparison = case.comparison.read_text()
    verdict = lvs.read_log(case.log).verdict
    run_netgen(case)
    assert json.loads(case.json.read_text()) == committed
    assert case.comparison.read_text() == comparison
    assert lvs.read_log(case.log).verdict == verdict == "Circuits match uniquely."
    assert case.findings() == []


# ======================================================================
# Rule 1: subcircuit sides
# ======================================================================

def test_ports_in_another_order_pass(case):
    case.edit(case.layout, f".subckt {INV} A VGND VNB VPB VPWR Y", f".subckt {INV} Y VPWR VPB VNB VGND A")
    case.edit(case.alone / f"{TAP}.spice", f".subckt {TAP} VGND VPWR", f".subckt {TAP} VPWR VGND")
    assert case.findings() == []


def test_ports_with_other_names_fail(case):
    case.edit(case.layout, f".subckt {INV} A VGND VNB VPB VPWR Y", f".subckt {INV} A VGND VNB VPB VPWR Z")
    case.edit(case.alone / f"{TAP}.spice", f".subckt {TAP} VGND VPWR", f".subckt {TAP} VGND VDD")
    found = case.findings()
    assert rules(found) == [(1, INV), (1, TAP)]
    assert all("ports differ by name" in finding.detail for finding in found)


@pytest.mark.parametrize("side", ["schematic", "alone"])
@pytest.mark.parametrize("ports", ["VGND VNB VPB VPWR", "VGND VPB VPWR"], ids=["well ports", "one more"])
def test_tap_with_unequal_port_counts_fails(case, side, ports):
    # A tap with separate well ports against one that ties them inside
    path = case.schematics if side == "schematic" else case.alone / f"{TAP}.spice"
    case.edit(path, f".subckt {TAP} VGND VPWR", f".subckt {TAP} {ports}")
    found = case.findings()
    assert rules(found) == [(1, TAP)]
    more = len(ports.split())
    counts = (f"{more} ports in the schematic against 2" if side == "schematic" else
              f"2 ports in the schematic against {more}")
    assert counts in found[0].detail


def test_schematic_port_not_connected_in_source_passes(case):
    case.edit(case.source, ".Y(Y));", ".Y());")
    assert case.findings() == []


def test_source_pin_missing_from_schematic_fails(case):
    case.edit(case.source, "chelvo_sc__tap_1 TAP_0 (.VGND(VGND),", "chelvo_sc__tap_1 TAP_0 (.VGND(VGND), .VPB(VPWR),")
    found = case.findings()
    assert rules(found) == [(1, TAP)] and "VPB, which the schematic lacks" in found[0].detail


@pytest.mark.parametrize("edit, how", [(".VPWR(VPWR));", ");"), (".VPWR(VPWR));", ".VPWR());")],
                         ids=["left out", "unconnected"])
def test_tap_pin_missing_from_the_source_is_named(case, edit, how):
    text = case.source.read_text()
    start = text.index("chelvo_sc__tap_1 TAP_1")
    end = text.index(edit, start)
    case.source.write_text(text[:end] + how + text[end + len(edit):])
    found = case.findings()
    assert rules(found) == [(1, TAP)]
    kind = "no" if how == ");" else "an unconnected"
    assert found[0].detail == f"missing pin: 1 instance in the source with {kind} pin VPWR: TAP_1 (line 18)"


def test_pins_missing_from_seven_instances_name_the_first_five():
    instances = [lvs.netlists.Instance(TAP, f"TAP_{index}", ("VGND",), 10 + index, (("VGND", "VGND"),))
                 for index in range(7)]
    inputs = lvs.Inputs(layout={}, alone={}, source=lvs.Module(TOP, [], instances), schematics={},
                        placements=None, setup=[], netgen=[], log=None, comparison=None, files={})
    schematic = lvs.Subcircuit(TAP, ["VGND", "VPWR"], [], "tap.spice", 1)
    found = lvs.rules.missing_pins(inputs, TAP, schematic)
    assert [finding.detail for finding in found] == [
        "missing pin: 7 instances in the source with no pin VPWR: TAP_0 (line 10), TAP_1 (line 11), "
        "TAP_2 (line 12), TAP_3 (line 13), TAP_4 (line 14) and 2 more"]


def test_pins_missing_from_many_instances_are_one_finding(case):
    case.edit(case.source, "chelvo_sc__tap_1 TAP_0 (.VGND(VGND),\n    .VPWR(VPWR));",
              "chelvo_sc__tap_1 TAP_0 (.VGND(VGND));")
    case.edit(case.source, "chelvo_sc__tap_1 TAP_1 (.VGND(VGND),\n    .VPWR(VPWR));",
              "chelvo_sc__tap_1 TAP_1 (.VGND(VGND));")
    found = case.findings()
    assert rules(found) == [(1, TAP)]
    assert found[0].detail.startswith("missing pin: 2 instances in the source with no pin VPWR: TAP_0 (line 16), "
                                      "TAP_1 (line 17)")


@pytest.mark.parametrize("side", ["source", "layout"])
def test_fill_missing_on_one_side_fails(case, side):
    if side == "source":
        case.edit(case.schematics, f".subckt {FILL} VGND VNB VPB VPWR\n.ends\n", "")
    else:
        (case.alone / f"{FILL}.spice").unlink()
    found = case.findings()
    assert rules(found) == [(1, FILL)]
    assert f"missing on the {side} side" in found[0].detail


def test_cell_missing_on_both_sides_fails(case):
    case.edit(case.schematics, f".subckt {FILL} VGND VNB VPB VPWR\n.ends\n", "")
    (case.alone / f"{FILL}.spice").unlink()
    found = case.findings()
    assert rules(found) == [(1, FILL)] and "two placeholders" in found[0].detail


def test_alone_extraction_without_subcircuit_fails(case):
    # Magic writes no .subckt for a cell that has neither ports nor devices
    (case.alone / f"{TAP}.spice").write_text(f"* NGSPICE file created from {TAP}.ext\n\n.end\n")
    found = case.findings()
    assert rules(found) == [(1, TAP)] and "missing on the layout side" in found[0].detail


def test_inverter_missing_from_layout_netlist_fails(case):
    case.edit(case.layout, "X0 Y A VGND VNB", "XX")
    text = case.layout.read_text()
    start, end = text.index(f".subckt {INV}"), text.index(".ends") + len(".ends")
    case.layout.write_text(text[:start] + text[end:])
    found = case.findings()
    assert (1, INV) in rules(found)
    assert any("missing on the layout side: not in the layout netlist" in finding.detail for finding in found)


@pytest.mark.parametrize("side", ["layout", "source"])
def test_empty_on_one_side_fails(case, side):
    if side == "layout":
        case.edit(case.layout, "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.18525 pd=1.87 as=0.18525 ps=1.87 "
                               "w=0.65 l=0.15\n", "")
        case.edit(case.layout, f"X1 Y A VPWR VPB {HVT} ad=0.342 pd=2.97 as=0.342 ps=2.97 w=1.2 l=0.15\n", "")
        cell, empty = INV, "layout netlist"
    else:
        case.edit(case.alone / f"{TAP}.spice", f".subckt {TAP} VGND VPWR\n",
                  f".subckt {TAP} VGND VPWR\nX0 VGND VPWR VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=1\n")
        cell, empty = TAP, "schematic"
    found = [finding for finding in case.findings() if finding.rule == 1]
    assert rules(found) == [(1, cell)]
    assert f"empty on one side only: no element in the {empty}" in found[0].detail


@pytest.mark.parametrize("side", ["source", "layout"])
def test_top_port_on_one_side_fails(case, side):
    if side == "source":
        case.edit(case.source, "module chelvo_block (A,", "module chelvo_block (A, B,")
        case.edit(case.source, " input A;", " input A;\n input B;")
    else:
        case.edit(case.layout, ".subckt chelvo_block A VGND VPWR Y", ".subckt chelvo_block A B VGND VPWR Y")
    found = case.findings()
    assert rules(found) == [(1, TOP)]
    assert f"{side} only: B" in found[0].detail


def test_bus_ports_are_read_bit_by_bit(tmp_path):
    path = tmp_path / "bus.v"
    path.write_text("module top (a, y);\n input [1:0] a;\n output [0:2] y;\n\n"
                    " chelvo_sc__inv_1 first (.A(a[0]), .Y(y[2]));\n"
                    " chelvo_sc__inv_1 second (.A(a[1]), .Y());\nendmodule\n")
    module = lvs.read_verilog(path)
    assert module.ports == ["a[1]", "a[0]", "y[0]", "y[1]", "y[2]"]
    assert [(instance.master, instance.pins) for instance in module.instances] == [(INV, ("A", "Y"))] * 2


def channel_log(name):
    """A fixture's lines after its citation."""
    lines = (FIXTURES / name).read_text().splitlines()
    assert lines[0][2:].startswith("SKY130 LVS channel log, July to December 2020, entry of ")
    return lines[1:]


def test_channel_log_of_614_against_612_pins_fails(tmp_path):
    path = tmp_path / "netgen.log"
    path.write_text("\n".join(channel_log("lvs_channel_2020-11-27_netgen.txt")) + "\n")
    log = lvs.read_log(path)
    assert log.verdict == "Circuits match uniquely."
    found = lvs.check_contents(log)
    assert rules(found) == [(1, "user_proj_example"), (1, "user_project_wrapper")]
    details = {finding.cell: finding.detail for finding in found}
    assert "0 nets and 614 disconnected pins in the layout against 0 nets and 0 in the source" \
        in details["user_proj_example"]
    assert "614 nets and 32 disconnected pins in the layout against 612 nets and 32" \
        in details["user_project_wrapper"]


@pytest.mark.parametrize("nets", [(5, 6), (6, 5)], ids=["more in source", "more in layout"])
def test_log_contents_with_unequal_nets_fail(case, nets):
    text = case.log.read_text().split("\n")
    blocks = [index for index, line in enumerate(text) if line.startswith("Contents of circuit")]
    top = [index for index in blocks if TOP in text[index]]
    for index, count in zip(top, nets):
        net_line = next(number for number in range(index, len(text)) if text[number].startswith("Circuit contains"))
        text[net_line] = f"Circuit contains {count} nets."
    case.log.write_text("\n".join(text))
    assert rules(case.findings()) == [(1, TOP)]


def test_log_contents_of_one_side_only_fail(case):
    text = case.log.read_text()
    case.log.write_text(text.replace("Contents of circuit 2:  Circuit: 'chelvo_sc__inv_1'", "", 1))
    found = case.findings()
    assert rules(found) == [(1, INV)] and "for the layout only" in found[0].detail


# ======================================================================
# Rule 2: repeated names on a .subckt line
# ======================================================================

@pytest.mark.parametrize("where", ["layout", "alone", "schematic"])
def test_repeated_port_fails(case, where):
    path, old = {"layout": (case.layout, f".subckt {INV} A VGND VNB VPB VPWR Y"),
                 "alone": (case.alone / f"{TAP}.spice", f".subckt {TAP} VGND VPWR"),
                 "schematic": (case.schematics, f".subckt {FILL} VGND VNB VPB VPWR")}[where]
    case.edit(path, old, old + " VGND")
    found = [finding for finding in case.findings() if finding.rule == 2]
    assert len(found) == 1 and found[0].detail.startswith("VGND more than once") and path.name in found[0].detail


def test_channel_log_subcircuit_with_repeated_supplies_fails(tmp_path):
    # The excerpt holds the log author's elision ("...") in place of two
    # lines of data ports, which is no SPICE line and is left out here, and
    # ends at the .subckt line, so .ends is added to close it.
    lines = [line for line in channel_log("lvs_channel_2020-11-30_subckt.spice") if line != "..."]
    path = tmp_path / "DFFRAM.spice"
    path.write_text("\n".join(lines + [".ends"]) + "\n")
    subcircuits = lvs.read_spice(path)
    ports = subcircuits["DFFRAM"].ports
    assert (ports.count("VPWR"), ports.count("VGND")) == (4, 5)
    inputs = lvs.Inputs(layout=subcircuits, alone={}, source=lvs.Module("top", [], []), schematics={},
                        placements=None, setup=[], netgen=[], log=None, comparison=None, files={})
    found = lvs.check_repeats(inputs)
    assert rules(found) == [(2, "DFFRAM")] and found[0].detail.startswith("VGND VPWR more than once")


def test_port_repeated_in_the_verilog_module_fails(case):
    case.edit(case.source, "module chelvo_block (A,\n    Y,", "module chelvo_block (A,\n    Y,\n    A,")
    found = case.findings()
    assert rules(found) == [(2, TOP)]
    assert found[0].detail == f"A more than once in the port list of module {TOP} (source line 5)"


def test_source_nets_that_differ_only_in_case_fail(case):
    # netgen reads the Verilog without case once it has read a SPICE file,
    # so the new net N1 joins n1 and the open input of second is hidden
    case.edit(case.source, " wire n1;", " wire n1;\n wire N1;")
    case.edit(case.source, "chelvo_sc__inv_1 second (.A(n1),", "chelvo_sc__inv_1 second (.A(N1),")
    found = case.findings()
    assert rules(found) == [(2, TOP)]
    assert found[0].detail == "nets N1 and n1 of the source differ only in case, and netgen joins them (source line 15)"


@pytest.mark.parametrize("where", ["layout", "schematic"])
def test_subcircuit_nets_that_differ_only_in_case_fail(case, where):
    path, old, new = ((case.layout, "X1 Y A VPWR VPB", "X1 y A VPWR VPB") if where == "layout" else
                      (case.schematics, "XMP Y A VPWR VPB", "XMP y A VPWR VPB"))
    case.edit(path, old, new)
    found = [finding for finding in case.findings() if finding.rule == 2]
    assert rules(found) == [(2, INV)] and found[0].detail.startswith("nets Y and y differ only in case")


# ======================================================================
# Rule 3: M cards and model names
# ======================================================================

@pytest.mark.parametrize("where", ["layout", "schematic"])
def test_m_card_fails(case, where):
    if where == "layout":
        case.edit(case.layout, "X0 Y A VGND VNB", "M0 Y A VGND VNB")
    else:
        case.edit(case.schematics, "XMN Y A VGND VNB", "MN Y A VGND VNB")
    found = case.findings()
    assert rules(found) == [(3, INV)] and "M card" in found[0].detail


@pytest.mark.parametrize("where", ["layout", "schematic"])
@pytest.mark.parametrize("model", ["nfet_01v8", "sky130_nfet_01v8"])
def test_model_without_prefix_fails(case, where, model):
    path, old = ((case.layout, "VNB sky130_fd_pr__nfet_01v8 ad") if where == "layout"
                 else (case.schematics, "VNB sky130_fd_pr__nfet_01v8 w"))
    case.edit(path, old, old.replace("sky130_fd_pr__nfet_01v8", model))
    found = case.findings()
    assert (3, INV) in rules(found)
    assert any(f"model {model}, which lacks" in finding.detail for finding in found)


# ======================================================================
# Rule 4: ignored and flattened cells
# ======================================================================

def add_to_setup(case, text):
    """Add lines to the case's setup of 23 lines, so the first added one is line 24."""
    assert len(case.setup.read_text().splitlines()) == 23
    case.setup.write_text(case.setup.read_text() + text + "\n")


ACCEPTED = [
    "property parallel none",
    f"permute {{-circuit1 {NFET}}} 3 1",
    f'permute "-circuit2 {HVT}" 1 3',
    f"property {{-circuit1 {NFET}}} parallel {{l critical}} {{w add}}",
    f"property {{-circuit2 {HVT}}} parallel {{w add}} {{l critical}}",
    f"property {{-circuit1 {NFET}}} tolerance {{w 1e-4}} {{l 1e-4}}",
    f"property {{-circuit2 {NFET}}} tolerance {{l 0}}",
    f"property {{-circuit2 {HVT}}} delete ps ad",
    f"property {{-circuit1  {HVT} }} parallel enable",
]


@pytest.mark.parametrize("line", ACCEPTED)
def test_setup_command_of_the_list_passes(case, line):
    add_to_setup(case, line)
    assert case.findings() == []


def test_setup_comments_and_continuation_lines_pass(case):
    add_to_setup(case, f"# Fingers\nproperty {{-circuit1 {NFET}}} \\\n    parallel enable ;# merged\n"
                       f"permute {{-circuit2 {NFET}}} 1 3; permute {{-circuit1 {NFET}}} 1 3\n\n")
    assert case.findings() == []


def test_setup_with_crlf_line_ends_passes(case):
    case.setup.write_bytes(case.setup.read_bytes().replace(b"\n", b"\r\n"))
    assert case.findings() == []


REFUSED = [
    # Other commands
    (f'ignore class "-circuit2 {TAP}"', TAP, "'ignore class' in the setup"),
    (f"ignore class {{-circuit1 {HVT}}}", TOP, "'ignore class' in the setup"),
    (f"flatten class {INV}", INV, "'flatten class' in the setup"),
    (f"equate classes {{-circuit1 {INV}}} {{-circuit2 {INV}}}", INV, "'equate classes' in the setup"),
    (f"equate classes {{-circuit1 {INV}}} {{-circuit2 {TAP}}}", INV, "'equate classes' in the setup"),
    (f"eval ignore class {INV}", INV, "'eval' in the setup"),
    (f'lmap x {{1}} {{ignore class "-circuit2 {INV}"}}', INV, "'lmap' in the setup"),
    ('foreach cell $cells2 {\n    ignore class "-circuit2 $cell"\n}', TOP,
     "'foreach' with a command or variable substitution"),
    (f'if {{1}} {{\n    permute default\n}} else {{\n    flatten class "-circuit1 {TAP}"\n}}', TAP,
     "'if' in the setup"),
    ("source other_setup.tcl", TOP, "'source' in the setup"),
    ("readnet spice other.spice", TOP, "'readnet' in the setup"),
    ("set tolerance 1e-4", TOP, "'set' in the setup"),
    ("permute default", TOP, "'permute' in the setup"),
    ("property default", TOP, "'property' in the setup"),
    ("property parallel enable", TOP, "'property' in the setup"),
    ("property parallel all", TOP, "'property' in the setup"),
    # Other classes and pins
    (f"permute {{-circuit1 {INV}}} A Y", INV, "'permute' in the setup"),
    (f"permute {{-circuit2 {NFET}}} 1 2", TOP, f"'permute' of -circuit2 {NFET} pins 1 2"),
    (f"permute {{-circuit2 {NFET}}} 1 3 4", TOP, "pins 1 3 4, where only its drain and source"),
    (f"property {{-circuit1 {SVT}}} parallel enable", TOP, "'property' in the setup"),
    (f"property {{-circuit3 {NFET}}} parallel enable", TOP, "'property' in the setup"),
    (f"property {NFET} parallel enable", TOP, "'property' in the setup"),
    # Other properties
    (f"property {{-circuit1 {NFET}}} parallel {{w add}}", TOP, "'property parallel w add' of"),
    (f"property {{-circuit1 {NFET}}} parallel {{l add}} {{w add}}", TOP, "'property parallel l add w add' of"),
    (f"property {{-circuit1 {NFET}}} parallel disable", TOP, "'property parallel disable' of"),
    (f"property {{-circuit1 {NFET}}} series enable", TOP, "'property series enable' of"),
    (f"property {{-circuit1 {NFET}}} delete w", TOP, "'property delete w' of"),
    (f"property {{-circuit1 {NFET}}} delete ad ad", TOP, "'property delete ad ad' of"),
    (f"property {{-circuit1 {NFET}}} delete", TOP, "'property delete' of"),
    (f"property {{-circuit1 {NFET}}} tolerance {{w 1.1e-4}}", TOP, "'property tolerance w 1.1e-4' of"),
    (f"property {{-circuit1 {NFET}}} tolerance {{l 1.1e-4}}", TOP, "'property tolerance l 1.1e-4' of"),
    (f"property {{-circuit1 {NFET}}} tolerance {{w -1e-4}}", TOP, "'property tolerance w -1e-4' of"),
    (f"property {{-circuit1 {NFET}}} tolerance {{w 1e-4}} {{w 1e-4}}", TOP, "tolerance w 1e-4 w 1e-4"),
    (f"property {{-circuit1 {NFET}}} tolerance {{m 1e-4}}", TOP, "'property tolerance m 1e-4' of"),
    (f"property {{-circuit1 {NFET}}} tolerance {{w small}}", TOP, "'property tolerance w small' of"),
    (f"property {{-circuit1 {NFET}}} tolerance", TOP, "'property tolerance' of"),
    # Substitutions
    (f"property {{-circuit1 {NFET}}} parallel $mode", TOP, "'property' with a command or variable substitution"),
    (f"property [list -circuit1 {NFET}] parallel enable", TOP, "'property' with a command or variable"),
    ('property "-circuit1 $fet" parallel enable', TOP, "'property' with a command or variable"),
    (f"property {{*}}{{-circuit1 {NFET}}} parallel enable", TOP, "'property' with a command or variable"),
    (f"property -circuit1\\ {NFET} parallel enable", TOP, "'property' with a command or variable"),
    (f"[string cat ign ore] class {INV}", INV, "'[string cat ign ore]' with a command or variable"),
]


@pytest.mark.parametrize("line, cell, words", REFUSED, ids=[line[:60] for line, _, _ in REFUSED])
def test_setup_command_off_the_list_fails(case, line, cell, words):
    add_to_setup(case, line)
    found = case.findings()
    assert rules(found) == [(4, cell)], found
    assert words in found[0].detail and found[0].detail.endswith("setup.tcl line 24)")


def test_setup_refusal_names_the_line_of_each_command(case):
    add_to_setup(case, f"property parallel none\n\n# a comment\nproperty {{-circuit1 {NFET}}} \\\n"
                       f"    parallel disable; eval ignore class {INV}\nproperty series none")
    found = case.findings()
    assert sorted(finding.detail.rsplit(" line ", 1)[-1] for finding in found) == ["27)", "28)", "29)"]


@pytest.mark.parametrize("text, message", [
    (f"# a comment \\\nignore class {INV}", "line 24: comment continued onto the next line by a backslash"),
    (f"property {{-circuit1 {NFET}}}x parallel enable", "line 24: extra characters after the close brace"),
    (f'property "-circuit1 {NFET}"x parallel enable', "line 24: extra characters after the close quote"),
    (f"property {{-circuit1 {NFET} parallel enable", "line 24: unbalanced '{'"),
], ids=["continued comment", "after brace", "after quote", "open brace"])
def test_setup_that_tcl_reads_otherwise_is_garbled(case, text, message):
    add_to_setup(case, text)
    with pytest.raises(lvs.LvsError, match=re.escape(message)):
        case.inputs()


@pytest.mark.parametrize("logged, words", [
    ("other_setup.tcl", "netgen read the setup other_setup.tcl, which is not the audited"),
    (None, "netgen's log names 0 setup files"),
    ("setup.tcl\nReading setup file setup.tcl", "netgen's log names 2 setup files"),
], ids=["another file", "none", "twice"])
def test_setup_that_netgen_read_must_be_the_audited_one(case, logged, words):
    if logged == "other_setup.tcl":
        shutil.copy(case.setup, case.folder / logged)
    replacement = f"Reading setup file {logged}\n" if logged else ""
    case.edit(case.log, "Reading setup file setup.tcl\n", replacement)
    found = case.findings()
    assert rules(found) == [(4, TOP)] and words in found[0].detail


@pytest.mark.parametrize("line, cell", [(f"Model {INV} pin A == Y", INV), (f"Model {NFET} pin 1 == 2", TOP),
                                        (f"Model {SVT} pin 1 == 3", TOP), (f"Model {HVT} pin 3 == 1", None)],
                         ids=["cell inputs", "gate and drain", "other class", "source and drain"])
def test_permute_that_netgen_logged_is_judged(case, line, cell):
    # A permute in the netgen script, outside the setup, leaves only this line
    case.edit(case.log, "Reading setup file setup.tcl\n", f"{line}\nReading setup file setup.tcl\n")
    found = case.findings()
    assert rules(found) == ([(4, cell)] if cell else [])
    if cell:
        assert "which is not on the audit's list (netgen log line" in found[0].detail


@pytest.mark.parametrize("line, found", [
    (f"Flattening instances of {INV} in file layout.spice", [(4, INV)]),
    (f"Class '{TAP}' instanced in input but is being ignored.", [(4, TAP)]),
    (f"Class '{FILL}' has no pins and so will be ignored.", [(4, FILL)]),
    (f"Will not flatten instances of {INV} in file layout.spice", []),
])
def test_log_line_of_a_dropped_cell(case, line, found):
    case.log.write_text(case.log.read_text().replace("Comparison output logged", line + "\nComparison output logged"))
    assert rules(case.findings()) == found


def test_netgen_flattening_an_inverter_fails(case):
    case.setup.write_text(case.setup.read_text() + f'flatten class "-circuit1 {INV}"\n')
    run_netgen(case)
    found = case.findings()
    assert (4, INV) in rules(found)
    assert any(f"Flattening instances of {INV}" in finding.detail for finding in found)


@pytest.mark.parametrize("where", ["log", "comparison"])
@pytest.mark.parametrize("line", [f"Circuit 2 cell {INV} is a black box; will not flatten Circuit 1",
                                  f"Warning: Equate pins:  cell {INV} is a placeholder, treated as a black box.",
                                  f"Flattening instances of {INV} in cell {TOP} (0) makes a better match"],
                         ids=["black box", "placeholder", "better match"])
def test_line_of_a_library_cell_in_either_log_fails(case, where, line):
    path = case.log if where == "log" else case.comparison
    case.edit(path, "Final result:", line + "\nFinal result:")
    found = case.findings()
    assert rules(found) == [(4, INV)] and found[0].detail.endswith(line)


def test_noflatten_lines_of_the_console_pass(case):
    lines = (f"Will not flatten these subcells: {INV}\nWill not flatten instances of {INV} in file layout.spice\n"
             f"Will not flatten instances of {INV} in file schematics.spice\n")
    case.edit(case.log, "Comparison output logged", lines + "Comparison output logged")
    assert case.findings() == []


def test_netgen_black_box_of_a_missing_schematic_fails(case):
    schematics = case.folder / "no_inv.spice"
    text = case.schematics.read_text()
    start = text.index(f".subckt {INV}")
    schematics.write_text(text[:start] + text[text.index(".ends", start) + len(".ends\n"):])
    run_netgen(case, [schematics])
    case.schematics = schematics
    found = [finding for finding in case.findings() if finding.rule == 4]
    # With no schematic of inv_1 the source holds no FET class, so netgen
    # also skips the setup lines of circuit 2
    skipped = [finding for finding in found if finding.detail.startswith("netgen skipped setup line")]
    assert sorted(int(finding.detail.split()[4].rstrip(":")) for finding in skipped) == [7, 9, 11, 13, 15, 17, 19, 21]
    assert all(finding.cell == TOP for finding in skipped)
    found = [finding for finding in found if finding not in skipped]
    assert rules(found) == [(4, INV)]
    assert f"netgen comparison output line 2: Circuit 2 cell {INV} is a black box" in found[0].detail


# ----------------------------------------------------------------------
# Flattens of cells that the library declares empty
# ----------------------------------------------------------------------

TAP_FLATTEN = f"Flattening unmatched subcell {TAP} in circuit {TOP} (1)(2 instances)"


@pytest.mark.parametrize("line, reason", [
    (f"Flattening unmatched subcell {TAP} in circuit {TOP} (1)(3 instances)", "flattens 3 where the Verilog places 2"),
    (f"Flattening unmatched subcell {TAP} in circuit {TOP} (1)(1 instance)", "flattens 1 where the Verilog places 2"),
    (f"Flattening unmatched subcell {TAP} in circuit {TOP} (2)(2 instances)", "side (2) is not the source (1)"),
    (f"Flattening unmatched subcell {TAP} in circuit {TOP} (0)(2 instances)", "side (0) is not the source (1)"),
    (f"Flattening unmatched subcell {TAP} in circuit chelvo_row (1)(2 instances)",
     f"circuit chelvo_row is not the top {TOP}"),
], ids=["one more", "one less", "side 2", "layout side", "other circuit"])
def test_tap_flatten_that_cannot_stand_fails(case, line, reason):
    case.edit(case.comparison, TAP_FLATTEN, line)
    found = case.findings()
    assert rules(found) == [(4, TAP)]
    assert found[0].detail == f"netgen comparison output line 54: {line} ({reason})"


def test_tap_flatten_without_a_replaced_placeholder_fails(case):
    case.edit(case.log, f"Creating placeholder cell definition for module {TAP}.\n", "")
    case.edit(case.log, f"Verilog placeholder {TAP} replaced by SPICE definition\n", "")
    found = case.findings()
    assert rules(found) == [(4, TAP)]
    assert found[0].detail.endswith("(no schematic replaced its Verilog placeholder (log))")


def tap_in_layout(case, body=""):
    """The layout netlist with a tap subcircuit, its two instances placed in the top."""
    case.edit(case.layout, ".subckt chelvo_block", f".subckt {TAP} VGND VPWR\n{body}.ends\n\n.subckt chelvo_block")
    case.edit(case.layout, "Xchelvo_sc__inv_1_1", f"Xtap_0 VGND VPWR {TAP}\nXtap_1 VGND VPWR {TAP}\n"
                                                  "Xchelvo_sc__inv_1_1")


TAP_DEVICE = "VGND VPWR VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=1"


def test_tap_flatten_while_the_layout_netlist_holds_the_tap_fails(case):
    tap_in_layout(case)
    found = case.findings()
    assert rules(found) == [(4, TAP)]
    assert found[0].detail.endswith("(the layout netlist holds it)")


def test_tap_flatten_in_the_console_log_is_judged_alike(case):
    # The comparison output must hold the one flatten line of the tap (rule 8)
    case.edit(case.comparison, TAP_FLATTEN + "\n", "")
    case.edit(case.log, "Final result:", TAP_FLATTEN + "\nFinal result:")
    assert rules(case.findings()) == [(8, TAP)]
    case.edit(case.log, "(1)(2 instances)", "(1)(3 instances)")
    assert rules(case.findings()) == [(4, TAP), (8, TAP)]


def test_flatten_line_repeated_for_each_instance_is_one_finding(case):
    # netgen printing the tap's flatten line once an instance: rule 4 names
    # the line once with its count, and rule 8 counts the two lines
    one = f"Flattening unmatched subcell {TAP} in circuit {TOP} (1)(1 instance)"
    case.edit(case.comparison, TAP_FLATTEN + "\n", f"{one}\n{one}\n")
    found = case.findings()
    assert rules(found) == [(4, TAP), (8, TAP)]
    assert found[0].detail == (f"netgen comparison output lines 54, 55 (2 times): {one} "
                               f"(flattens 1 where the Verilog places 2)")
    assert found[1].detail == ("2 flatten lines in netgen's comparison output (lines 54, 55), "
                               "where one must drop its 2 instances")


def add_decap(case):
    """A decap_4 without devices in its schematic, alone extraction and layout netlist."""
    case.edit(case.source, "endmodule", f" {DECAP} DECAP_0 (.VGND(VGND),\n    .VNB(VGND),\n    .VPB(VPWR),\n"
                                        f"    .VPWR(VPWR));\nendmodule")
    case.schematics.write_text(case.schematics.read_text() + f"\n.subckt {DECAP} VGND VNB VPB VPWR\n.ends\n")
    (case.alone / f"{DECAP}.spice").write_text(f".subckt {DECAP} VGND VNB VPB VPWR\n.ends\n")
    write_gds(case.gds, PLACED | {DECAP: 1})


def test_netgen_flattens_an_emptied_decap_and_the_audit_fails(case):
    # netgen drops the decap like a tap and reports a match
    add_decap(case)
    run_netgen(case)
    assert lvs.read_log(case.comparison).verdict == "Circuits match uniquely."
    found = case.findings()
    assert rules(found) == [(1, DECAP), (4, DECAP)]
    details = {finding.rule: finding.detail for finding in found}
    assert details[1] == ("no element in the schematic and the alone extraction, but the library does not "
                          "declare it empty")
    assert details[4].endswith(f"Flattening unmatched subcell {DECAP} in circuit {TOP} (1)(1 instance) "
                               "(the library does not declare it empty)")


def test_netgen_tap_with_a_device_in_the_layout_only_fails(case):
    tap_in_layout(case, f"X0 {TAP_DEVICE}\n")
    run_netgen(case)
    found = case.findings()
    assert (1, TAP) in rules(found)
    assert any(finding.detail == "empty on one side only: no element in the schematic, 1 in the layout netlist"
               for finding in found)


def test_tap_with_devices_on_both_sides_fails(case):
    tap_in_layout(case, f"X0 {TAP_DEVICE}\n")
    case.edit(case.schematics, f".subckt {TAP} VGND VPWR\n", f".subckt {TAP} VGND VPWR\nXM0 {TAP_DEVICE}\n")
    case.edit(case.comparison, TAP_FLATTEN + "\n", "")
    found = case.findings()
    # netgen's report is the clean case's, which compared no tap, so rule 8 finds that too
    assert rules(found) == [(1, TAP), (8, TOP), (8, TAP)]
    assert found[0].detail == ("declared empty in the library, but 1 elements in the schematic and 1 in the "
                               "layout netlist")


# ======================================================================
# Rule 5: device models per cell
# ======================================================================

@pytest.mark.parametrize("side", ["layout", "source"])
def test_pfet_variant_differs(case, side):
    path = case.layout if side == "layout" else case.schematics
    case.edit(path, HVT, SVT)
    found = case.findings()
    assert rules(found) == [(5, INV), (8, INV)]
    layout, source = ("1.2", "none") if side == "layout" else ("none", "1.2")
    assert f"{SVT} l=0.15: w {layout} in the layout, {source} in the source" in found[0].detail
    assert found[1].detail.endswith(f"where the audit merges the {side} netlist into {NFET} 1, {SVT} 1")


@pytest.mark.parametrize("side", ["layout", "source"])
def test_extra_pfet_on_one_side_fails(case, side):
    if side == "layout":
        case.edit(case.layout, "X1 Y A VPWR VPB", f"X2 Y A VPWR VPB {HVT} w=1.2 l=0.15\nX1 Y A VPWR VPB")
    else:
        case.edit(case.schematics, "XMP Y A VPWR VPB", f"XMQ Y A VPWR VPB {HVT} w=1.2 l=0.15\nXMP Y A VPWR VPB")
    found = case.findings()
    assert rules(found) == [(5, INV)]
    widths = ("w 2.4 in the layout, 1.2 in the source" if side == "layout" else
              "w 1.2 in the layout, 2.4 in the source")
    assert found[0].detail == f"{HVT} l=0.15: {widths}"


def test_device_in_the_layout_top_fails(case):
    device = "X9 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=1"
    case.edit(case.layout, "Xchelvo_sc__inv_1_1", f"{device}\nXchelvo_sc__inv_1_1")
    assert rules(case.findings()) == [(5, TOP)]


def test_netgen_pfet_variant_fails_two_rules(case):
    case.edit(case.layout, HVT, SVT)
    run_netgen(case)
    found = case.findings()
    assert {(5, INV), (7, INV), (7, TOP)} <= set(rules(found))
    assert any("final result is 'Netlists do not match.'" in finding.detail for finding in found)


FINGERS = (f"X1 Y A VPWR VPB {HVT} w=0.6 l=0.15\n"
           f"X2 VPWR A Y VPB {HVT} w=0.6 l=0.15")


@pytest.mark.parametrize("side, old, new", [
    ("layout", f"X1 Y A VPWR VPB {HVT} ad=0.342 pd=2.97 as=0.342 ps=2.97 w=1.2 l=0.15", FINGERS),
    ("source", f"XMP Y A VPWR VPB {HVT} w=1.2 l=0.15",
     f"XMP1 Y A VPWR VPB {HVT} w=0.6 l=0.15\nXMP2 VPWR A Y VPB {HVT} w=0.6 l=0.15"),
    ("source", f"XMP Y A VPWR VPB {HVT} w=1.2 l=0.15", f"XMP Y A VPWR VPB {HVT} w=0.6 l=0.15 m=2"),
    ("source", f"XMP Y A VPWR VPB {HVT} w=1.2 l=0.15",
     f"XMP1 Y A VPWR VPB {HVT} w=0.4 l=0.15\n+ m=2\nXMP2 VPWR A Y VPB {HVT} w=0.4 l=0.15"),
    ("source", f"XMP Y A VPWR VPB {HVT} w=1.2 l=0.15", f"XMP VPWR A Y VPB {HVT} l=0.15 w=1.2"),
], ids=["fingers in the layout", "parallel cards", "m=2", "m=2 and a card", "drain and source swapped"])
def test_netgen_and_audit_merge_a_correct_split(case, side, old, new):
    case.edit(case.layout if side == "layout" else case.schematics, old, new)
    run_netgen(case)
    assert case.findings() == []
    report = case.inputs()
    layout, source = lvs.rules.device_sizes(report)[INV]
    assert layout.counts == source.counts == {NFET: 1, HVT: 1}
    assert layout.widths[HVT, 150000] == source.widths[HVT, 150000] == 1200000


def test_netgen_and_audit_read_parameters_in_upper_case(case):
    case.edit(case.schematics, f"XMP Y A VPWR VPB {HVT} w=1.2 l=0.15", f"XMP Y A VPWR VPB {HVT} W=1.2 L=0.15")
    run_netgen(case)
    assert case.findings() == []


def test_width_moved_between_two_devices_fails(case):
    # Equal totals, so only the widths device by device show it, whatever
    # netgen's property check was told
    add_two_a21oi(case)
    schematic = case.schematics.read_text()
    schematic = schematic.replace("XMA1 Y A1 n VNB sky130_fd_pr__nfet_01v8 w=0.65",
                                  "XMA1 Y A1 n VNB sky130_fd_pr__nfet_01v8 w=0.75")
    schematic = schematic.replace("XMA2 n A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65",
                                  "XMA2 n A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.55")
    case.schematics.write_text(schematic)
    run_netgen(case)
    found = [finding for finding in case.findings() if finding.rule == 5]
    assert [(finding.cell, finding.detail) for finding in found] == [
        (A21OI, f"{NFET} l=0.15: w 0.65 + 0.65 + 0.65 in the layout, 0.55 + 0.65 + 0.75 in the source")]


@pytest.mark.parametrize("second, widths", [("w=0.605", "w 1.205 in the layout, 1.2"),
                                            ("w=0.595", "w 1.195 in the layout, 1.2"),
                                            ("w=0.601", "w 1.201 in the layout, 1.2")],
                         ids=["one grid step wider", "one grid step narrower", "1 nm wider"])
def test_fingers_just_off_the_width_fail(case, second, widths):
    case.edit(case.layout, f"X1 Y A VPWR VPB {HVT} ad=0.342 pd=2.97 as=0.342 ps=2.97 w=1.2 l=0.15",
              FINGERS.replace("w=0.6 l=0.15", f"{second} l=0.15", 1).replace(f"{second} l=0.15\nX2", "X", 0))
    found = [finding for finding in case.findings() if finding.rule == 5]
    assert rules(found) == [(5, INV)]
    assert found[0].detail == f"{HVT} l=0.15: {widths} in the source"


def test_fingers_of_another_length_do_not_add_up(case):
    case.edit(case.layout, f"X1 Y A VPWR VPB {HVT} ad=0.342 pd=2.97 as=0.342 ps=2.97 w=1.2 l=0.15",
              FINGERS.replace("w=0.6 l=0.15\nX2", "w=0.6 l=0.18\nX2"))
    found = [finding for finding in case.findings() if finding.rule == 5]
    assert found[0].detail == (f"{HVT} l=0.15: w 0.6 in the layout, 1.2 in the source; "
                               f"{HVT} l=0.18: w 0.6 in the layout, none in the source")


@pytest.mark.parametrize("parameters, problem", [
    ("w=abc l=0.15", "no w, l and m that the audit can read"),
    ("l=0.15", "no w, l and m that the audit can read"),
    ("w=1.2", "no w, l and m that the audit can read"),
    ("w=0 l=0.15", "no w, l and m that the audit can read"),
    ("w=1.2u l=0.15", "no w, l and m that the audit can read"),
    ("w=1e400 l=0.15", "no w, l and m that the audit can read"),
    ("w=nan l=0.15", "no w, l and m that the audit can read"),
    ("w=0.6 l=0.15 m=0", "no w, l and m that the audit can read"),
    ("w=0.6 l=0.15 m=1.5", "no w, l and m that the audit can read"),
    ("w=1.2 l=0.15 nf=2", "parameters nf that the audit does not read"),
])
def test_device_size_that_cannot_be_read_fails(case, parameters, problem):
    case.edit(case.schematics, f"XMP Y A VPWR VPB {HVT} w=1.2 l=0.15", f"XMP Y A VPWR VPB {HVT} {parameters}")
    found = [finding for finding in case.findings() if finding.rule == 5]
    assert (5, INV) in rules(found)
    assert any(finding.detail.endswith(f"line 7: {problem}") for finding in found), found


@pytest.mark.parametrize("nets, count", [("Y A VPWR VPB", 1), ("VPWR A Y VPB", 1), ("Y Y VPWR VPB", 2),
                                         ("Y A n2 VPB", 2), ("Y A VPWR VGND", 2)],
                         ids=["parallel", "swapped", "other gate", "other drain", "other bulk"])
def test_merging_needs_the_same_gate_bulk_and_pair(nets, count):
    cell = lvs.Subcircuit(INV, [], [lvs.netlists.Element("X", "X1", ("Y", "A", "VPWR", "VPB"), HVT, 1,
                                                          (("w", "0.6"), ("l", "0.15"))),
                                    lvs.netlists.Element("X", "X2", tuple(nets.split()), HVT, 2,
                                                          (("w", "0.6"), ("l", "0.15")))], "cell.spice", 1)
    merged = lvs.rules.merge(cell, set())
    assert merged.counts == {HVT: count} and merged.widths == {(HVT, 150000): 1200000}


def test_merging_needs_the_same_length():
    cell = lvs.Subcircuit(INV, [], [lvs.netlists.Element("X", "X1", ("Y", "A", "VPWR", "VPB"), HVT, 1,
                                                          (("w", "0.6"), ("l", "0.15"))),
                                    lvs.netlists.Element("X", "X2", ("Y", "A", "VPWR", "VPB"), HVT, 2,
                                                          (("w", "0.6"), ("l", "0.18")))], "cell.spice", 1)
    merged = lvs.rules.merge(cell, set())
    assert merged.counts == {HVT: 2}
    assert merged.widths == {(HVT, 150000): 600000, (HVT, 180000): 600000}


# ======================================================================
# Rule 6: instances per master
# ======================================================================

@pytest.mark.parametrize("side", ["layout", "source"])
def test_extra_inverter_on_one_side_fails(case, side):
    if side == "layout":
        case.edit(case.layout, "Xchelvo_sc__inv_1_1", "Xchelvo_sc__inv_1_2 Y VGND VGND VPWR VPWR n2 "
                                                      "chelvo_sc__inv_1\nXchelvo_sc__inv_1_1")
    else:
        case.edit(case.source, "endmodule", " chelvo_sc__inv_1 third (.A(Y), .VGND(VGND), .VNB(VGND), "
                                            ".VPB(VPWR), .VPWR(VPWR), .Y());\nendmodule")
    found = case.findings()
    # netgen's report is the clean case's, so with a third inverter in the
    # source its top holds fewer than the source places (rule 8)
    assert rules(found) == ([(6, INV)] if side == "layout" else [(6, INV), (8, TOP)])
    counts = "2 in the source, 3 in the layout" if side == "layout" else "3 in the source, 2 in the layout"
    assert found[0].detail == f"{counts} (netlist)"


@pytest.mark.parametrize("taps, counts", [(1, "2 in the source, 1"), (3, "2 in the source, 3")],
                         ids=["tap removed", "tap added"])
def test_tap_count_from_gds_differs(case, taps, counts):
    # The layout netlist is the same for any number of taps; only the GDS shows them
    write_gds(case.gds, {INV: 2, TAP: taps, FILL: 1})
    found = case.findings()
    assert rules(found) == [(6, TAP)]
    assert found[0].detail == f"{counts} in the layout (GDS hierarchy)"


def test_tap_dropped_from_source_fails(case):
    case.edit(case.source, " chelvo_sc__tap_1 TAP_1 (.VGND(VGND),\n    .VPWR(VPWR));\n", "")
    case.edit(case.comparison, "(1)(2 instances)", "(1)(1 instance)")
    found = case.findings()
    assert rules(found) == [(6, TAP)] and found[0].detail == "1 in the source, 2 in the layout (GDS hierarchy)"


def test_gds_array_counts_each_placement(case):
    write_gds(case.gds, array={TAP})
    assert case.findings() == []


def test_nested_placements_are_multiplied(tmp_path):
    layout = db.Layout()
    top, row, tap = layout.create_cell(TOP), layout.create_cell("row"), layout.create_cell(TAP)
    tap.shapes(layout.layer(235, 4)).insert(db.Box(0, 0, 460, 2720))
    for index in range(3):
        row.insert(db.CellInstArray(tap.cell_index(), db.Trans(db.Point(index * 460, 0))))
    top.insert(db.CellInstArray(row.cell_index(), db.Trans(), db.Vector(0, 2720), db.Vector(2000, 0), 2, 1))
    path = tmp_path / "nested.gds"
    layout.write(str(path))
    assert gds.placements(path, TOP) == {"row": 2, TAP: 6}


def test_fill_only_in_gds_fails(case):
    write_gds(case.gds, {INV: 2, TAP: 2, FILL: 1, "chelvo_sc__fill_2": 1})
    found = case.findings()
    assert rules(found) == [(6, "chelvo_sc__fill_2")]


# ======================================================================
# Rule 7: netgen's own report
# ======================================================================

@pytest.mark.parametrize("nets", [[5, 6], [6, 5]], ids=["more in source", "more in layout"])
def test_json_nets_differ(case, nets):
    case.edit_json(lambda cells: cells[TOP].update(nets=nets))
    found = case.findings()
    assert rules(found) == [(7, TOP)] and f"{nets[0]} nets in the layout against {nets[1]}" in found[0].detail


@pytest.mark.parametrize("counts", [(2, 1), (1, 2)], ids=["more in layout", "more in source"])
def test_json_devices_differ(case, counts):
    case.edit_json(lambda cells: cells[TOP].update(devices=[[[INV, counts[0]]], [[INV, counts[1]]]]))
    found = case.findings()
    assert rules(found) == [(7, TOP), (8, TOP)] and f"{INV} {counts[0]} against {counts[1]}" in found[0].detail
    side = "source" if counts[0] == 2 else "layout"
    assert found[1].detail.startswith(f"netgen compared 1 instances in the {side} top")


@pytest.mark.parametrize("key, value", [
    ("badnets", [[[["n1", [[INV, "A", 1]]]], [["n1", [[INV, "Y", 1]]]]]]),
    ("badelements", [[[["first", [["A", 1]]]], [["(no matching instance)", [["", 0]]]]]]),
    ("properties", [[[f"{HVT}:1", [["w", "1.0"]]], [f"{HVT}:MP", [["w", "1.2"]]]]]),
    ("pins", [["VGND", "VPWR", "A", "Z"], ["VGND", "VPWR", "A", "(no matching pin)"]]),
    ("pins", [["VGND", "VPWR", "A", "Y"], ["VGND", "VPWR", "A"]]),
])
def test_json_mismatch_fails(case, key, value):
    case.edit_json(lambda cells: cells[TOP].update({key: value}))
    found = case.findings()
    assert rules(found) == [(7, TOP)] and f"JSON {key}" in found[0].detail


@pytest.mark.parametrize("verdict", ["Netlists do not match.", "Top level cell failed pin matching.",
                                     "Circuits match uniquely with port errors."])
def test_log_verdict_other_than_a_match_fails(case, verdict):
    case.edit(case.log, "Final result: \nCircuits match uniquely.", f"Final result: \n{verdict}")
    found = case.findings()
    assert rules(found) == [(7, TOP)] and verdict in found[0].detail


def test_comparison_verdict_other_than_a_match_fails(case):
    case.edit(case.comparison, "Final result: Circuits match uniquely.", "Final result: Netlists do not match.")
    found = case.findings()
    assert rules(found) == [(7, TOP)]
    assert found[0].detail == "netgen's final result is 'Netlists do not match.' (comparison output)"


def test_log_verdict_with_symmetries_passes(case):
    case.edit(case.log, "Final result: \nCircuits match uniquely.", "Final result: \nCircuits match with 2 symmetries.")
    assert case.findings() == []


def test_setup_error_in_log_fails(case):
    case.edit(case.log, "Comparison output logged", "Error setup.tcl:10 (ignoring), \nComparison output logged")
    found = case.findings()
    assert rules(found) == [(4, TOP)] and found[0].detail.startswith("netgen skipped setup line 10")


def test_other_error_in_log_fails(case):
    case.edit(case.log, "Comparison output logged", "Error: no such cell\nComparison output logged")
    assert rules(case.findings()) == [(7, TOP)]


def test_setup_errors_without_a_line_fail(case):
    case.edit(case.log, "Comparison output logged",
              "Warning:  There were errors reading the setup file\nComparison output logged")
    found = case.findings()
    assert rules(found) == [(4, TOP)] and "names no line" in found[0].detail


def test_netgen_property_error_fails(case):
    case.edit(case.layout, "w=1.2", "w=1.0")
    run_netgen(case)
    found = case.findings()
    assert rules(found) == [(5, INV), (7, INV)] and "property errors" in found[1].detail
    assert found[0].detail == f"{HVT} l=0.15: w 1 in the layout, 1.2 in the source"


def test_netgen_without_tap_schematic_fails(case):
    # netgen makes a Verilog placeholder for tap_1 and compares it with
    # nothing on the layout side
    schematics = case.folder / "no_tap.spice"
    schematics.write_text(case.schematics.read_text().replace(f".subckt {TAP} VGND VPWR\n.ends\n", ""))
    run_netgen(case, [schematics])
    case.schematics = schematics
    found = case.findings()
    assert {(1, TAP), (7, TOP)} <= set(rules(found))
    assert any("netgen made a placeholder" in finding.detail for finding in found)


def test_netgen_drops_empty_taps_silently(case):
    # The reason for rule 6: netgen's verdict on a layout short of a tap is a match
    write_gds(case.gds, {INV: 2, TAP: 1, FILL: 1})
    run_netgen(case)
    assert lvs.read_log(case.log).verdict == "Circuits match uniquely."
    assert rules(case.findings()) == [(6, TAP)]


# ======================================================================
# Rule 8: what netgen compared
# ======================================================================

@pytest.mark.parametrize("counts", [(1, 2), (2, 1), (3, 2), (2, 3), (1, 1), (3, 3)],
                         ids=["layout fewer", "source fewer", "layout more", "source more", "both fewer",
                              "both more"])
def test_top_count_other_than_the_source_places_fails(case, counts):
    case.edit_json(lambda cells: cells[TOP].update(devices=[[[INV, counts[0]]], [[INV, counts[1]]]]))
    found = [finding for finding in case.findings() if finding.rule == 8]
    sides = [side for side, count in zip(("layout", "source"), counts) if count != 2]
    assert {finding.cell for finding in found} == {TOP} and len(found) == len(sides)
    for finding, side, count in zip(found, sides, [count for count in counts if count != 2]):
        assert finding.detail == (f"netgen compared {count} instances in the {side} top ({INV} {count}), where "
                                  f"the source places 2 of cells with devices ({INV} 2)")


@pytest.mark.parametrize("cell", [TOP, INV])
def test_pair_without_devices_fails(case, cell):
    case.edit_json(lambda cells: cells[cell].update(devices=[]))
    found = [finding for finding in case.findings() if finding.rule == 8]
    what = "the top" if cell == TOP else "its compared pair"
    assert [(finding.cell, finding.detail) for finding in found] == [(cell, f"netgen lists no devices of {what} "
                                                                            f"(JSON devices)")]


def test_cell_with_devices_without_a_compared_pair_fails(case):
    entries = [entry for entry in json.loads(case.json.read_text()) if entry.get("name") != [INV, INV]]
    case.json.write_text(json.dumps(entries))
    found = case.findings()
    assert rules(found) == [(8, INV)]
    assert found[0].detail == "no compared pair in netgen's report, so its devices were not compared"


@pytest.mark.parametrize("side", [0, 1], ids=["layout", "source"])
@pytest.mark.parametrize("count", [0, 2], ids=["fewer", "more"])
def test_pair_count_other_than_the_merged_devices_fails(case, side, count):
    def change(cells):
        sides = cells[INV]["devices"]
        sides[side] = [[model, count if model == HVT else number] for model, number in sides[side]]
    case.edit_json(change)
    found = [finding for finding in case.findings() if finding.rule == 8]
    label = ("layout", "source")[side]
    listed = f"{NFET} 1, {HVT} {count}"
    assert [(finding.cell, finding.detail) for finding in found] == [
        (INV, f"netgen counts {listed} in the {label}, where the audit merges the {label} netlist into "
              f"{NFET} 1, {HVT} 1")]


FILL_FLATTEN = f"Flattening unmatched subcell {FILL} in circuit {TOP} (1)(1 instance)"


@pytest.mark.parametrize("cell, line", [(TAP, TAP_FLATTEN), (FILL, FILL_FLATTEN)], ids=["tap", "fill"])
def test_device_less_cell_without_its_flatten_line_fails(case, cell, line):
    case.edit(case.comparison, line + "\n", "")
    found = case.findings()
    assert rules(found) == [(8, cell)]
    count = 2 if cell == TAP else 1
    assert found[0].detail == (f"0 flatten lines in netgen's comparison output, where one must drop its {count} "
                               f"instances")


@pytest.mark.parametrize("old, new, words", [
    ("TAP_1 (.VGND(VGND),\n    .VPWR(VPWR));", "TAP_1 (.VGND(VGND),\n    .VPWR(VGND));",
     "pin VPWR on VGND in 1 instance of the source, where the cells with devices put their power pins on VPWR"),
    ("TAP_1 (.VGND(VGND),", "TAP_1 (.VGND(VPWR),",
     "pin VGND on VPWR in 1 instance of the source, where the cells with devices put their ground pins on VGND"),
    ("    .VPB(VPWR),\n    .VPWR(VPWR));\n chelvo_sc__inv_1 first",
     "    .VPB(n1),\n    .VPWR(VPWR));\n chelvo_sc__inv_1 first",
     "pin VPB on n1 in 1 instance of the source, where the cells with devices put their power pins on VPWR"),
], ids=["tap on ground", "tap on power", "fill on a signal"])
def test_device_less_cell_pin_on_another_net_fails(case, old, new, words):
    case.edit(case.source, old, new)
    found = case.findings()
    cell = FILL if "VPB" in words else TAP
    assert rules(found) == [(8, cell)] and found[0].detail.startswith(words)
    assert "and netgen drops the cell with its pins" in found[0].detail


def test_device_less_pins_of_seven_instances_name_the_first_five():
    inverter = lvs.netlists.Instance(INV, "first", ("VGND", "VPWR"), 5, (("VGND", "VGND"), ("VPWR", "VPWR")))
    taps = [lvs.netlists.Instance(TAP, f"TAP_{index}", ("VGND", "VPWR"), 10 + index,
                                  (("VGND", "VGND"), ("VPWR", "VGND"))) for index in range(7)]
    inputs = lvs.Inputs(layout={}, alone={}, source=lvs.Module(TOP, [], [inverter] + taps), schematics={},
                        placements=None, setup=[], netgen=[], log=None, comparison=None, files={})
    found = lvs.rules.check_dropped_pins(inputs, {INV: 1})
    assert [finding.detail for finding in found] == [
        "pin VPWR on VGND in 7 instances of the source, where the cells with devices put their power pins on "
        "VPWR, and netgen drops the cell with its pins: TAP_0 (line 10), TAP_1 (line 11), TAP_2 (line 12), "
        "TAP_3 (line 13), TAP_4 (line 14) and 2 more"]


def test_device_less_cell_with_a_signal_pin_connected_fails():
    # n1 is also the inverter's input, so only the use of the pin tells
    inverter = lvs.netlists.Instance(INV, "first", ("A", "VGND"), 5, (("A", "n1"), ("VGND", "VGND")))
    empty = lvs.netlists.Instance("chelvo_sc__probe_tie", "TIE_0", ("VGND", "HI"), 9, (("VGND", "VGND"), ("HI", "n1")))
    inputs = lvs.Inputs(layout={}, alone={}, source=lvs.Module(TOP, [], [inverter, empty]), schematics={},
                        placements=None, setup=[], netgen=[], log=None, comparison=None, files={})
    found = lvs.rules.check_dropped_pins(inputs, {INV: 1})
    assert [finding.detail for finding in found] == [
        "pin HI on n1 in 1 instance of the source, where a cell without devices has no signal to compare, and "
        "netgen drops the cell with its pins: TIE_0 (line 9)"]


def test_device_less_cell_with_two_flatten_lines_fails(case):
    case.edit(case.comparison, TAP_FLATTEN + "\n", TAP_FLATTEN + "\n" + TAP_FLATTEN + "\n")
    found = case.findings()
    assert rules(found) == [(8, TAP)] and found[0].detail.startswith("2 flatten lines")


# ----------------------------------------------------------------------
# Miswires that netgen is set up not to see (design review DR-25, DR-28)
# ----------------------------------------------------------------------

DECAP_DEVICES = (f"XMN VGND VPWR VGND VNB {NFET} w=0.64 l=1.09\n"
                 f"XMP VPWR VGND VPWR VPB {HVT} w=1.27 l=1.03\n")


def add_working_decap(case):
    """A decap_4 with its two devices on both sides, so that the top keeps a cell when inv_1 is ignored."""
    add_decap(case)
    case.edit(case.schematics, f".subckt {DECAP} VGND VNB VPB VPWR\n.ends",
              f".subckt {DECAP} VGND VNB VPB VPWR\n{DECAP_DEVICES}.ends")
    (case.alone / f"{DECAP}.spice").unlink()
    case.edit(case.layout, ".subckt chelvo_block", f".subckt {DECAP} VGND VNB VPB VPWR\n"
                                                   f"{DECAP_DEVICES.replace('XM', 'X')}.ends\n\n.subckt chelvo_block")
    case.edit(case.layout, "Xchelvo_sc__inv_1_1", f"Xdecap_0 VGND VGND VPWR VPWR {DECAP}\nXchelvo_sc__inv_1_1")


def test_netgen_with_an_inverter_ignored_through_eval_hides_a_miswire(case):
    add_working_decap(case)
    run_netgen(case)
    assert case.findings() == []
    case.edit(case.source, "chelvo_sc__inv_1 second (.A(n1),", "chelvo_sc__inv_1 second (.A(A),")
    add_to_setup(case, f"eval ignore class {INV}")
    run_netgen(case)
    assert lvs.read_log(case.log).verdict == "Circuits match uniquely."
    found = case.findings()
    assert {(4, INV), (8, TOP), (8, INV)} <= set(rules(found))
    assert "no compared pair in netgen's report" in " ".join(finding.detail for finding in found)


def test_netgen_with_the_pfet_class_ignored_hides_a_miswired_pull_up(case):
    case.edit(case.schematics, f"XMP Y A VPWR VPB {HVT}", f"XMP Y VGND VPWR VPB {HVT}")
    add_to_setup(case, f"ignore class {{-circuit1 {HVT}}}\nignore class {{-circuit2 {HVT}}}")
    run_netgen(case)
    assert lvs.read_log(case.log).verdict == "Circuits match uniquely."
    found = case.findings()
    assert rules(found) == [(4, TOP), (8, INV)]
    assert [finding.detail for finding in found if finding.rule == 8] == [
        f"netgen counts {NFET} 1 in the {side}, where the audit merges the {side} netlist into {NFET} 1, {HVT} 1"
        for side in ("layout", "source")]



A21OI = "chelvo_sc__a21oi_1"
A21OI_PINS = "(.A1({}), .A2(n1), .B1({}), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y({}));\n"


def add_two_a21oi(case):
    """Two a21oi_1 in the case: both netlists, the schematic and the GDS."""
    case.layout.write_text(case.layout.read_text() + (CASES / "lvs_a21oi_1_layout.spice").read_text())
    case.edit(case.layout, "Xchelvo_sc__inv_1_1", f"Xgate_0 A n1 Y VGND VGND VPWR VPWR p1 {A21OI}\n"
                                                  f"Xgate_1 Y n1 A VGND VGND VPWR VPWR p2 {A21OI}\n"
                                                  f"Xchelvo_sc__inv_1_1")
    case.edit(case.source, "endmodule", f" {A21OI} gate_0 {A21OI_PINS.format('A', 'Y', 'p1')}"
                                        f" {A21OI} gate_1 {A21OI_PINS.format('Y', 'A', 'p2')}endmodule")
    case.edit(case.source, " wire n1;", " wire n1;\n wire p1;\n wire p2;")
    case.schematics.write_text(case.schematics.read_text() + (ROOT / "schematics" / f"{A21OI}.spice").read_text())
    write_gds(case.gds, PLACED | {A21OI: 2})


def test_netgen_with_a_cells_inputs_permuted_through_eval_hides_a_swap(case):
    add_two_a21oi(case)
    run_netgen(case)
    assert case.findings() == []

    # gate_1's A1 and B1 swapped in the source, and the two permuted in the setup
    case.edit(case.source, f"gate_1 {A21OI_PINS.format('Y', 'A', 'p2')}", f"gate_1 {A21OI_PINS.format('A', 'Y', 'p2')}")
    run_netgen(case)
    assert lvs.read_log(case.log).verdict != "Circuits match uniquely."
    add_to_setup(case, f"eval {{permute {{-circuit1 {A21OI}}} A1 B1}}\neval {{permute {{-circuit2 {A21OI}}} A1 B1}}")
    run_netgen(case)
    assert lvs.read_log(case.log).verdict == "Circuits match uniquely."
    found = case.findings()
    assert rules(found) == [(4, A21OI)]
    assert sorted(finding.detail.split(" (")[0] for finding in found) == (
        ["'eval' in the setup, which is not on the audit's list of literal commands"] * 2
        + [f"netgen permuted pins A1 and B1 of {A21OI}, which is not on the audit's list"] * 2)

# ======================================================================
# Missing and garbled inputs
# ======================================================================

def remove(path):
    if path.is_dir():
        shutil.rmtree(path)
    else:
        path.unlink()


def empty_folder(path):
    for item in path.iterdir():
        item.unlink()


GARBLED = {
    "layout line": ("layout", lambda case: case.edit(case.layout, "X0 Y A", "R0 Y A"), "cannot read"),
    "layout no ends": ("layout", lambda case: case.layout.write_text(
        case.layout.read_text().rsplit(".ends", 1)[0]), "has no .ends"),
    "layout no top": ("layout", lambda case: case.edit(case.layout, ".subckt chelvo_block", ".subckt other"),
                      "no subcircuit for the top"),
    "layout parameter": ("layout", lambda case: case.edit(case.layout, "w=0.65 l=0.15", "w=0.65 0.15"),
                         "cannot read element"),
    "alone line": ("alone", lambda case: case.edit(case.alone / f"{TAP}.spice", ".ends", "ends"), "cannot read"),
    "alone none": ("alone", lambda case: empty_folder(case.alone), "no alone extraction"),
    "source statement": ("source", lambda case: case.edit(case.source, "(.A(n1),", "(.A(n1)"), "expected"),
    "source character": ("source", lambda case: case.edit(case.source, "wire n1;", "wire n1 @;"), "unexpected"),
    "source port": ("source", lambda case: case.edit(case.source, " output Y;\n", ""), "no direction"),
    "source two modules": ("source", lambda case: case.source.write_text(
        case.source.read_text() + "module other ();\nendmodule\n"), "2 modules"),
    "source cut short": ("source", lambda case: case.source.write_text(
        case.source.read_text().split("endmodule")[0]), "file ends"),
    "schematic card": ("schematic", lambda case: case.edit(case.schematics, "XMN Y A", "CMN Y A"), "cannot read"),
    "schematic twice": ("schematic", lambda case: case.schematics.write_text(
        case.schematics.read_text() + f".subckt {TAP} VGND VPWR\n.ends\n"), "defined twice"),
    "gds bytes": ("gds", lambda case: case.gds.write_text("not a GDS\n"), "cannot read GDS"),
    "gds empty": ("gds", lambda case: case.gds.write_bytes(b""), "cannot read GDS"),
    "gds no top": ("gds", lambda case: write_gds(case.gds, top="other"), "no top cell chelvo_block"),
    "setup brace": ("setup", lambda case: case.setup.write_text(case.setup.read_text() + "foreach x {a b} {\n"),
                    "unbalanced"),
    "json text": ("json", lambda case: case.json.write_text("[{\"name\": "), "not JSON"),
    "json fields": ("json", lambda case: case.edit_json(lambda cells: cells[INV].pop("nets")), "lacks nets"),
    "json no top": ("json", lambda case: case.edit_json(lambda cells: cells[TOP].update(name=["x", "x"])),
                    "no circuit pair for the top"),
    "json devices": ("json", lambda case: case.edit_json(lambda cells: cells[TOP].update(devices=[1, 2])),
                     "not model and count pairs"),
    "log no result": ("log", lambda case: case.log.write_text(
        case.log.read_text().split("Final result")[0]), "no final result"),
    "comparison cut short": ("comparison", lambda case: case.comparison.write_text(
        case.comparison.read_text().split("Final result")[0]), "no final result"),
    "comparison bytes": ("comparison", lambda case: case.comparison.write_bytes(b"\xff\xfe\x00Final result"),
                         "cannot read"),
}


def path_of(case, kind):
    return {"layout": case.layout, "alone": case.alone, "source": case.source, "schematic": case.schematics,
            "gds": case.gds, "setup": case.setup, "json": case.json, "log": case.log,
            "comparison": case.comparison}[kind]


@pytest.mark.parametrize("kind", ["layout", "alone", "source", "schematic", "gds", "setup", "json", "log",
                                  "comparison"])
def test_missing_input_fails(case, kind):
    path = path_of(case, kind)
    remove(path)
    with pytest.raises(lvs.LvsError, match=str(path)):
        case.inputs()


@pytest.mark.parametrize("kind", ["layout", "source", "schematic", "setup", "json", "log", "comparison"])
def test_empty_input_fails(case, kind):
    path = path_of(case, kind)
    path.write_text("\n")
    with pytest.raises(lvs.LvsError, match=f"{path}: empty"):
        case.inputs()


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_input_fails(case, name):
    kind, garble, message = GARBLED[name]
    garble(case)
    path = path_of(case, kind)
    with pytest.raises(lvs.LvsError, match=message) as error:
        case.inputs()
    assert str(path) in str(error.value)


def test_command_with_findings_lists_each_and_writes_the_report(case):
    case.edit(case.layout, HVT, SVT)
    write_gds(case.gds, {INV: 2, TAP: 1, FILL: 1})
    result = command(*case.arguments())
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert lines[0] == f"{INV}: device models differ: {SVT} l=0.15: w 1.2 in the layout, none in the source; " \
                       f"{HVT} l=0.15: w none in the layout, 1.2 in the source"
    assert lines[1] == f"{TAP}: instance counts differ: 2 in the source, 1 in the layout (GDS hierarchy)"
    assert lines[2].startswith(f"{INV}: netgen compared other than the netlists hold: netgen counts")
    assert "FAIL, 3 findings" in lines[3]
    text = (case.folder / "audit.txt").read_text()
    assert f"  {lines[0]}" in text and f"  {lines[1]}" in text and f"  {lines[2]}" in text
    assert text.splitlines()[-1] == "Result: FAIL, 3 findings"


def test_command_with_a_missing_input_leaves_no_report(case):
    (case.folder / "audit.txt").write_text("an earlier report\n")
    case.json.unlink()
    result = command(*case.arguments())
    assert result.returncode == 2
    assert str(case.json) in result.stderr
    assert not (case.folder / "audit.txt").exists()
