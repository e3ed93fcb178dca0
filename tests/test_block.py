# ======================================================================
# test_block.py   Tests of the block netlist, model and testbench
# ======================================================================

import importlib.util
import pathlib
import re
import shutil
import subprocess

import pytest

from chelvo import library

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODELS = sorted((ROOT / "verilog").glob("*.v"))

spec = importlib.util.spec_from_file_location("make_block", ROOT / "flow" / "make_block.py")
make_block = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_block)


def icarus():
    # Fail rather than skip, so a CI image without Icarus cannot pass
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"


def written(tmp_path, block=None):
    block = block or make_block.design()
    paths = {}
    for suffix, text in (("", make_block.netlist(block)), ("_model", make_block.model(block)),
                         ("_tb", make_block.testbench(block))):
        paths[suffix] = tmp_path / f"chelvo_block{suffix}.v"
        paths[suffix].write_text(text)
    return paths


def simulate(tmp_path, sources):
    icarus()
    binary = tmp_path / "run.vvp"
    compiled = subprocess.run(["iverilog", "-Wall", "-g2005", "-gspecify", "-o", str(binary),
                               *map(str, sources), *map(str, MODELS)], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    assert "warning" not in (compiled.stdout + compiled.stderr).lower(), compiled.stdout + compiled.stderr
    return subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)


# ----------------------------------------------------------------------
# Netlist against the library
# ----------------------------------------------------------------------

def instance_counts(text):
    return {name: len(re.findall(rf"^\s*{name}\s+\w+\s*\(", text, re.M)) for name in library.CELLS}


def test_every_logic_row_cell_four_times():
    text = make_block.netlist(make_block.design())
    counts = instance_counts(text)
    logic = [cell.name for cell in library.CELLS.values() if cell.lef_class == "CORE" and cell.functions]
    assert logic, "the library has no logic row cell"
    for name in logic:
        assert counts[name] >= 4, f"{name} is placed {counts[name]} times"
    assert sum(counts.values()) >= 40


def test_chains_are_in_the_netlist():
    text = make_block.netlist(make_block.design())
    assert "chelvo_sc__maj3_1 carry_15 (.A(a[15]), .B(b[15]), .C(c[14]), .X(c[15]));" in text
    assert "chelvo_sc__a21oi_1 clear_1 (.A1(req[1]), .A2(en), .B1(found[0]), .Y(clear[1]));" in text
    assert "chelvo_sc__inv_1 found_1 (.A(clear[1]), .Y(found[1]));" in text


def test_three_uses_are_refused():
    block = make_block.design()
    drop = [k for k, instance in enumerate(block.instances) if instance.cell == "chelvo_sc__maj3_1"]
    block.instances = [instance for k, instance in enumerate(block.instances) if k not in drop[3:]]
    with pytest.raises(make_block.BlockError, match="uses chelvo_sc__maj3_1 3 times, fewer than 4"):
        make_block.check(block)


def test_four_uses_pass():
    block = make_block.design()
    drop = [k for k, instance in enumerate(block.instances) if instance.cell == "chelvo_sc__maj3_1"]
    block.instances = [instance for k, instance in enumerate(block.instances) if k not in drop[4:]]
    assert make_block.check(block)["chelvo_sc__maj3_1"] == 4


@pytest.mark.parametrize("change, message", [
    (lambda block: block.add("nand9_1", "extra", A="a[0]", Y="c[0]"), "no cell chelvo_sc__nand9_1"),
    (lambda block: block.add("inv_1", "extra", A="a[0]"), "pins \\['A'\\] where chelvo_sc__inv_1"),
    (lambda block: block.add("inv_1", "carry_0", A="a[0]", Y="c[0]"), "names an instance twice"),
])
def test_wrong_instances_are_refused(change, message):
    block = make_block.design()
    change(block)
    with pytest.raises(make_block.BlockError, match=message):
        make_block.check(block)


# ----------------------------------------------------------------------
# Icarus testbench
# ----------------------------------------------------------------------

def test_netlist_matches_model(tmp_path):
    paths = written(tmp_path)
    result = simulate(tmp_path, [paths["_tb"], paths[""], paths["_model"]])
    assert result.returncode == 0, result.stdout + result.stderr
    assert re.search(r"chelvo_block_tb: \d+ vectors, 30 outputs, 0 mismatches", result.stdout), result.stdout


@pytest.mark.parametrize("old, new", [
    # an a21oi_1 with its A1 and B1 exchanged
    (".A1(req[5]), .A2(en), .B1(found[4])", ".A1(found[4]), .A2(en), .B1(req[5])"),
    # a carry taken from two bits down
    (".C(c[8]), .X(c[9])", ".C(c[7]), .X(c[9])"),
])
def test_planted_netlist_faults_are_caught(tmp_path, old, new):
    paths = written(tmp_path)
    text = paths[""].read_text()
    assert old in text
    paths[""].write_text(text.replace(old, new))
    result = simulate(tmp_path, [paths["_tb"], paths[""], paths["_model"]])
    assert result.returncode != 0
    assert "the gate netlist differs from the model" in result.stdout + result.stderr


def test_short_settle_is_caught(tmp_path):
    # The carry chain takes several ns in the cells' specify delays
    block = make_block.design()
    paths = written(tmp_path, block)
    paths["_tb"].write_text(make_block.testbench(block, settle=1))
    result = simulate(tmp_path, [paths["_tb"], paths[""], paths["_model"]])
    assert result.returncode != 0


def test_model_against_arithmetic(tmp_path):
    # The model alone, at vectors whose outputs are worked out here in Python
    block = make_block.design()
    paths = written(tmp_path, block)
    vectors = [
        dict(a=0xFFFF, b=0x0000, ci=1, req=0x0000, en=0, hold=0),
        dict(a=0x00FF, b=0x0001, ci=0, req=0x0100, en=1, hold=0),
        dict(a=0x1234, b=0x8765, ci=1, req=0x2000, en=0, hold=1),
        dict(a=0x8000, b=0x8000, ci=0, req=0x0030, en=1, hold=0),
    ]
    steps = []
    for vector in vectors:
        steps.append("        " + " ".join(f"{name} = {value};" for name, value in vector.items()) + " #1;")
        steps.append('        $display("%h %h", c, found);')
    bench = "\n".join([
        "`timescale 1ns / 1ps",
        "module arithmetic;",
        "    reg [15:0] a, b; reg ci; reg [13:0] req; reg en, hold;",
        "    wire [15:0] c; wire [13:0] found;",
        "    chelvo_block_model model (.a(a), .b(b), .ci(ci), .req(req), .en(en), .hold(hold), .c(c), .found(found));",
        "    initial begin",
        *steps,
        "        $finish;",
        "    end",
        "endmodule",
        "",
    ])
    source = tmp_path / "arithmetic.v"
    source.write_text(bench)
    result = simulate(tmp_path, [source, paths["_model"]])
    assert result.returncode == 0, result.stdout + result.stderr
    printed = [line.split() for line in result.stdout.splitlines() if re.fullmatch(r"[0-9a-f]+ [0-9a-f]+", line)]
    assert len(printed) == len(vectors)
    for vector, (carries, found) in zip(vectors, printed):
        expected_carries = 0
        for bit in range(16):
            mask = (1 << (bit + 1)) - 1
            total = (vector["a"] & mask) + (vector["b"] & mask) + vector["ci"]
            expected_carries |= ((total >> (bit + 1)) & 1) << bit
        expected_found = 0
        for bit in range(14):
            below = vector["req"] & ((1 << (bit + 1)) - 1)
            expected_found |= (vector["hold"] | (vector["en"] & (below != 0))) << bit
        assert int(carries, 16) == expected_carries, vector
        assert int(found, 16) == expected_found, vector


def test_directed_vectors_propagate_every_carry():
    block = make_block.design()
    width, vectors = make_block.directed(block)
    assert width == 49
    # a = all ones, b = 0, ci = 1 sets every carry through the whole chain
    a_shift = width - 16
    assert any((vector >> a_shift) == 0xFFFF and (vector >> (width - 33)) & 1 for vector in vectors)
