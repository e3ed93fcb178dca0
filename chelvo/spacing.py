# ======================================================================
# spacing.py   Report of spacings below the preferred value
# ======================================================================

import argparse
import dataclasses
import math
import pathlib
import sys

import klayout.db as db

from chelvo import gds, library
from chelvo import rules as rule_table

COMMAND  = "python3 -m chelvo.spacing"
SECTIONS = ("space", "separation")
PLACES   = 4            # nearest places printed for each rule


class SpacingError(Exception):
    """A cell or the rule table cannot be judged."""


@dataclasses.dataclass(frozen=True)
class Check:
    rule: rule_table.Rule
    layers: tuple           # one layer for a space, two for a separation

    @property
    def section(self):
        return self.rule.key.split(".", 1)[0]


@dataclasses.dataclass(frozen=True)
class Pair:
    distance: float         # um
    x: float                # middle of the pair, um, in the cell's own coordinates
    y: float
    below_min: bool


@dataclasses.dataclass(frozen=True)
class Finding:
    check: Check
    pairs: tuple            # nearest first

    @property
    def least(self):
        return self.pairs[0].distance if self.pairs else None

    @property
    def below_min(self):
        return sum(pair.below_min for pair in self.pairs)


@dataclasses.dataclass(frozen=True)
class Result:
    cell: str
    width: float            # um
    copies: int
    findings: tuple


# ======================================================================
# Rules judged
# ======================================================================

def checks(rules):
    """Every [space] and [separation] rule of the table, in table order."""
    for section in SECTIONS:
        for key in rule_table.REQUIRED[section]:
            rules.get(section, key)
    found = []
    for rule in rules.rules():
        section, key = rule.key.split(".", 1)
        if section not in SECTIONS:
            continue
        layers = tuple(key.split("."))
        for name in layers:
            base_layers(rules, name)
        found.append(Check(rule, layers))
    return found


def base_layers(rules, name):
    parts = rule_table.DERIVED.get(name)
    if parts is None:
        rules.layer(name)
        return [name]
    return [base for part in parts for base in base_layers(rules, part)]


# ======================================================================
# Cell reading
# ======================================================================

def read_cell(path, name, rules):
    layout, cell = gds.read_cell(path, name, rules)

    # Refuse shapes that the rule table cannot name, because they would go unjudged
    known = {rules.layer(layer) for layer in rules.data["layer"]}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in known and not cell.begin_shapes_rec(index).at_end():
            raise SpacingError(f"{path}: {name} has shapes on {info.layer}/{info.datatype}, "
                               f"a layer the rule table does not name")
    return layout, cell


# ======================================================================
# Row of copies
# ======================================================================

class Row:
    """Abutted R0 copies of a cell, flattened; copy 0 is the middle one."""

    def __init__(self, layout, cell, box, copies, rules):
        self.layout = layout
        self.cell = cell
        self.box = box
        self.side = copies // 2
        self.rules = rules
        self._regions = {}

    def region(self, name):
        if name not in self._regions:
            parts = rule_table.DERIVED.get(name)
            if parts is None:
                self._regions[name] = self._drawn(name)
            else:
                self._regions[name] = (self.region(parts[0]) & self.region(parts[1])).merged()
        return self._regions[name]

    def _drawn(self, name):
        index = self.layout.find_layer(*self.rules.layer(name))
        row = db.Region()
        if index is None:
            return row
        shapes = db.Region(self.cell.begin_shapes_rec(index))
        for copy in range(-self.side, self.side + 1):
            row += shapes.moved(copy * self.box.width(), 0)
        return row.merged()

    def owns(self, pair):
        """A pair belongs to the middle copy where its centre lies on the copy's
        side-open span. Every other copy holds a translate of it, and a pair
        along the whole row exists once, centred on the middle copy."""
        box = pair.bbox()
        centre = box.left + box.right
        return 2 * self.box.left <= centre < 2 * self.box.right


def copies_for(box, checks, rules):
    """Three copies, or more where a rule reaches past the copy beside the middle one,
    so that no pair kept can touch an end of the row."""
    reach = max((rules.nm(check.rule.preferred) for check in checks), default=0)
    return 2 * max(1, math.ceil(reach / box.width())) + 1


# ======================================================================
# Edge pairs
# ======================================================================

def _point_to_edge(point, edge):
    dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
    length = dx * dx + dy * dy
    along = 0.0 if length == 0 else ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length
    along = max(0.0, min(1.0, along))
    return math.hypot(point.x - edge.p1.x - along * dx, point.y - edge.p1.y - along * dy)


def edge_distance(first, second):
    """Least Euclidean distance between two edges, in database units, unrounded."""
    if first.intersects(second):
        return 0.0
    return min(_point_to_edge(first.p1, second), _point_to_edge(first.p2, second),
               _point_to_edge(second.p1, first), _point_to_edge(second.p2, first))


def edge_pairs(row, check):
    distance = row.rules.nm(check.rule.preferred)
    first = row.region(check.layers[0])
    if check.section == "space":
        return first.space_check(distance, False, db.Metrics.Euclidian)
    return first.separation_check(row.region(check.layers[1]), distance, False, db.Metrics.Euclidian)


def find(row, check):
    dbu = row.layout.dbu
    least = row.rules.nm(check.rule.min)
    pairs = []
    for pair in edge_pairs(row, check).each():
        if not row.owns(pair):
            continue
        distance = edge_distance(pair.first, pair.second)
        centre = pair.bbox().center()
        pairs.append(Pair(distance * dbu, centre.x * dbu, centre.y * dbu, distance < least))
    pairs.sort(key=lambda pair: (round(pair.distance, 6), round(pair.x, 6), round(pair.y, 6)))
    return Finding(check, tuple(pairs))


def judge(path, name, rules):
    judged = checks(rules)
    layout, cell = read_cell(path, name, rules)
    box = gds.outline(layout, cell, rules, path)
    copies = copies_for(box, judged, rules)
    row = Row(layout, cell, box, copies, rules)
    findings = tuple(find(row, check) for check in judged)
    return Result(name, box.width() * layout.dbu, copies, findings)


# ======================================================================
# Report
# ======================================================================

def _um(value):
    return f"{value:.3f}"


def _places(pairs):
    seen = []
    for pair in pairs:
        place = f"({_um(pair.x)}, {_um(pair.y)})"
        if place not in seen:
            seen.append(place)
    shown = " ".join(seen[:PLACES])
    if len(seen) > PLACES:
        shown += f" and {len(seen) - PLACES} more"
    return shown


def report_text(results, rules):
    source = pathlib.Path(rules.source).name
    lines = [f"# Generated by {COMMAND} from the cell GDS and {source}; do not edit",
             "#",
             "# Edge pairs closer than the preferred value of each [space] and [separation]",
             "# rule, found by Euclidean space and separation checks. Each cell is judged in",
             "# a flattened row of abutted R0 copies (three, or more where a rule reaches past",
             "# the next copy), and a pair counts for the copy that holds its centre. A corner",
             "# facing a corner gives two edge pairs. Lengths and places are in um, nearest",
             "# first. Pairs under the rule's minimum are counted under 'below min' and are",
             "# a matter for DRC.",
             ""]
    header = ("rule", "layers", "min", "preferred", "pairs", "below min", "least", "nearest places")
    for result in results:
        rows = []
        for finding in result.findings:
            rule = finding.check.rule
            least = "-" if finding.least is None else _um(finding.least)
            rows.append((rule.rule, " to ".join(finding.check.layers), _um(rule.min), _um(rule.preferred),
                         str(len(finding.pairs)), str(finding.below_min), least, _places(finding.pairs)))
        widths = [max(len(row[k]) for row in [header] + rows) for k in range(len(header) - 1)]
        lines.append(f"{result.cell}   width {_um(result.width)}   row of {result.copies} copies")
        for row in [header] + rows:
            cells = [text.ljust(width) for text, width in zip(row, widths)] + [row[-1]]
            lines.append(("  " + "  ".join(cells)).rstrip())
        lines.append("")
    return "\n".join(lines)


def write_report(path, text):
    path = pathlib.Path(path)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_bytes(text.encode())
    except OSError as error:
        raise SpacingError(f"{path}: cannot write ({error.strerror})") from None


# ======================================================================
# Command line
# ======================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND,
                                     description="Report spacings of chelvo_sc cells below the preferred value.")
    parser.add_argument("cells", nargs="*", metavar="CELL",
                        help="cells to judge (default every cell of the library)")
    parser.add_argument("--gds", type=pathlib.Path, default=pathlib.Path("build/gds"),
                        help="directory of cell GDS files (default build/gds)")
    parser.add_argument("--report", type=pathlib.Path, default=pathlib.Path("build/reports/spacing.txt"),
                        help="report to write (default build/reports/spacing.txt)")
    parser.add_argument("--rules", type=pathlib.Path, default=rule_table.TABLE,
                        help="rule table (default rules/sky130.toml)")
    args = parser.parse_args(argv)

    # Remove an earlier report first, so that a failed run leaves none to compare
    try:
        args.report.unlink(missing_ok=True)
        rules = rule_table.load(args.rules)
        checks(rules)
    except (OSError, rule_table.RuleError) as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 1

    # Carry on past a failing cell, so that one run reports every fault
    results, failed = [], 0
    for name in args.cells or list(library.CELLS):
        try:
            library.cell(name)
            results.append(judge(args.gds / f"{name}.gds", name, rules))
        except KeyError as error:
            print(f"{COMMAND}: {error.args[0]}", file=sys.stderr)
            failed += 1
        except (SpacingError, gds.GdsError, rule_table.RuleError) as error:
            print(f"{COMMAND}: {error}", file=sys.stderr)
            failed += 1
    if failed:
        return 1

    try:
        write_report(args.report, report_text(results, rules))
    except SpacingError as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 1
    print(f"{COMMAND}: {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
