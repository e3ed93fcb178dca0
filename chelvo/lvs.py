# ======================================================================
# lvs.py   Audit of the routed block's device-level LVS
# ======================================================================

import argparse
import collections
import dataclasses
import json
import os
import pathlib
import re
import sys

from chelvo import gds, library

COMMAND = "python3 -m chelvo.lvs audit"
PREFIX  = "sky130_fd_pr__"

RULES = {
    1: "subcircuit sides differ",
    2: "repeated port name",
    3: "M card or short model name",
    4: "library cell ignored or flattened",
    5: "device models differ",
    6: "instance counts differ",
    7: "netgen reports a mismatch",
}

# netgen's final results that count as a match
MATCH = re.compile(r"Circuits match uniquely\.|Circuits match with \d+ symmetr(y|ies)\.")


class LvsError(Exception):
    """An input of the audit is missing, empty or cannot be read."""


@dataclasses.dataclass(frozen=True, order=True)
class Finding:
    rule: int
    cell: str
    detail: str

    def __str__(self):
        return f"{self.cell}: {RULES[self.rule]}: {self.detail}"


def read_text(path, what):
    path = pathlib.Path(path)
    if not path.is_file():
        raise LvsError(f"{path}: no such {what}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LvsError(f"{path}: cannot read {what} ({error})") from None
    if not text.strip():
        raise LvsError(f"{path}: empty {what}")
    return text


# ======================================================================
# SPICE netlists
# ======================================================================

@dataclasses.dataclass(frozen=True)
class Element:
    card: str               # X or M
    name: str
    nets: tuple
    model: str
    line: int


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list
    path: str
    line: int

    def devices(self, cells):
        return [element for element in self.elements if element.model not in cells]

    def instances(self, cells):
        return [element for element in self.elements if element.model in cells]


def spice_lines(text):
    """Logical lines with their first line number, continuations joined."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError(f"line {number}: continuation with no line before it")
            lines[-1][1].extend(stripped[1:].split())
        else:
            lines.append((number, stripped.split()))
    return lines


def read_spice(path, what="netlist"):
    """The subcircuits of a SPICE netlist of X devices and instances, by name."""
    text = read_text(path, what)
    subcircuits, current = {}, None
    try:
        for number, words in spice_lines(text):
            card = words[0].lower()
            if card == ".subckt":
                if current is not None:
                    raise ValueError(f"line {number}: .subckt inside {current.name}")
                if len(words) < 2:
                    raise ValueError(f"line {number}: .subckt without a name")
                if any("=" in word for word in words[2:]):
                    raise ValueError(f"line {number}: cannot read parameters of {words[1]}")
                current = Subcircuit(words[1], words[2:], [], str(path), number)
            elif card == ".ends":
                if current is None:
                    raise ValueError(f"line {number}: .ends without .subckt")
                if current.name in subcircuits:
                    raise ValueError(f"line {current.line}: subcircuit {current.name} defined twice")
                subcircuits[current.name] = current
                current = None
            elif card == ".end":
                break
            elif card[0] in "xm":
                if current is None:
                    raise ValueError(f"line {number}: element {words[0]} outside a subcircuit")
                first = next((index for index, word in enumerate(words) if "=" in word), len(words))
                nodes = words[1:first]
                if len(nodes) < 2 or any("=" not in word for word in words[first:]):
                    raise ValueError(f"line {number}: cannot read element {words[0]}")
                current.elements.append(Element(card[0].upper(), words[0], tuple(nodes[:-1]), nodes[-1], number))
            else:
                raise ValueError(f"line {number}: cannot read '{' '.join(words)[:60]}'")
        if current is not None:
            raise ValueError(f"line {current.line}: .subckt {current.name} has no .ends")
    except ValueError as error:
        raise LvsError(f"{path}: {error}") from None
    return subcircuits


def read_netlists(paths, what):
    """Subcircuits of several files, each name defined once."""
    found = {}
    for path in paths:
        for name, subcircuit in read_spice(path, what).items():
            if name in found:
                raise LvsError(f"{path}: subcircuit {name} is defined in {found[name].path} too")
            found[name] = subcircuit
    return found


# ======================================================================
# Verilog netlist
# ======================================================================

@dataclasses.dataclass(frozen=True)
class Instance:
    master: str
    name: str
    pins: tuple             # pin names of named connections
    line: int


@dataclasses.dataclass
class Module:
    name: str
    ports: list             # one name a bit, a[0] for bit 0 of bus a
    instances: list


VERILOG = re.compile(r"""
    (?P<space>\s+|//[^\n]*|/\*.*?\*/)
  | (?P<word>\\\S+|[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<mark>[()\[\]{},;:.=#])
""", re.VERBOSE | re.DOTALL)

DECLARATIONS = ("input", "output", "inout", "wire", "tri", "supply0", "supply1")


def verilog_tokens(text):
    tokens, position, line = [], 0, 1
    while position < len(text):
        match = VERILOG.match(text, position)
        if match is None:
            raise ValueError(f"line {line}: unexpected '{text[position]}'")
        if match.lastgroup != "space":
            tokens.append((match.group().lstrip("\\"), line))
        line += match.group().count("\n")
        position = match.end()
    return tokens


class Tokens:
    def __init__(self, tokens):
        self.tokens = tokens
        self.position = 0

    def peek(self):
        return self.tokens[self.position][0] if self.position < len(self.tokens) else None

    def line(self):
        return self.tokens[min(self.position, len(self.tokens) - 1)][1]

    def take(self, expected=None):
        if self.position >= len(self.tokens):
            raise ValueError(f"line {self.line()}: file ends inside a statement")
        token = self.tokens[self.position][0]
        if expected is not None and token != expected:
            raise ValueError(f"line {self.line()}: '{expected}' expected, '{token}' found")
        self.position += 1
        return token

    def skip_until(self, *ends):
        """Tokens up to one of ends at bracket depth zero; the end is not taken."""
        depth = 0
        while True:
            token = self.peek()
            if token is None:
                raise ValueError(f"line {self.line()}: file ends inside a statement")
            if depth == 0 and token in ends:
                return
            depth += token in ("(", "[", "{")
            depth -= token in (")", "]", "}")
            if depth < 0:
                raise ValueError(f"line {self.line()}: unbalanced '{token}'")
            self.take()


def read_verilog(path):
    """The one module of a flat gate-level netlist, as write_verilog writes it."""
    text = read_text(path, "Verilog netlist")
    modules = []
    try:
        tokens = Tokens(verilog_tokens(text))
        while tokens.peek() is not None:
            modules.append(verilog_module(tokens))
    except ValueError as error:
        raise LvsError(f"{path}: {error}") from None
    if len(modules) != 1:
        raise LvsError(f"{path}: {len(modules)} modules, expected the one module of a flat netlist")
    return modules[0]


def verilog_module(tokens):
    tokens.take("module")
    name = tokens.take()
    header = []
    if tokens.peek() == "(":
        tokens.take("(")
        while tokens.peek() != ")":
            header.append(tokens.take())
            if tokens.peek() == ",":
                tokens.take(",")
            elif tokens.peek() != ")":
                raise ValueError(f"line {tokens.line()}: cannot read the port list of {name}")
        tokens.take(")")
    tokens.take(";")

    widths, instances = {}, []
    while tokens.peek() != "endmodule":
        line = tokens.line()
        word = tokens.take()
        if word in DECLARATIONS:
            bits = [None]
            if tokens.peek() == "[":
                tokens.take("[")
                high = int(tokens.take())
                tokens.take(":")
                low = int(tokens.take())
                tokens.take("]")
                bits = list(range(high, low - 1, -1) if high >= low else range(high, low + 1))
            while True:
                net = tokens.take()
                if word != "wire":
                    widths[net] = bits
                if tokens.peek() != ",":
                    break
                tokens.take(",")
            tokens.take(";")
        elif word == "assign":
            tokens.skip_until(";")
            tokens.take(";")
        elif re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", word):
            if tokens.peek() == "#":
                tokens.take("#")
                tokens.take("(")
                tokens.skip_until(")")
                tokens.take(")")
            instance = tokens.take()
            tokens.take("(")
            pins = []
            while tokens.peek() != ")":
                if tokens.peek() == ".":
                    tokens.take(".")
                    pins.append(tokens.take())
                    tokens.take("(")
                    tokens.skip_until(")")
                    tokens.take(")")
                else:
                    tokens.skip_until(",", ")")
                if tokens.peek() != ")":
                    tokens.take(",")
            tokens.take(")")
            tokens.take(";")
            instances.append(Instance(word, instance, tuple(pins), line))
        else:
            raise ValueError(f"line {line}: cannot read a statement starting with '{word}'")
    tokens.take("endmodule")

    ports = []
    for port in header:
        if port not in widths:
            raise ValueError(f"port {port} of {name} has no direction")
        ports += [port if bit is None else f"{port}[{bit}]" for bit in widths[port]]
    return Module(name, ports, instances)


# ======================================================================
# netgen setup
# ======================================================================

@dataclasses.dataclass(frozen=True)
class Command:
    words: tuple
    lines: tuple            # line of each word

    @property
    def kind(self):
        if self.words[0] in ("ignore", "flatten", "equate") and len(self.words) > 1 \
                and re.fullmatch(r"[a-z]+", self.words[1]):
            return f"{self.words[0]} {self.words[1]}"
        return self.words[0]


def tcl_words(text, first_line=1):
    """The commands of a Tcl script, each word with braces and quotes taken off."""
    commands, words, lines = [], [], []
    position, line = 0, first_line

    def close(opening, closing, start):
        nonlocal position, line
        depth = 0
        while position < len(text):
            char = text[position]
            if char == "\\":
                line += text[position:position + 2].count("\n")
                position += 2
                continue
            line += char == "\n"
            position += 1
            if char == opening and opening != closing:
                depth += 1
            elif char == closing:
                if depth == 0:
                    return
                depth -= 1
        raise ValueError(f"line {start}: unbalanced '{opening}'")

    while position < len(text):
        char = text[position]
        if char in " \t":
            position += 1
        elif char == "\\" and text[position + 1:position + 2] == "\n":
            line += 1
            position += 2
        elif char in "\n;":
            if words:
                commands.append(Command(tuple(words), tuple(lines)))
                words, lines = [], []
            line += char == "\n"
            position += 1
        elif char == "#" and not words:
            while position < len(text) and text[position] != "\n":
                position += 1
        elif char in "{\"":
            start, begin = line, position + 1
            position += 1
            close("{" if char == "{" else '"', "}" if char == "{" else '"', start)
            words.append(text[begin:position - 1])
            lines.append(start)
        else:
            start, begin = line, position
            while position < len(text) and text[position] not in " \t\n;":
                if text[position] == "[":
                    position += 1
                    close("[", "]", line)
                elif text[position] == "\\":
                    position += 2
                else:
                    position += 1
            words.append(text[begin:position])
            lines.append(start)
    if words:
        commands.append(Command(tuple(words), tuple(lines)))
    return commands


def script_bodies(command):
    """The words of a control command that are scripts."""
    words = command.words
    if words[0] in ("foreach", "while", "for", "proc"):
        return [len(words) - 1] if len(words) > 2 else []
    if words[0] == "catch":
        return [1] if len(words) > 1 else []
    if words[0] != "if":
        return []
    bodies, index = [], 1
    while index < len(words):
        index += 1
        if index < len(words) and words[index] == "then":
            index += 1
        if index >= len(words):
            break
        bodies.append(index)
        index += 1
        if index < len(words) and words[index] == "elseif":
            index += 1
            continue
        if index < len(words) and words[index] == "else":
            index += 1
        if index < len(words):
            bodies.append(index)
        break
    return bodies


def read_setup(path):
    """Every command of the setup, those inside loops and conditions included."""
    text = read_text(path, "netgen setup")

    def walk(script, first_line):
        found = []
        for command in tcl_words(script, first_line):
            found.append(command)
            for index in script_bodies(command):
                found += walk(command.words[index], command.lines[index])
        return found

    try:
        return walk(text, 1)
    except ValueError as error:
        raise LvsError(f"{path}: {error}") from None


# ======================================================================
# netgen report and log
# ======================================================================

@dataclasses.dataclass(frozen=True)
class Contents:
    side: int
    circuit: str
    nets: int | None
    pins: int               # disconnected pins
    line: int


@dataclasses.dataclass
class Log:
    verdict: str
    contents: list
    lines: list


def read_json(path, top):
    """netgen's JSON report: one entry a circuit pair, the top among them."""
    text = read_text(path, "netgen JSON report")
    try:
        entries = json.loads(text)
    except json.JSONDecodeError as error:
        raise LvsError(f"{path}: not JSON ({error})") from None
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise LvsError(f"{path}: not a list of circuit pairs")
    for entry in entries:
        if "name" not in entry:
            continue
        name = entry["name"]
        if not (isinstance(name, list) and len(name) == 2 and all(isinstance(item, str) for item in name)):
            raise LvsError(f"{path}: circuit pair with a name that is not two strings")
        missing = [key for key in ("devices", "nets", "badnets", "badelements") if key not in entry]
        if missing:
            raise LvsError(f"{path}: circuit {name[0]} lacks {', '.join(missing)}")
        for key in ("devices", "nets", "pins"):
            if key in entry and not (isinstance(entry[key], list) and len(entry[key]) in (0, 2)):
                raise LvsError(f"{path}: {key} of circuit {name[0]} is not a pair of sides")
        for key in ("badnets", "badelements", "properties"):
            if key in entry and not isinstance(entry[key], list):
                raise LvsError(f"{path}: {key} of circuit {name[0]} is not a list")
        if not all(isinstance(count, int) for count in entry["nets"]):
            raise LvsError(f"{path}: nets of circuit {name[0]} are not counts")
        for side in entry["devices"]:
            if not isinstance(side, list) or not all(isinstance(item, list) and len(item) == 2
                                                     and isinstance(item[1], int) for item in side):
                raise LvsError(f"{path}: devices of circuit {name[0]} are not model and count pairs")
    if not any(entry.get("name") == [top, top] for entry in entries):
        raise LvsError(f"{path}: no circuit pair for the top {top}")
    return entries


CONTENTS = re.compile(r"Contents of circuit ([12]):\s+Circuit:\s+'([^']+)'")
NETS     = re.compile(r"Circuit contains (\d+) nets(?:, and (\d+) disconnected pins?)?")
RESULT   = re.compile(r"(?:Final result|Result):\s*(.*)")

PLACEHOLDER = re.compile(r"Creating placeholder cell definition for module (\S+?)\.?$")
REPLACED    = re.compile(r"Verilog placeholder (\S+) replaced by SPICE definition")
NOFLATTEN   = re.compile(r"Will not flatten (instances of \S+ in file \S+|these subcells:( \S+)*)$")
UNMATCHED   = re.compile(r"Flattening unmatched subcell (\S+) in circuit (\S+) \((\d+)\)\((\d+) instances?\)$")


def read_log(path, what="netgen log"):
    """netgen's console log or comparison output: its final result and the circuit contents it printed."""
    text = read_text(path, what)
    lines = text.splitlines()
    verdict, contents = None, []
    for number, line in enumerate(lines, 1):
        stripped = line.strip()
        if match := CONTENTS.match(stripped):
            contents.append(Contents(int(match[1]), match[2], None, 0, number))
        elif (match := NETS.match(stripped)) and contents and contents[-1].nets is None:
            contents[-1] = dataclasses.replace(contents[-1], nets=int(match[1]), pins=int(match[2] or 0))
        elif match := RESULT.match(stripped):
            following = [later.strip() for later in lines[number:] if later.strip()]
            verdict = match[1].strip() or (following[0] if following else "")
    if not verdict:
        raise LvsError(f"{path}: no final result of netgen")
    return Log(verdict, contents, lines)


# ======================================================================
# Inputs
# ======================================================================

@dataclasses.dataclass
class Inputs:
    layout: dict            # hierarchical extraction, by subcircuit
    alone: dict             # device-less cells extracted alone
    source: Module
    schematics: dict
    placements: collections.Counter
    setup: list
    netgen: list
    log: Log
    comparison: Log
    files: dict             # input kind: paths as given

    @property
    def top(self):
        return self.source.name

    @property
    def cells(self):
        """Names that are subcircuits, not devices."""
        return (set(self.layout) | set(self.alone) | set(self.schematics) | set(library.CELLS)
                | {instance.master for instance in self.source.instances})

    def is_library(self, name):
        return name != self.top and (name in self.cells or name.startswith(library.LIBRARY + "__"))

    def is_empty(self, name):
        """Declared by the library to hold no device."""
        return name in library.CELLS and library.CELLS[name].empty


def read_inputs(layout, alone, source, schematics, gds_path, setup, netgen, log, comparison):
    if not pathlib.Path(alone).is_dir():
        raise LvsError(f"{alone}: no such folder of alone extractions")
    alone_files = sorted(pathlib.Path(alone).glob("*.spice"))
    if not alone_files:
        raise LvsError(f"{alone}: no alone extraction (CELL.spice) in the folder")
    module = read_verilog(source)
    extracted = read_spice(layout, "layout netlist")
    if module.name not in extracted:
        raise LvsError(f"{layout}: no subcircuit for the top {module.name}")
    try:
        placed = gds.placements(gds_path, module.name)
    except gds.GdsError as error:
        raise LvsError(str(error)) from None
    return Inputs(
        layout=extracted,
        alone=read_netlists(alone_files, "alone extraction"),
        source=module,
        schematics=read_netlists(schematics, "schematic"),
        placements=placed,
        setup=read_setup(setup),
        netgen=read_json(netgen, module.name),
        log=read_log(log),
        comparison=read_log(comparison, "netgen comparison output"),
        files={"Layout netlist": [str(layout)],
               "Alone extractions": [os.path.join(str(alone), path.name) for path in alone_files],
               "Source netlist": [str(source)],
               "Schematics": [str(path) for path in schematics],
               "GDS": [str(gds_path)],
               "netgen setup": [str(setup)],
               "netgen JSON": [str(netgen)],
               "netgen log": [str(log)],
               "netgen comparison": [str(comparison)]})


# ======================================================================
# Rule 1: subcircuit sides
# ======================================================================

def masters(inputs):
    return collections.Counter(instance.master for instance in inputs.source.instances)


def layout_side(inputs, name):
    """The layout subcircuit that stands for a master, and where it was read."""
    schematic = inputs.schematics.get(name)
    if name in inputs.layout or (schematic is not None and schematic.elements):
        return inputs.layout.get(name), "layout netlist"
    return inputs.alone.get(name), "alone extraction"


def compare_ports(cell, schematic, extracted, where):
    if len(schematic.ports) != len(extracted.ports):
        return [Finding(1, cell, f"{len(schematic.ports)} ports in the schematic against "
                                 f"{len(extracted.ports)} in the {where}")]
    if set(schematic.ports) != set(extracted.ports):
        only_source = sorted(set(schematic.ports) - set(extracted.ports))
        only_layout = sorted(set(extracted.ports) - set(schematic.ports))
        return [Finding(1, cell, f"ports differ by name: {' '.join(only_source)} in the schematic only, "
                                 f"{' '.join(only_layout)} in the {where} only")]
    return []


def check_sides(inputs):
    found = []
    for name in sorted(masters(inputs)):
        schematic = inputs.schematics.get(name)
        extracted, where = layout_side(inputs, name)
        if schematic is None and extracted is None:
            found.append(Finding(1, name, "no schematic and no extracted subcircuit, so netgen "
                                          "would compare two placeholders"))
            continue
        if schematic is None:
            found.append(Finding(1, name, f"missing on the source side: no schematic, while the {where} "
                                          f"holds it, so netgen would make a placeholder"))
            continue
        if extracted is None:
            found.append(Finding(1, name, f"missing on the layout side: not in the {where}"))
            continue
        held = {"schematic": len(schematic.elements), where: len(extracted.elements)}
        if (held["schematic"] == 0) != (held[where] == 0):
            empty, full = sorted(held, key=held.get)
            found.append(Finding(1, name, f"empty on one side only: no element in the {empty}, "
                                          f"{held[full]} in the {full}"))
        elif (held["schematic"] == 0) != inputs.is_empty(name):
            found.append(Finding(1, name, f"no element in the schematic and the {where}, but the library "
                                          f"does not declare it empty" if held["schematic"] == 0 else
                                          f"declared empty in the library, but {held['schematic']} elements "
                                          f"in the schematic and {held[where]} in the {where}"))
        found += compare_ports(name, schematic, extracted, where)
        if where == "alone extraction" and name in inputs.layout:
            found += compare_ports(name, schematic, inputs.layout[name], "layout netlist")

        # Verilog pins that the schematic lacks
        extra = sorted({pin for instance in inputs.source.instances if instance.master == name
                        for pin in instance.pins} - set(schematic.ports))
        if extra:
            found.append(Finding(1, name, f"instances in the source connect {' '.join(extra)}, "
                                          f"which the schematic lacks"))

    # Top ports
    layout_top = inputs.layout[inputs.top]
    if len(layout_top.ports) != len(inputs.source.ports) or set(layout_top.ports) != set(inputs.source.ports):
        only_source = sorted(set(inputs.source.ports) - set(layout_top.ports))
        only_layout = sorted(set(layout_top.ports) - set(inputs.source.ports))
        found.append(Finding(1, inputs.top, f"{len(inputs.source.ports)} ports in the source against "
                                            f"{len(layout_top.ports)} in the layout netlist "
                                            f"(source only: {' '.join(only_source) or 'none'}; "
                                            f"layout only: {' '.join(only_layout) or 'none'})"))

    # Placeholders that netgen made and no schematic replaced
    replaced = placeholders(inputs.log, REPLACED)
    for name in placeholders(inputs.log, PLACEHOLDER):
        if name not in replaced:
            found.append(Finding(1, name, "netgen made a placeholder for it from the Verilog and "
                                          "read no schematic in its place (log)"))
    return found + check_contents(inputs.log)


def placeholders(log, pattern):
    return [match[1] for line in log.lines if (match := pattern.match(line.strip()))]


def check_contents(log):
    """Circuit pairs whose net or pin counts differ in netgen's log, or that it
    printed for one side only."""
    found, index, contents = [], 0, log.contents
    while index < len(contents):
        first = contents[index]
        second = contents[index + 1] if index + 1 < len(contents) else None
        if first.side == 1 and second and second.side == 2 and second.circuit == first.circuit:
            if (first.nets, first.pins) != (second.nets, second.pins):
                found.append(Finding(1, first.circuit,
                                     f"netgen read {first.nets} nets and {first.pins} disconnected pins in "
                                     f"the layout against {second.nets} nets and {second.pins} in the source "
                                     f"(log line {first.line})"))
            index += 2
        else:
            sides = {1: "layout", 2: "source"}
            found.append(Finding(1, first.circuit, f"netgen printed its contents for the {sides[first.side]} "
                                                   f"only (log line {first.line})"))
            index += 1
    return found


# ======================================================================
# Rules 2 and 3: subcircuit lines and device cards
# ======================================================================

def every_subcircuit(inputs):
    for group in (inputs.layout, inputs.alone, inputs.schematics):
        yield from group.values()


def check_repeats(inputs):
    found = []
    for subcircuit in every_subcircuit(inputs):
        repeated = sorted(name for name, count in collections.Counter(subcircuit.ports).items() if count > 1)
        if repeated:
            found.append(Finding(2, subcircuit.name, f"{' '.join(repeated)} more than once on the .subckt "
                                                     f"line ({subcircuit.path} line {subcircuit.line})"))
    return found


def check_cards(inputs):
    found, cells = [], inputs.cells
    for subcircuit in every_subcircuit(inputs):
        for element in subcircuit.elements:
            where = f"{subcircuit.path} line {element.line}"
            if element.card == "M":
                found.append(Finding(3, subcircuit.name, f"M card {element.name} ({where})"))
            if element.model not in cells and not element.model.startswith(PREFIX):
                found.append(Finding(3, subcircuit.name, f"{element.name} uses model {element.model}, "
                                                         f"which lacks the {PREFIX} prefix ({where})"))
    return found


# ======================================================================
# Rule 4: ignored and flattened cells
# ======================================================================

def check_setup(inputs, path):
    found = []
    for command in inputs.setup:
        where = f"{path} line {command.lines[0]}"
        if command.words[0] == "source":
            found.append(Finding(4, inputs.top, f"the setup sources {command.words[-1]}, which the audit "
                                                f"does not read ({where})"))
        if command.words[0] not in ("ignore", "flatten") or len(command.words) < 2:
            continue
        target = command.words[-1].split()[-1] if command.words[-1].split() else ""
        if "$" in target or "[" in target:
            found.append(Finding(4, target, f"'{command.kind}' of a class named through a substitution, "
                                            f"which may be any library cell ({where})"))
        elif inputs.is_library(target):
            found.append(Finding(4, target, f"'{command.kind}' in the setup ({where})"))
    return found


def unmatched_flatten(inputs, match):
    """Why netgen may not drop the instances of a subcell that the layout netlist lacks.

    Magic writes no subcircuit and no instance of a cell without devices,
    so netgen flattens the source's taps and fills away. That is accepted
    only for a cell that the library declares empty, whose schematic
    replaced the Verilog placeholder, and only for every instance of the
    Verilog at once."""
    cell, circuit, side, count = match[1], match[2], match[3], int(match[4])
    placed = masters(inputs)[cell]
    reasons = [
        (not inputs.is_empty(cell), "the library does not declare it empty"),
        (side != "1", f"side ({side}) is not the source (1)"),
        (circuit != inputs.top, f"circuit {circuit} is not the top {inputs.top}"),
        (count != placed, f"flattens {count} where the Verilog places {placed}"),
        (cell not in placeholders(inputs.log, REPLACED), "no schematic replaced its Verilog placeholder (log)"),
        (cell in inputs.layout, "the layout netlist holds it"),
    ]
    return [reason for failed, reason in reasons if failed]


def check_log_actions(inputs):
    found = []
    for what, log in (("netgen log", inputs.log), ("netgen comparison output", inputs.comparison)):
        for number, line in enumerate(log.lines, 1):
            line = line.strip()
            lowered = line.lower()
            if not any(word in lowered for word in ("flatten", "ignor", "black box")) or NOFLATTEN.match(line):
                continue
            reasons = []
            if match := UNMATCHED.match(line):
                reasons = unmatched_flatten(inputs, match)
                if not reasons:
                    continue
            for word in sorted(set(re.split(r"[\s'\"(),:;]+", line))):
                if word and inputs.is_library(word):
                    because = f" ({', '.join(reasons)})" if reasons else ""
                    found.append(Finding(4, word, f"{what} line {number}: {line}{because}"))
    return found


def accepted_flattens(inputs):
    return [line.strip() for line in inputs.comparison.lines + inputs.log.lines
            if (match := UNMATCHED.match(line.strip())) and not unmatched_flatten(inputs, match)]


# ======================================================================
# Rule 5: device models per cell
# ======================================================================

def model_counts(inputs):
    """Device models counted in each cell, layout and source, for every master and the top."""
    cells, counts = inputs.cells, {}
    for name in sorted(masters(inputs)):
        schematic = inputs.schematics.get(name)
        extracted, _ = layout_side(inputs, name)
        if schematic is None or extracted is None:
            continue
        counts[name] = (collections.Counter(device.model for device in extracted.devices(cells)),
                        collections.Counter(device.model for device in schematic.devices(cells)))
    top = collections.Counter(device.model for device in inputs.layout[inputs.top].devices(cells))
    counts[inputs.top] = (top, collections.Counter())
    return counts


def check_models(inputs):
    found = []
    for name, (layout, source) in model_counts(inputs).items():
        if layout == source:
            continue
        differences = [f"{model} {layout[model]} in the layout, {source[model]} in the source"
                       for model in sorted(set(layout) | set(source)) if layout[model] != source[model]]
        found.append(Finding(5, name, "; ".join(differences)))
    return found


# ======================================================================
# Rule 6: instances per master
# ======================================================================

def instance_counts(inputs):
    """Source count, layout count and the layout count's origin of every master.

    Magic writes no instance of a cell without devices, so such a master is
    counted in the GDS hierarchy, where every placement is kept."""
    source = masters(inputs)
    listed = collections.Counter(element.model for element in inputs.layout[inputs.top].instances(inputs.cells))
    placed = {name: count for name, count in inputs.placements.items()
              if inputs.is_library(name) and name not in inputs.layout}
    rows = {}
    for name in sorted(set(source) | set(listed) | set(placed)):
        if name in inputs.layout:
            rows[name] = (source[name], listed[name], "netlist")
        else:
            rows[name] = (source[name], placed.get(name, 0), "GDS hierarchy")
    return rows


def check_counts(inputs):
    return [Finding(6, name, f"{source} in the source, {layout} in the layout ({origin})")
            for name, (source, layout, origin) in instance_counts(inputs).items() if source != layout]


# ======================================================================
# Rule 7: netgen's report
# ======================================================================

def device_totals(side):
    totals = collections.Counter()
    for model, count in side:
        if not model.startswith("(no matching"):
            totals[model] += count
    return totals


def pins_differ(pins):
    if len(pins) != 2 or len(pins[0]) != len(pins[1]):
        return True
    return any(str(first).lower() != str(second).lower() or str(first).startswith("(no matching")
               for first, second in zip(*pins))


def check_netgen(inputs):
    found = []
    for entry in inputs.netgen:
        cell = entry["name"][0] if "name" in entry else "device class"
        if "name" in entry:
            layout, source = (device_totals(side) for side in entry["devices"])
            if layout != source:
                differences = [f"{model} {layout[model]} against {source[model]}"
                               for model in sorted(set(layout) | set(source)) if layout[model] != source[model]]
                found.append(Finding(7, cell, f"netgen counts devices {'; '.join(differences)} (JSON devices)"))
            if entry["nets"] and entry["nets"][0] != entry["nets"][1]:
                found.append(Finding(7, cell, f"netgen counts {entry['nets'][0]} nets in the layout against "
                                              f"{entry['nets'][1]} in the source (JSON nets)"))
            for key, what in (("badnets", "nets"), ("badelements", "devices")):
                if entry[key]:
                    found.append(Finding(7, cell, f"netgen lists {len(entry[key])} groups of unmatched "
                                                  f"{what} (JSON {key})"))
            if entry.get("properties"):
                found.append(Finding(7, cell, f"netgen lists {len(entry['properties'])} property errors "
                                              f"(JSON properties)"))
        if entry.get("pins") and pins_differ(entry["pins"]):
            found.append(Finding(7, cell, "netgen's pin lists differ (JSON pins)"))

    for what, log in (("log", inputs.log), ("comparison output", inputs.comparison)):
        if not MATCH.fullmatch(log.verdict):
            found.append(Finding(7, inputs.top, f"netgen's final result is '{log.verdict}' ({what})"))
    for number, line in enumerate(inputs.log.lines, 1):
        if line.startswith("Error"):
            found.append(Finding(7, inputs.top, f"netgen log line {number}: {line.strip()}"))
    return found


# ======================================================================
# Audit and report
# ======================================================================

def audit(inputs, setup_path):
    findings = (check_sides(inputs) + check_repeats(inputs) + check_cards(inputs)
                + check_setup(inputs, setup_path) + check_log_actions(inputs)
                + check_models(inputs) + check_counts(inputs) + check_netgen(inputs))
    return sorted(set(findings))


def counted(findings):
    return f"{len(findings)} finding{'' if len(findings) == 1 else 's'}"


def report(inputs, findings):
    lines = [f"Generated by {COMMAND}. Do not edit.", ""]

    lines += ["1. Inputs read", ""]
    for kind, paths in inputs.files.items():
        for index, path in enumerate(paths):
            lines.append(f"  {kind if index == 0 else '':<20}{path}")

    lines += ["", "2. Instances per master", "",
              f"  {'Master':<28}{'Source':>8}{'Layout':>8}  Layout count from"]
    rows = instance_counts(inputs)
    for name, (source, layout, origin) in rows.items():
        lines.append(f"  {name:<28}{source:>8}{layout:>8}  {origin}")
    lines.append(f"  {'Total':<28}{sum(row[0] for row in rows.values()):>8}"
                 f"{sum(row[1] for row in rows.values()):>8}")

    lines += ["", "3. Device models per cell", "",
              f"  {'Cell':<28}{'Model':<32}{'Layout':>8}{'Source':>8}"]
    for name, (layout, source) in model_counts(inputs).items():
        for model in sorted(set(layout) | set(source)):
            lines.append(f"  {name:<28}{model:<32}{layout[model]:>8}{source[model]:>8}")

    lines += ["", "4. Cells without devices, extracted alone", "",
              f"  {'Cell':<28}{'Alone ports':<28}Schematic ports"]
    for name in sorted(masters(inputs)):
        schematic = inputs.schematics.get(name)
        if schematic is None or schematic.elements:
            continue
        alone = inputs.alone.get(name)
        ports = " ".join(alone.ports) if alone else "(none)"
        lines.append(f"  {name:<28}{ports:<28}{' '.join(schematic.ports)}")

    lines += ["", "5. Setup commands", "", f"  {'Command':<28}{'Count':>8}"]
    for kind, count in sorted(collections.Counter(command.kind for command in inputs.setup).items()):
        lines.append(f"  {kind:<28}{count:>8}")

    top = next(entry for entry in inputs.netgen if entry.get("name") == [inputs.top, inputs.top])
    devices = [sum(device_totals(side).values()) for side in top["devices"]]
    nets = top["nets"] if len(top["nets"]) == 2 else ["-", "-"]
    lines += ["", "6. netgen", "",
              f"  Final result: {inputs.log.verdict}",
              f"  {'Top ' + inputs.top:<28}{'Layout':>8}{'Source':>8}",
              f"  {'Devices':<28}{devices[0] if devices else '-':>8}{devices[1] if devices else '-':>8}",
              f"  {'Nets':<28}{nets[0]:>8}{nets[1]:>8}", "",
              "  Accepted flattens of cells declared empty:"]
    lines += [f"    {line}" for line in accepted_flattens(inputs)] or ["    none"]

    lines += ["", "7. Findings", ""]
    lines += [f"  {finding}" for finding in findings] or ["  none"]
    lines += ["", f"Result: {'FAIL' if findings else 'PASS'}, {counted(findings)}"]
    return "\n".join(lines) + "\n"


# ======================================================================
# Command line
# ======================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m chelvo.lvs",
                                     description="Own checks on the block's device-level LVS.")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("audit", help="audit the extracted and source netlists and netgen's report")
    run.add_argument("--layout", default="build/lvs/chelvo_block.spice",
                     help="Magic's hierarchical netlist of the block")
    run.add_argument("--alone", default="build/lvs/alone", help="folder of cells extracted alone (CELL.spice)")
    run.add_argument("--source", default="build/block/final.v", help="the routed block's Verilog netlist")
    run.add_argument("--schematics", nargs="+", required=True, help="the cells' schematics")
    run.add_argument("--gds", default="build/block/final.gds", help="the routed block's GDS")
    run.add_argument("--setup", default="netgen/chelvo_setup.tcl", help="netgen setup")
    run.add_argument("--json", default="build/lvs/chelvo_block.json", help="netgen's JSON report")
    run.add_argument("--log", default="build/lvs/netgen.log", help="netgen's console log")
    run.add_argument("--comparison", default="build/lvs/chelvo_block.out", help="netgen's comparison output")
    run.add_argument("--report", type=pathlib.Path, default=pathlib.Path("build/reports/lvs_audit.txt"),
                     help="report to write")
    args = parser.parse_args(argv)

    # A run that cannot read every input leaves no report, so that no earlier one stands for it
    args.report.unlink(missing_ok=True)
    try:
        inputs = read_inputs(args.layout, args.alone, args.source, args.schematics, args.gds,
                             args.setup, args.json, args.log, args.comparison)
    except LvsError as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 2

    findings = audit(inputs, args.setup)
    args.report.parent.mkdir(parents=True, exist_ok=True)
    args.report.write_text(report(inputs, findings))
    for finding in findings:
        print(finding)
    counts = instance_counts(inputs)
    state = f"FAIL, {counted(findings)}" if findings else "pass"
    print(f"{COMMAND}: {state}; {len(counts)} masters, {sum(row[0] for row in counts.values())} instances; "
          f"netgen: {inputs.log.verdict} Report in {args.report}")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main())
