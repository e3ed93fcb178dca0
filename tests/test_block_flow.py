# ======================================================================
# test_block_flow.py   Tests of the block flow's LEF, OpenROAD and GDS steps
# ======================================================================

import importlib.util
import os
import pathlib
import re
import shutil
import subprocess

import klayout.db as db
import pytest

ROOT  = pathlib.Path(__file__).resolve().parent.parent
FLOW  = ROOT / "flow"
CASES = ROOT / "tests" / "cases"

KIT_MAP  = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/klayout/tech/sky130A.map"
HS_LEF   = pathlib.Path(os.environ.get("FLOW_HOME", "")) / "platforms/sky130hs/lef/sky130_fd_sc_hs.tlef"
PROBE    = "chelvo_sc__probe_1"
TIMEOUT  = 60


def load(name):
    spec = importlib.util.spec_from_file_location(name, FLOW / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


tech_lef = load("tech_lef")
stream_gds = load("stream_gds")


def case(name):
    path = CASES / name
    assert path.is_file(), f"{path} is missing"
    return path


def absent(name):
    path = CASES / name
    assert not path.exists(), f"{path} should not exist"
    return path


# ======================================================================
# Technology LEF
# ======================================================================

WELL_LINES = ["LAYER nwell", "  TYPE MASTERSLICE ;", "END nwell", "",
              "LAYER pwell", "  TYPE MASTERSLICE ;", "END pwell", ""]


def added_lines(source, written):
    """Lines of the written LEF beyond the source, after checking that the source is kept in order."""
    before, after = source.read_text().splitlines(), written.read_text().splitlines()
    start = next(index for index, (old, new) in enumerate(zip(before, after + [None])) if old != new)
    extra = len(after) - len(before)
    assert after[:start] == before[:start]
    assert after[start + extra:] == before[start:]
    return start, after[start:start + extra]


@pytest.mark.parametrize("source", [case("block_tech.lef"), HS_LEF], ids=["case", "hs"])
def test_tech_lef_adds_the_two_wells_and_keeps_every_line(source, tmp_path):
    assert source.is_file(), f"{source} is missing"
    out = tech_lef.extend(source, tmp_path / "tech.lef")
    start, added = added_lines(source, out)
    assert added == WELL_LINES
    first = next(index for index, line in enumerate(source.read_text().splitlines()) if line.startswith("LAYER "))
    assert start == first


def test_tech_lef_is_read_by_openroad_with_the_body_pins(tmp_path):
    tech = tech_lef.extend(case("block_tech.lef"), tmp_path / "tech.lef")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_lef {tech}\nread_lef {case('block_probe.lef')}\n"
                      f"foreach mterm [[[ord::get_db] findMaster {PROBE}] getMTerms] {{\n"
                      "    set shapes 0\n"
                      "    foreach mpin [$mterm getMPins] { incr shapes [llength [$mpin getGeometry]] }\n"
                      "    puts \"pin [$mterm getName] $shapes\"\n"
                      "}\n")
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=TIMEOUT)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "ODB-0176" not in result.stdout + result.stderr
    shapes = dict(line.split()[1:] for line in result.stdout.splitlines() if line.startswith("pin "))
    assert shapes == {"A": "1", "VNB": "1", "VPB": "1"}


@pytest.mark.parametrize("name, says", [
    ("block_tech_cut.lef",      "END LIBRARY"),
    ("block_tech_unclosed.lef", "LAYER met1 is not closed"),
    ("block_tech_mismatch.lef", "END met3 inside LAYER met1"),
    ("block_tech_untyped.lef",  "LAYER met2 has no TYPE"),
    ("block_tech_garbled.lef",  "not LEF"),
    ("block_tech_binary.lef",   "cannot read"),
    ("block_tech_wells.lef",    "already defines nwell"),
])
def test_tech_lef_refuses_a_garbled_source(name, says, tmp_path):
    with pytest.raises(tech_lef.TechLefError, match=says):
        tech_lef.extend(case(name), tmp_path / "tech.lef")
    assert not (tmp_path / "tech.lef").exists()


def test_tech_lef_refuses_a_missing_source(tmp_path, capsys):
    missing = absent("block_tech_missing.lef")
    assert tech_lef.main(["--source", str(missing), "--out", str(tmp_path / "tech.lef")]) == 1
    assert "no such technology LEF" in capsys.readouterr().err
    assert not (tmp_path / "tech.lef").exists()


def test_tech_lef_needs_flow_home_without_a_source(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(tech_lef.TechLefError, match="FLOW_HOME"):
        tech_lef.default_source()


# ======================================================================
# OpenROAD script, up to its input checks
# ======================================================================

def probe_inputs(tmp_path, tech, cell_lef="block_probe.lef"):
    """A one-cell block whose run stops before the floorplan."""
    lefs = tmp_path / "lef"
    lefs.mkdir()
    shutil.copy(case("block_site.lef"), lefs / "chelvo_sc__site.lef")
    shutil.copy(case(cell_lef), lefs / f"{PROBE}.lef")
    netlist = tmp_path / "chelvo_block.v"
    netlist.write_text(f"module chelvo_block (a);\n    input a;\n    {PROBE} probe (.A(a));\nendmodule\n")
    return {"BLOCK_DIR": str(tmp_path), "NETLIST": str(netlist), "TECH_LEF": str(tech),
            "LEF_DIR": str(lefs), "LIBERTY": str(case("block_probe.lib"))}


def run_pnr(settings):
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW / "pnr.tcl")],
                            cwd=ROOT, env=os.environ | settings, capture_output=True, text=True, timeout=TIMEOUT)
    return result.returncode, result.stdout + result.stderr


def test_pnr_stops_on_odb_0176(tmp_path):
    status, log = run_pnr(probe_inputs(tmp_path, case("block_tech.lef")))
    assert status == 1
    assert "ODB-0176" in log
    assert "pnr: the log holds ODB-0176" in log
    assert "IFP-" not in log
    assert not (tmp_path / "final.odb").exists()


def test_pnr_stops_on_a_body_pin_without_shape(tmp_path):
    tech = tech_lef.extend(case("block_tech.lef"), tmp_path / "tech.lef")
    status, log = run_pnr(probe_inputs(tmp_path, tech, "block_probe_bare.lef"))
    assert status == 1
    assert "ODB-0176" not in log
    assert f"pnr: {PROBE} VPB has no shape" in log
    assert "IFP-" not in log


def test_pnr_stops_on_a_missing_netlist(tmp_path):
    settings = probe_inputs(tmp_path, case("block_tech.lef"))
    settings["NETLIST"] = str(tmp_path / "absent.v")
    status, log = run_pnr(settings)
    assert status == 1
    assert f"pnr: cannot read {tmp_path / 'absent.v'}" in log


# ======================================================================
# OpenROAD script, through placement
# ======================================================================

DECAP = "chelvo_sc__decap_4"
PLACED = re.compile(r"^pnr: (\d+) chelvo_sc__decap_4, (\d+) chelvo_sc__fill_1 and (\d+) chelvo_sc__tap_1 placed$",
                    re.M)

# The fewest inverters whose core holds the four rows that the supply grid needs
INVERTERS = 15


def chain_inputs(tmp_path, leave_out=()):
    """An inverter chain on the committed cell views, less the LEFs of leave_out."""
    lefs = tmp_path / "lef"
    lefs.mkdir()
    for path in sorted((ROOT / "lef").glob("*.lef")):
        if path.stem not in leave_out:
            shutil.copy(path, lefs / path.name)
    stages = [f"    chelvo_sc__inv_1 stage_{k} (.A(w[{k}]), .Y(w[{k + 1}]));" for k in range(INVERTERS)]
    netlist = tmp_path / "chelvo_block.v"
    netlist.write_text("\n".join(["module chelvo_block (a, y);", "    input a;", "    output y;",
                                  f"    wire [{INVERTERS}:0] w;", "    assign w[0] = a;",
                                  f"    assign y = w[{INVERTERS}];", *stages, "endmodule", ""]))
    return {"BLOCK_DIR": str(tmp_path), "NETLIST": str(netlist), "LEF_DIR": str(lefs),
            "TECH_LEF": str(tech_lef.extend(HS_LEF, tmp_path / "tech.lef")),
            "LIBERTY": str(ROOT / "lib" / "chelvo_sc__tt_025C_1v80.lib")}


def test_pnr_counts_the_decaps(tmp_path):
    status, log = run_pnr(chain_inputs(tmp_path))
    assert status == 0, log
    counts = PLACED.findall(log)
    assert len(counts) == 1, log
    assert int(counts[0][0]) >= 4
    assert (tmp_path / "final.odb").is_file()


def test_pnr_stops_on_fewer_than_four_decaps(tmp_path):
    status, log = run_pnr(chain_inputs(tmp_path, leave_out=[DECAP]))
    assert status == 1
    assert [int(decaps) for decaps, _, _ in PLACED.findall(log)] == [0]
    assert f"pnr: 0 {DECAP} placed, fewer than 4" in log
    assert not (tmp_path / "final.odb").exists()


# ======================================================================
# GDS stream
# ======================================================================

def boxes(layout, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return []
    return [item.shape().bbox().transformed(item.trans())
            for item in layout.top_cell().begin_shapes_rec(index).each() if not item.shape().is_text()]


def texts(layout, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return []
    return [(shape.text.string, shape.text.x, shape.text.y)
            for shape in layout.top_cell().shapes(index).each() if shape.is_text()]


def streamed(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def probe_gds(path):
    layout = db.Layout()
    cell = layout.create_cell(PROBE)
    cell.shapes(layout.layer(64, 20)).insert(db.Box(-190, 1605, 670, 3520))
    cell.shapes(layout.layer(68, 20)).insert(db.Box(110, 1135, 370, 1825))
    layout.write(str(path))
    return path


def test_stream_puts_met1_via_and_met2_on_the_kit_layers(tmp_path):
    out = tmp_path / "wire.gds"
    assert stream_gds.stream(case("block_wire.def"), [case("block_tech.lef")], [], KIT_MAP, out) == "block_wire"
    layout = streamed(out)
    assert layout.top_cell().name == "block_wire"

    # The met1 wire runs to the via, half a width past each end
    assert db.Box(930, 1965, 5350, 2105) in boxes(layout, 68, 20)
    assert db.Box(5205, 1960, 5355, 2110) in boxes(layout, 68, 44)
    assert db.Box(5210, 1965, 5350, 8070) in boxes(layout, 69, 20)
    assert boxes(layout, 68, 44) == [db.Box(5205, 1960, 5355, 2110)]
    assert not boxes(layout, 3, 0) and not boxes(layout, 4, 0) and not boxes(layout, 5, 0)


def test_stream_labels_each_pin_on_its_metal(tmp_path):
    out = tmp_path / "wire.gds"
    stream_gds.stream(case("block_wire.def"), [case("block_tech.lef")], [], KIT_MAP, out)
    layout = streamed(out)
    assert texts(layout, 69, 5) == [("w", 5280, 7800)]
    assert db.Box(5210, 7600, 5350, 8000) in boxes(layout, 69, 16)


def test_stream_labels_every_shape_of_a_pin(tmp_path):
    out = tmp_path / "ports.gds"
    stream_gds.stream(case("block_ports.def"), [case("block_tech.lef")], [], KIT_MAP, out)
    assert sorted(texts(streamed(out), 69, 5)) == [("VPWR", 1200, 4000), ("VPWR", 6000, 4000)]


def test_stream_places_the_cell_gds(tmp_path):
    out = tmp_path / "probe.gds"
    gds = probe_gds(tmp_path / f"{PROBE}.gds")
    stream_gds.stream(case("block_probe.def"), [case("block_tech.lef"), case("block_probe.lef")], [gds], KIT_MAP, out)
    layout = streamed(out)
    assert layout.cell(PROBE) is not None
    assert [layout.cell(index).name for index in layout.top_cell().each_child_cell()] == [PROBE]
    assert db.Box(290, 4935, 1150, 6850) in boxes(layout, 64, 20)


def test_stream_refuses_a_placed_cell_without_gds(tmp_path):
    with pytest.raises(stream_gds.StreamError, match=f"{PROBE} is placed but no cell GDS holds it"):
        stream_gds.stream(case("block_probe.def"), [case("block_tech.lef"), case("block_probe.lef")], [],
                          KIT_MAP, tmp_path / "probe.gds")
    assert not (tmp_path / "probe.gds").exists()


def test_stream_refuses_a_map_that_drops_a_layer(tmp_path):
    partial = tmp_path / "partial.map"
    partial.write_text("".join(line for line in KIT_MAP.read_text().splitlines(keepends=True)
                               if not line.startswith("met2 ")))
    with pytest.raises(stream_gds.StreamError, match=r"places no shapes of met2 \(NET, SPNET, PIN, VIA\)"):
        stream_gds.stream(case("block_wire.def"), [case("block_tech.lef")], [], partial, tmp_path / "wire.gds")


def test_stream_refuses_wires_that_did_not_land(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("block_wire")
    with pytest.raises(stream_gds.StreamError, match="the wires on met1 did not land on 68/20"):
        stream_gds.check_routing(layout, top, case("block_wire.def"), stream_gds.LayerMap(KIT_MAP))


def test_stream_refuses_a_def_without_routing(tmp_path):
    unrouted = tmp_path / "unrouted.def"
    unrouted.write_text(case("block_probe.def").read_text().replace("      + ROUTED met1 ( 720 4810 ) ( 5280 * ) ;\n", ";\n"))
    layout = db.Layout()
    with pytest.raises(stream_gds.StreamError, match="holds no routing"):
        stream_gds.check_routing(layout, layout.create_cell("block_probe"), unrouted, stream_gds.LayerMap(KIT_MAP))


@pytest.mark.parametrize("missing", ["lef", "def", "map", "gds"])
def test_stream_refuses_a_missing_input(missing, tmp_path, capsys):
    inputs = {"lef": case("block_tech.lef"), "def": case("block_wire.def"), "map": KIT_MAP, "gds": None}
    inputs[missing] = absent(f"block_missing.{missing}")
    argv = ["--def", str(inputs["def"]), "--lef", str(inputs["lef"]), "--map", str(inputs["map"]),
            "--out", str(tmp_path / "wire.gds")]
    if inputs["gds"]:
        argv += ["--gds", str(inputs["gds"])]
    assert stream_gds.main(argv) == 1
    kind = {"lef": "LEF", "def": "DEF", "map": "layer map", "gds": "cell GDS"}[missing]
    assert f"block_missing.{missing}: no such {kind}" in capsys.readouterr().err
    assert not (tmp_path / "wire.gds").exists()


def test_stream_refuses_a_garbled_map(tmp_path):
    with pytest.raises(stream_gds.StreamError, match=r"block_garbled.map:5: not a map line"):
        stream_gds.stream(case("block_wire.def"), [case("block_tech.lef")], [], case("block_garbled.map"),
                          tmp_path / "wire.gds")


def test_stream_refuses_a_garbled_def(tmp_path):
    with pytest.raises(stream_gds.StreamError, match="block_garbled.def: cannot read DEF"):
        stream_gds.stream(case("block_garbled.def"), [case("block_tech.lef")], [], KIT_MAP, tmp_path / "wire.gds")
    assert not (tmp_path / "wire.gds").exists()


def test_stream_needs_pdk_root_without_a_map(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(stream_gds.StreamError, match="PDK_ROOT"):
        stream_gds.default_map()
