# ======================================================================
# netlists.py   SPICE and Verilog readers of the LVS audit
# ======================================================================

import dataclasses
import re

from chelvo.lvs.files import LvsError, read_text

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
    parameters: tuple = ()  # (name, value) pairs as written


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
                parameters = tuple(tuple(word.split("=", 1)) for word in words[first:])
                current.elements.append(Element(card[0].upper(), words[0], tuple(nodes[:-1]), nodes[-1], number,
                                                parameters))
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
    connections: tuple = () # (pin, net as written, empty where unconnected)

    @property
    def unconnected(self):
        return tuple(pin for pin, net in self.connections if not net)


@dataclasses.dataclass
class Module:
    name: str
    ports: list             # one name a bit, a[0] for bit 0 of bus a
    instances: list
    line: int = 0
    nets: dict = dataclasses.field(default_factory=dict)   # net name: first line


NUMBER = r"\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+"
MARK   = r"[()\[\]{},;:.=#]"

VERILOG = re.compile(rf"""
    (?P<space>\s+|//[^\n]*|/\*.*?\*/)
  | (?P<word>\\\S+|[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>{NUMBER})
  | (?P<mark>{MARK})
""", re.VERBOSE | re.DOTALL)

DECLARATIONS = ("input", "output", "inout", "wire", "tri", "supply0", "supply1")

# Numbers and marks among the tokens of a connection
NOT_A_NAME = re.compile(f"{NUMBER}|{MARK}")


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
        """Tokens up to one of ends at bracket depth zero, returned; the end is not taken."""
        depth, skipped = 0, []
        while True:
            token = self.peek()
            if token is None:
                raise ValueError(f"line {self.line()}: file ends inside a statement")
            if depth == 0 and token in ends:
                return skipped
            depth += token in ("(", "[", "{")
            depth -= token in (")", "]", "}")
            if depth < 0:
                raise ValueError(f"line {self.line()}: unbalanced '{token}'")
            skipped.append((self.take(), self.tokens[self.position - 1][1]))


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
    first = tokens.line()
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

    widths, instances, nets = {}, [], {}

    def named(words):
        for word, line in words:
            if not NOT_A_NAME.fullmatch(word):
                nets.setdefault(word, line)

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
                named([(net, line)])
                if word != "wire":
                    widths[net] = bits
                if tokens.peek() != ",":
                    break
                tokens.take(",")
            tokens.take(";")
        elif word == "assign":
            named(tokens.skip_until(";"))
            tokens.take(";")
        elif re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", word):
            if tokens.peek() == "#":
                tokens.take("#")
                tokens.take("(")
                tokens.skip_until(")")
                tokens.take(")")
            instance = tokens.take()
            tokens.take("(")
            pins, connections = [], []
            while tokens.peek() != ")":
                if tokens.peek() == ".":
                    tokens.take(".")
                    pins.append(tokens.take())
                    tokens.take("(")
                    net = tokens.skip_until(")")
                    named(net)
                    connections.append((pins[-1], "".join(word for word, _ in net)))
                    tokens.take(")")
                else:
                    named(tokens.skip_until(",", ")"))
                if tokens.peek() != ")":
                    tokens.take(",")
            tokens.take(")")
            tokens.take(";")
            instances.append(Instance(word, instance, tuple(pins), line, tuple(connections)))
        else:
            raise ValueError(f"line {line}: cannot read a statement starting with '{word}'")
    tokens.take("endmodule")

    ports = []
    for port in header:
        if port not in widths:
            raise ValueError(f"port {port} of {name} has no direction")
        ports += [port if bit is None else f"{port}[{bit}]" for bit in widths[port]]
    return Module(name, ports, instances, first, nets)

