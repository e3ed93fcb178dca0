# ======================================================================
# rules.py   Rules of the LVS audit
# ======================================================================

import collections
import dataclasses
import re

from chelvo.lvs.netgen import NOFLATTEN, PLACEHOLDER, REPLACED, UNMATCHED

PREFIX = "sky130_fd_pr__"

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
# Audit
# ======================================================================

def audit(inputs, setup_path):
    findings = (check_sides(inputs) + check_repeats(inputs) + check_cards(inputs)
                + check_setup(inputs, setup_path) + check_log_actions(inputs)
                + check_models(inputs) + check_counts(inputs) + check_netgen(inputs))
    return sorted(set(findings))

