# ======================================================================
# rules.py   Rules of the LVS audit
# ======================================================================

import collections
import dataclasses
import os
import pathlib
import re

from chelvo import library
from chelvo.lvs.netgen import NOFLATTEN, PLACEHOLDER, REPLACED, UNMATCHED

PREFIX = "sky130_fd_pr__"

RULES = {
    1: "subcircuit sides differ",
    2: "repeated port name, or names equal but for case",
    3: "M card or short model name",
    4: "setup refused, or a library cell ignored or flattened",
    5: "device models differ",
    6: "instance counts differ",
    7: "netgen reports a mismatch",
    8: "netgen compared other than the netlists hold",
}

# netgen's final results that count as a match
MATCH = re.compile(r"Circuits match uniquely\.|Circuits match with \d+ symmetr(y|ies)\.")


@dataclasses.dataclass(frozen=True, order=True)
class Finding:
    rule: int
    cell: str
    detail: str

    def __str__(self):
        return f"{self.cell}: {RULES[self.rule]}: {self.detail}"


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

        # Verilog pins that the schematic lacks, and schematic ports that an instance leaves out
        extra = sorted({pin for instance in inputs.source.instances if instance.master == name
                        for pin in instance.pins} - set(schematic.ports))
        if extra:
            found.append(Finding(1, name, f"instances in the source connect {' '.join(extra)}, "
                                          f"which the schematic lacks"))
        found += missing_pins(inputs, name, schematic)

    # Top ports, a port repeated in the Verilog being rule 2's
    layout_top = inputs.layout[inputs.top]
    if len(layout_top.ports) != len(set(inputs.source.ports)) or set(layout_top.ports) != set(inputs.source.ports):
        only_source = sorted(set(inputs.source.ports) - set(layout_top.ports))
        only_layout = sorted(set(layout_top.ports) - set(inputs.source.ports))
        found.append(Finding(1, inputs.top, f"{len(set(inputs.source.ports))} ports in the source against "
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


# Supply pins by name, for a cell that the library does not list
SUPPLY_USES = {"VGND": "ground", "VNB": "ground", "VPB": "power", "VPWR": "power"}


def pin_use(master, pin):
    cell = library.CELLS.get(master)
    uses = {entry.name: entry.use for entry in cell.pins} if cell else SUPPLY_USES
    return uses.get(pin, "signal")


def named_instances(instances):
    """How many instances, and the first five of them by name and line."""
    names = ", ".join(f"{instance.name} (line {instance.line})" for instance in instances[:5])
    more = f" and {len(instances) - 5} more" if len(instances) > 5 else ""
    return f"{len(instances)} instance{'s' if len(instances) > 1 else ''}", f"{names}{more}"


def missing_pins(inputs, name, schematic):
    """Instances without a pin of the schematic, or with a supply pin that is named and left open."""
    gaps = collections.defaultdict(list)
    for instance in inputs.source.instances:
        if instance.master != name:
            continue
        absent = [port for port in schematic.ports if port not in instance.pins]
        open_supply = [pin for pin in instance.unconnected if pin_use(name, pin) != "signal"]
        for pin in absent:
            gaps[(pin, "no")].append(instance)
        for pin in open_supply:
            gaps[(pin, "an unconnected")].append(instance)
    found = []
    for (pin, how), instances in sorted(gaps.items()):
        count, names = named_instances(instances)
        found.append(Finding(1, name, f"missing pin: {count} in the source with {how} pin {pin}: {names}"))
    return found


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


def same_but_case(names):
    groups = collections.defaultdict(set)
    for name in names:
        groups[name.lower()].add(name)
    return [sorted(group) for _, group in sorted(groups.items()) if len(group) > 1]


def check_repeats(inputs):
    """Names repeated in a port list, and names that differ only in case.
    netgen reads the Verilog without case once it has read a SPICE file, and
    SPICE has no case, so two such nets of one netlist are joined."""
    found = []
    for group in same_but_case(list(inputs.source.nets) + inputs.source.ports):
        found.append(Finding(2, inputs.top, f"nets {' and '.join(group)} of the source differ only in case, and "
                                            f"netgen joins them (source line {inputs.source.nets.get(group[0], 0)})"))
    for subcircuit in every_subcircuit(inputs):
        names = set(subcircuit.ports) | {net for element in subcircuit.elements for net in element.nets}
        for group in same_but_case(names):
            found.append(Finding(2, subcircuit.name, f"nets {' and '.join(group)} differ only in case, and netgen "
                                                     f"joins them ({subcircuit.path} line {subcircuit.line})"))
    repeated = sorted(name for name, count in collections.Counter(inputs.source.ports).items() if count > 1)
    if repeated:
        found.append(Finding(2, inputs.top, f"{' '.join(repeated)} more than once in the port list of module "
                                            f"{inputs.top} (source line {inputs.source.line})"))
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
# Rule 4: the setup, and ignored and flattened cells
# ======================================================================

# Literal commands that the setup may hold, as netgen reads it
FETS       = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")
CIRCUITS   = ("-circuit1", "-circuit2")
JUNCTIONS  = {"ad", "as", "pd", "ps"}
MERGING    = {"l critical", "w add"}
TOLERANCE  = 1e-4           # greatest relative tolerance on w and l
SKIPPED    = re.compile(r"Error (\S+):(\d+) \(ignoring\),\s*(.*)$")
SETUP_ERRORS = "There were errors reading the setup file"
READING    = re.compile(r"Reading setup file (.+)$")
PERMUTED   = re.compile(r"Model (\S+) pin (\S+) == (\S+)$")


def fet_class(word):
    parts = word.split()
    return len(parts) == 2 and parts[0] in CIRCUITS and parts[1] in FETS


def tolerances(words):
    """True for tolerances of w and l, each named once, none above TOLERANCE."""
    keys = []
    for word in words:
        parts = word.split()
        if len(parts) != 2 or parts[0] not in ("w", "l"):
            return False
        try:
            value = float(parts[1])
        except ValueError:
            return False
        if not 0 <= value <= TOLERANCE:
            return False
        keys.append(parts[0])
    return bool(keys) and len(keys) == len(set(keys))


def refusal(command):
    """Why the audit does not accept a command of the setup, or None."""
    words, kind = command.words, command.kind
    if not all(command.literal):
        return f"'{kind}' with a command or variable substitution, which the audit does not follow"
    if words == ("property", "parallel", "none"):
        return None
    if words[0] not in ("permute", "property") or len(words) < 3 or not fet_class(words[1]):
        return f"'{kind}' in the setup, which is not on the audit's list of literal commands"
    device, rest = " ".join(words[1].split()), words[2:]
    if words[0] == "permute":
        if sorted(rest) == ["1", "3"]:
            return None
        return (f"'permute' of {device} pins {' '.join(rest)}, where only its drain and source (1 3) "
                f"may be permuted")
    merging = {" ".join(word.split()) for word in rest[1:]}
    accepted = (rest == ("parallel", "enable")
                or (rest[0] == "parallel" and len(rest) == 3 and merging == MERGING)
                or (rest[0] == "tolerance" and tolerances(rest[1:]))
                or (rest[0] == "delete" and len(rest) > 1 and set(rest[1:]) <= JUNCTIONS
                    and len(set(rest[1:])) == len(rest) - 1))
    if accepted:
        return None
    return (f"'property {' '.join(rest)}' of {device} in the setup, which is not on the audit's list "
            f"(parallel enable; parallel {{l critical}} {{w add}}; tolerance of w and l up to {TOLERANCE:g}; "
            f"delete of ad as pd ps)")


def check_setup(inputs, path):
    found = []
    for command in inputs.setup:
        problem = refusal(command)
        if problem is None:
            continue
        named = [name for word in command.words[1:] for name in re.findall(r"[\w$]+", word)
                 if inputs.is_library(name)]
        found.append(Finding(4, named[0] if named else inputs.top, f"{problem} ({path} line {command.lines[0]})"))

    # Lines of the setup that netgen could not run
    skipped = False
    for number, line in enumerate(inputs.log.lines, 1):
        if match := SKIPPED.match(line.strip()):
            skipped = True
            found.append(Finding(4, inputs.top, f"netgen skipped setup line {match[2]}: {match[3]} "
                                                f"(netgen log line {number})"))
    if not skipped and any(SETUP_ERRORS in line for line in inputs.log.lines):
        found.append(Finding(4, inputs.top, f"netgen says '{SETUP_ERRORS}' and names no line"))
    return found + check_setup_read(inputs, path)


def check_setup_read(inputs, path):
    """The setup that netgen read is the audited one, and every pin that
    netgen permuted, from the setup or from any other script, is on the list."""
    found = []
    read = [(number, match[1].strip()) for number, line in enumerate(inputs.log.lines, 1)
            if (match := READING.match(line.strip()))]
    if len(read) != 1:
        found.append(Finding(4, inputs.top, f"netgen's log names {len(read)} setup files, where it must read "
                                            f"the audited {path} once"))
    for number, logged in read:
        where = pathlib.Path(inputs.netgen_folder) / logged
        if not (where.is_file() and os.path.samefile(where, path)):
            found.append(Finding(4, inputs.top, f"netgen read the setup {logged}, which is not the audited {path} "
                                                f"(netgen log line {number})"))
    for number, line in enumerate(inputs.log.lines, 1):
        match = PERMUTED.match(line.strip())
        if match and not (match[1] in FETS and {match[2], match[3]} == {"1", "3"}):
            named = match[1] if inputs.is_library(match[1]) else inputs.top
            found.append(Finding(4, named, f"netgen permuted pins {match[2]} and {match[3]} of {match[1]}, which "
                                           f"is not on the audit's list (netgen log line {number}: {line.strip()})"))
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
    """Lines of either log that drop a library cell. A line that netgen
    repeats, once for every instance say, is one finding with its count."""
    repeats = collections.defaultdict(list)
    for what, log in (("netgen log", inputs.log), ("netgen comparison output", inputs.comparison)):
        for number, line in enumerate(log.lines, 1):
            line = line.strip()
            lowered = line.lower()
            if not any(word in lowered for word in ("flatten", "ignor", "black box")) or NOFLATTEN.match(line) \
                    or SKIPPED.match(line):
                continue
            reasons = []
            if match := UNMATCHED.match(line):
                reasons = unmatched_flatten(inputs, match)
                if not reasons:
                    continue
            for word in sorted(set(re.split(r"[\s'\"(),:;]+", line))):
                if word and inputs.is_library(word):
                    because = f" ({', '.join(reasons)})" if reasons else ""
                    repeats[(word, what, f"{line}{because}")].append(number)
    found = []
    for (word, what, text), numbers in repeats.items():
        where = (f"{what} line {numbers[0]}" if len(numbers) == 1 else
                 f"{what} lines {', '.join(map(str, numbers[:5]))}{', ...' if len(numbers) > 5 else ''} "
                 f"({len(numbers)} times)")
        found.append(Finding(4, word, f"{where}: {text}"))
    return found


def accepted_flattens(inputs):
    return [line.strip() for line in inputs.comparison.lines + inputs.log.lines
            if (match := UNMATCHED.match(line.strip())) and not unmatched_flatten(inputs, match)]


# ======================================================================
# Rule 5: merged devices per cell
# ======================================================================

# Sizes compare as whole picometres, so summed fingers equal one device
PICO = 10 ** 6
SIZES = ("w", "l", "m")
JUNCTION_SIZES = ("ad", "as", "pd", "ps")


@dataclasses.dataclass
class Merged:
    devices: dict                   # (model, length in pm): widths in pm of the merged devices, sorted
    counts: collections.Counter     # model: devices once parallel ones are merged
    problems: list                  # devices whose size cannot be read

    @property
    def widths(self):
        """Total width in pm of each model and length."""
        return collections.Counter({key: sum(widths) for key, widths in self.devices.items()})


def picometres(text):
    value = round(float(text) * PICO)
    if value <= 0:
        raise ValueError(text)
    return value


def merge(subcircuit, cells):
    """The devices of a subcircuit as netgen merges them: fingers and m of
    one model and length whose gate, bulk and pair of drain and source are
    the same nets are one device of their summed width."""
    groups, problems = collections.Counter(), []
    for device in subcircuit.devices(cells):
        values = {name.lower(): value for name, value in device.parameters}
        unread = sorted(set(values) - set(SIZES + JUNCTION_SIZES))
        where = f"{device.name}, {subcircuit.path} line {device.line}"
        if unread:
            problems.append(f"{where}: parameters {' '.join(unread)} that the audit does not read")
        try:
            width, length = picometres(values["w"]), picometres(values["l"])
            multiple = int(values.get("m", "1"))
            if multiple < 1:
                raise ValueError(multiple)
        except (KeyError, ValueError, OverflowError):
            problems.append(f"{where}: no w, l and m that the audit can read")
            continue
        nets = device.nets
        terminals = (nets[1], nets[3], frozenset((nets[0], nets[2]))) if len(nets) == 4 else nets
        groups[(device.model, length, terminals)] += width * multiple
    devices = collections.defaultdict(list)
    for (model, length, _), width in groups.items():
        devices[(model, length)].append(width)
    counts = collections.Counter(model for model, _, _ in groups)
    return Merged({key: tuple(sorted(widths)) for key, widths in devices.items()}, counts, problems)


def device_sizes(inputs):
    """Merged devices of each cell, layout and source, for every master and the top."""
    cells, sizes = inputs.cells, {}
    for name in sorted(masters(inputs)):
        schematic = inputs.schematics.get(name)
        extracted, _ = layout_side(inputs, name)
        if schematic is None or extracted is None:
            continue
        sizes[name] = (merge(extracted, cells), merge(schematic, cells))
    nothing = Merged({}, collections.Counter(), [])
    sizes[inputs.top] = (merge(inputs.layout[inputs.top], cells), nothing)
    return sizes


def microns(picometre):
    return f"{picometre / PICO:g}"


def widths_of(merged, key):
    return " + ".join(microns(width) for width in merged.devices.get(key, ())) or "none"


def check_models(inputs):
    """Merged devices of each model and length, width by width, so that a
    width moved from one device to another shows even where netgen's
    property check is switched off."""
    found = []
    for name, (layout, source) in device_sizes(inputs).items():
        for problem in layout.problems + source.problems:
            found.append(Finding(5, name, problem))
        keys = sorted(set(layout.devices) | set(source.devices))
        differences = [f"{model} l={microns(length)}: w {widths_of(layout, (model, length))} in the layout, "
                       f"{widths_of(source, (model, length))} in the source"
                       for model, length in keys
                       if layout.devices.get((model, length)) != source.devices.get((model, length))]
        if differences:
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
        if "name" in entry and len(entry["devices"]) == 2:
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
        if line.startswith("Error") and not SKIPPED.match(line.strip()):
            found.append(Finding(7, inputs.top, f"netgen log line {number}: {line.strip()}"))
    return found


# ======================================================================
# Rule 8: what netgen compared
# ======================================================================

def holds_devices(inputs, name):
    schematic = inputs.schematics.get(name)
    extracted, _ = layout_side(inputs, name)
    return any(subcircuit is not None and subcircuit.devices(inputs.cells) for subcircuit in (schematic, extracted))


def compared_pairs(inputs):
    return {entry["name"][0]: entry for entry in inputs.netgen
            if "name" in entry and entry["name"][0] == entry["name"][1]}


def check_dropped_pins(inputs, expected):
    """netgen flattens a device-less cell away with its pins, so the audit
    requires each of its supply pins on a net that the cells with devices
    give their pins of the same use, and none of its pins on a signal. A pin
    that the schematic lacks is rule 1's."""
    supplies = collections.defaultdict(set)
    for instance in inputs.source.instances:
        if instance.master in expected:
            for pin, net in instance.connections:
                supplies[pin_use(instance.master, pin)].add(net)
    wrong = collections.defaultdict(list)
    for instance in inputs.source.instances:
        if instance.master in expected:
            continue
        schematic = inputs.schematics.get(instance.master)
        for pin, net in instance.connections:
            if schematic is not None and pin not in schematic.ports:
                continue
            use = pin_use(instance.master, pin)
            if net and (use == "signal" or net not in supplies[use]):
                wrong[(instance.master, pin, net, use)].append(instance)
    found = []
    for (master, pin, net, use), instances in sorted(wrong.items()):
        count, names = named_instances(instances)
        where = (f"where the cells with devices put their {use} pins on {' '.join(sorted(supplies[use])) or 'no net'}"
                 if use != "signal" else "where a cell without devices has no signal to compare")
        found.append(Finding(8, master, f"pin {pin} on {net} in {count} of the source, {where}, and netgen "
                                        f"drops the cell with its pins: {names}"))
    return found


def listed(counts):
    return ", ".join(f"{name} {count}" for name, count in sorted(counts.items())) or "none"


def check_comparison(inputs):
    """netgen's counts against the audit's own: instances in the top, a
    compared pair for every cell with devices and its merged devices, and
    one flatten line for every device-less cell."""
    found, pairs, placed = [], compared_pairs(inputs), masters(inputs)
    expected = collections.Counter({name: count for name, count in placed.items() if holds_devices(inputs, name)})

    # Top
    top = pairs[inputs.top]
    if len(top["devices"]) != 2:
        found.append(Finding(8, inputs.top, "netgen lists no devices of the top (JSON devices)"))
    for side, label in zip(top["devices"], ("layout", "source")):
        counts = device_totals(side)
        if counts != expected:
            found.append(Finding(8, inputs.top, f"netgen compared {sum(counts.values())} instances in the {label} "
                                                f"top ({listed(counts)}), where the source places "
                                                f"{sum(expected.values())} of cells with devices "
                                                f"({listed(expected)})"))

    # Cells with devices, each a compared pair of merged devices
    sizes = device_sizes(inputs)
    for name in sorted(expected):
        entry = pairs.get(name)
        if entry is None:
            found.append(Finding(8, name, "no compared pair in netgen's report, so its devices were not compared"))
            continue
        if len(entry["devices"]) != 2:
            found.append(Finding(8, name, "netgen lists no devices of its compared pair (JSON devices)"))
            continue
        if name not in sizes:
            continue
        for side, label, merged in zip(entry["devices"], ("layout", "source"), sizes[name]):
            counts = device_totals(side)
            if counts != merged.counts:
                found.append(Finding(8, name, f"netgen counts {listed(counts)} in the {label}, where the audit "
                                              f"merges the {label} netlist into {listed(merged.counts)}"))

    # Device-less cells, each dropped by one flatten line
    found += check_dropped_pins(inputs, expected)
    for name, count in sorted(placed.items()):
        if name in expected:
            continue
        lines = [number for number, line in enumerate(inputs.comparison.lines, 1)
                 if (match := UNMATCHED.match(line.strip())) and match[1] == name]
        if len(lines) != 1:
            where = f" (lines {', '.join(map(str, lines))})" if lines else ""
            found.append(Finding(8, name, f"{len(lines)} flatten lines in netgen's comparison output{where}, "
                                          f"where one must drop its {count} instances"))
    return found


# ======================================================================
# Audit
# ======================================================================

def audit(inputs, setup_path):
    findings = (check_sides(inputs) + check_repeats(inputs) + check_cards(inputs)
                + check_setup(inputs, setup_path) + check_log_actions(inputs)
                + check_models(inputs) + check_counts(inputs) + check_netgen(inputs) + check_comparison(inputs))
    return sorted(set(findings))

