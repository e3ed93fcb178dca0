# ======================================================================
# test_verilog.py   Tests of the behavioural Verilog writer
# ======================================================================

import itertools
import re
import shutil
import subprocess
import sys

import pytest

from chelvo import library
from chelvo.library import VGND, VNB, VPB, VPWR, Cell, Pin
from chelvo.logic import ExpressionError, evaluate, parse
from chelvo.views import verilog

SUPPLIES = (VGND, VNB, VPB, VPWR)


def logic_cell(name, inputs, output, function):
    pins = tuple(Pin(pin, "input", "signal") for pin in inputs) + SUPPLIES + (Pin(output, "output", "signal"),)
    return Cell(name, 4, pins, {output: function})


MAJ3 = logic_cell("chelvo_sc__maj3_1", ("A", "B", "C"), "X", "(A&B)|(A&C)|(B&C)")
A21OI = logic_cell("chelvo_sc__a21oi_1", ("A1", "A2", "B1"), "Y", "!((A1&A2)|B1)")


def reference(function, values):
    # Python's bitwise operators rank ~ & ^ | exactly as the function syntax does
    return eval(function.replace("!", "~"), {}, dict(values)) & 1


# ----------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------

@pytest.mark.parametrize("function, text", [
    ("A",                   "A"),
    ("!A",                  "~A"),
    ("A&B",                 "A & B"),
    ("A|B",                 "A | B"),
    ("A^B",                 "A ^ B"),
    ("!!A",                 "~~A"),
    ("!(A&B)",              "~(A & B)"),
    (" ( A | B ) & C ",     "(A | B) & C"),
    ("A&B&C",               "A & B & C"),
    ("(A&B)|(A&C)|(B&C)",   "(A & B) | (A & C) | (B & C)"),
    ("!((A&B)|C)",          "~((A & B) | C)"),
    ("!A^(B|!C)",           "~A ^ (B | ~C)"),
    ("((A))",               "A"),
    ("1",                   "1'b1"),
    ("0",                   "1'b0"),
])
def test_expression_forms(function, text):
    assert verilog.expression(parse(function, "ABC")) == text


@pytest.mark.parametrize("function, tree", [
    ("A|B&C",   ("or", (("name", "A"), ("and", (("name", "B"), ("name", "C")))))),
    ("A&B|C",   ("or", (("and", (("name", "A"), ("name", "B"))), ("name", "C")))),
    ("A^B&C",   ("xor", (("name", "A"), ("and", (("name", "B"), ("name", "C")))))),
    ("A|B^C",   ("or", (("name", "A"), ("xor", (("name", "B"), ("name", "C")))))),
    ("!A&B",    ("and", (("not", ("name", "A")), ("name", "B")))),
    ("(A|B)&C", ("and", (("or", (("name", "A"), ("name", "B"))), ("name", "C")))),
])
def test_precedence(function, tree):
    assert parse(function, "ABC") == tree


def test_precedence_in_verilog():
    assert verilog.expression(parse("A|B&C", "ABC")) == "A | (B & C)"
    assert verilog.expression(parse("A|B^C&!D", "ABCD")) == "A | (B ^ (C & ~D))"


@pytest.mark.parametrize("function", ["!A", "A|B&C", "!(A^B)|C", "(A&B)|(A&C)|(B&C)", "A^B^C", "!A&!B|C"])
def test_evaluate_matches_python(function):
    tree = parse(function, "ABC")
    for bits in itertools.product((0, 1), repeat=3):
        values = dict(zip("ABC", bits))
        assert evaluate(tree, values) == reference(function, values)


@pytest.mark.parametrize("function, message", [
    ("A&D",       "unknown input 'D' at column 3"),
    ("a",         "unknown input 'a'"),
    ("(A&B",      "unbalanced '(' at column 1"),
    ("A&(B|C",    "unbalanced '(' at column 3"),
    ("A&B)",      "unbalanced ')' at column 4"),
    ("A&",        "operand missing after '&'"),
    ("A|B|",      "operand missing after '|'"),
    ("A^",        "operand missing after '^'"),
    ("!",         "operand missing after '!'"),
    ("",          "empty expression"),
    ("   ",       "empty expression"),
    ("&A",        "operand expected, found '&'"),
    ("()",        "operand expected, found ')'"),
    ("A B",       "operator expected before 'B'"),
    ("A+B",       "unknown character '+'"),
    ("A*B",       "unknown character '*'"),
])
def test_bad_expressions(function, message):
    with pytest.raises(ExpressionError, match=re.escape(message)):
        parse(function, "ABC")


def test_error_names_cell_and_expression():
    cell = logic_cell("chelvo_sc__bad_1", ("A", "B"), "Y", "A&C")
    with pytest.raises(ExpressionError) as error:
        verilog.module(cell)
    assert "chelvo_sc__bad_1" in str(error.value)
    assert '"A&C"' in str(error.value)


def test_trailing_operator_in_cell():
    cell = logic_cell("chelvo_sc__bad_1", ("A", "B"), "Y", "A|")
    with pytest.raises(ExpressionError, match="chelvo_sc__bad_1: function Y"):
        verilog.module(cell)


def test_output_without_function():
    cell = Cell("chelvo_sc__bad_1", 3, (Pin("A", "input", "signal"), Pin("Y", "output", "signal")), {})
    with pytest.raises(ExpressionError, match="output 'Y' has no function"):
        verilog.module(cell)


def test_function_of_unknown_output():
    cell = Cell("chelvo_sc__bad_1", 3, (Pin("A", "input", "signal"), Pin("Y", "output", "signal")),
                {"Y": "A", "Z": "!A"})
    with pytest.raises(ExpressionError, match="'Z', which is no output pin"):
        verilog.module(cell)


# ----------------------------------------------------------------------
# Module text
# ----------------------------------------------------------------------

def test_inverter_module():
    text = verilog.module(library.cell("chelvo_sc__inv_1"))
    lines = text.splitlines()
    assert lines[0] == verilog.HEADER
    assert "`timescale 1ns / 1ps" in lines
    assert lines.index("`celldefine") < lines.index("module chelvo_sc__inv_1 (") < lines.index("endmodule")
    assert lines.index("endmodule") < lines.index("`endcelldefine")
    assert "    assign Y = ~A;" in lines
    assert "specify" not in text

    ports = lines[lines.index("module chelvo_sc__inv_1 (") + 1:lines.index(");")]
    assert ports == ["    A,", "    Y", "`ifdef USE_POWER_PINS",
                     "  , VGND", "  , VNB", "  , VPB", "  , VPWR", "`endif"]


def test_tap_module_has_no_logic():
    text = verilog.module(library.cell("chelvo_sc__tap_1"))
    lines = text.splitlines()
    assert "assign" not in text
    assert "input" not in text and "output" not in text
    ports = lines[lines.index("module chelvo_sc__tap_1 (") + 1:lines.index(");")]
    assert ports == ["`ifdef USE_POWER_PINS", "    VGND", "  , VPWR", "`endif"]
    assert "    inout   VGND;" in lines and "    inout   VPWR;" in lines
    assert "    supply0 VGND;" in lines and "    supply1 VPWR;" in lines


def test_specify_paths():
    delays = {("A1", "Y"): (0.1234, 0.05), ("B1", "Y"): (0.08, 0.061), ("A2", "Y"): (0.1, 0.0)}
    lines = verilog.module(A21OI, delays).splitlines()
    start = lines.index("    specify")
    assert lines[start + 1:start + 5] == [
        "        (A1 => Y) = (0.123, 0.050);",
        "        (A2 => Y) = (0.100, 0.000);",
        "        (B1 => Y) = (0.080, 0.061);",
        "    endspecify",
    ]


@pytest.mark.parametrize("delays, message", [
    ({("A", "Y"): (0.1, 0.1)},          "unknown arc"),
    ({("Y", "A1"): (0.1, 0.1)},         "unknown arc"),
    ({("A1", "Y"): (0.1,)},             r"must be \(rise_ns, fall_ns\)"),
    ({("A1", "Y"): (-0.1, 0.1)},        r"must be \(rise_ns, fall_ns\)"),
    ({("A1", "Y"): (float("nan"), 0)},  r"must be \(rise_ns, fall_ns\)"),
])
def test_bad_delays(delays, message):
    with pytest.raises(ExpressionError, match=message):
        verilog.module(A21OI, delays)


def test_reproducible(tmp_path):
    first = verilog.write_verilog(MAJ3, tmp_path / "one" / "maj3.v", {("A", "X"): (0.1, 0.2)})
    second = verilog.write_verilog(MAJ3, tmp_path / "two" / "maj3.v", {("A", "X"): (0.1, 0.2)})
    assert first.read_bytes() == second.read_bytes()
    assert b"\r" not in first.read_bytes()


def test_write_into_folder(tmp_path):
    path = verilog.write_verilog(library.cell("chelvo_sc__inv_1"), tmp_path)
    assert path == tmp_path / "chelvo_sc__inv_1.v"
    assert path.read_text() == verilog.module(library.cell("chelvo_sc__inv_1"))


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "chelvo.views.verilog", *arguments],
                          capture_output=True, text=True, cwd=verilog.ROOT)


def test_command_every_cell(tmp_path):
    result = run("--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(f"{name}.v" for name in library.CELLS)


def test_command_one_cell(tmp_path):
    result = run("--out", str(tmp_path), "chelvo_sc__tap_1")
    assert result.returncode == 0, result.stderr
    assert [path.name for path in tmp_path.iterdir()] == ["chelvo_sc__tap_1.v"]


def test_command_unknown_cell(tmp_path):
    result = run("--out", str(tmp_path), "chelvo_sc__nand9_1")
    assert result.returncode != 0
    assert "no cell 'chelvo_sc__nand9_1'" in result.stderr
    assert not list(tmp_path.iterdir())


# ----------------------------------------------------------------------
# Icarus Verilog
# ----------------------------------------------------------------------

def icarus():
    # Fail rather than skip, so a CI image without Icarus cannot pass
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"


def compile_verilog(sources, output, *defines):
    command = ["iverilog", "-Wall", "-g2005", "-gspecify", *[f"-D{name}" for name in defines],
               "-o", str(output), *map(str, sources)]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "warning" not in (result.stdout + result.stderr).lower(), result.stdout + result.stderr


@pytest.mark.parametrize("name", list(library.CELLS))
@pytest.mark.parametrize("power", [False, True])
def test_library_compiles(tmp_path, name, power):
    icarus()
    path = verilog.write_verilog(library.cell(name), tmp_path)
    compile_verilog([path], tmp_path / "model.vvp", *(["USE_POWER_PINS"] if power else []))


def bench_text(cell, power):
    inputs = cell.inputs
    output = cell.outputs[0]
    connections = [f".{name}(vector[{len(inputs) - 1 - index}])" for index, name in enumerate(inputs)]
    connections.append(f".{output}({output})")
    supplies = []
    if power:
        for pin in cell.pins:
            if pin.use != "signal":
                supplies.append(f"    {'supply1' if pin.use == 'power' else 'supply0'} {pin.name.lower()};")
                connections.append(f".{pin.name}({pin.name.lower()})")
    return "\n".join([
        "`timescale 1ns / 1ps",
        "module testbench;",
        f"    reg  [{len(inputs) - 1}:0] vector;",
        f"    wire {output};",
        "    integer index;",
        *supplies,
        "",
        f"    {cell.name} dut ({', '.join(connections)});",
        "",
        "    initial begin",
        f"        for (index = 0; index < {2 ** len(inputs)}; index = index + 1) begin",
        "            vector = index;",
        f"            #1 $display(\"%b %b\", vector, {output});",
        "        end",
        "        $finish;",
        "    end",
        "endmodule",
        "",
    ])


@pytest.mark.parametrize("cell", [MAJ3, A21OI], ids=lambda cell: cell.name)
@pytest.mark.parametrize("power", [False, True])
def test_exhaustive_simulation(tmp_path, cell, power):
    icarus()
    delays = {(name, cell.outputs[0]): (0.05, 0.04) for name in cell.inputs}
    model = verilog.write_verilog(cell, tmp_path, delays)
    bench = tmp_path / "testbench.v"
    bench.write_text(bench_text(cell, power))
    compile_verilog([model, bench], tmp_path / "sim.vvp", *(["USE_POWER_PINS"] if power else []))

    result = subprocess.run(["vvp", "-n", str(tmp_path / "sim.vvp")], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    rows = [line.split() for line in result.stdout.splitlines() if line and line[0] in "01"]
    assert len(rows) == 2 ** len(cell.inputs)

    function = cell.functions[cell.outputs[0]]
    for vector, value in rows:
        values = {name: int(bit) for name, bit in zip(cell.inputs, vector)}
        assert value == str(reference(function, values)), f"{cell.name} at {vector}"
