# ======================================================================
# redundancy.py   Cut count of every connection in a cell
# ======================================================================

import argparse
import dataclasses
import pathlib
import sys

import klayout.db as db

from chelvo import cells, gds, library, primitives
from chelvo import rules as rule_table

COMMAND = "python3 -m chelvo.redundancy"
COPIES  = 3

# Conductor pairs that each cut layer joins, lower first
JOINS = {
    "licon1": (("diff", "li1"), ("tap", "li1"), ("poly", "li1")),
    "mcon":   (("li1", "met1"),),
    "via":    (("met1", "met2"),),
}

LAYERS = ("prboundary", "diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "via", "met2")


# ======================================================================
# Limits from the rule table
# ======================================================================

@dataclasses.dataclass(frozen=True)
class Enclosure:
    min: int
    one_way: int


@dataclasses.dataclass(frozen=True)
class Limits:
    size: dict           # cut layer: side of the square cut
    space: dict          # cut layer: least spacing of two cuts
    enclosure: dict      # (conductor, cut layer): Enclosure
    gate_keepout: int    # licon1 on diff to the gate
    diff_keepout: int    # licon1 on poly to diff and tap
    li1_space: int       # li1 grown for a second licon1 to other li1

    @classmethod
    def read(cls, rules):
        size, space, enclosure = {}, {}, {}
        for cut, pairs in JOINS.items():
            size[cut] = rules.nm(rules.cut(cut).size)
            space[cut] = rules.nm(rules.space(cut).min)
            for pair in pairs:
                for conductor in pair:
                    rule = rules.enclosure(conductor, cut)
                    one_way = rule.one_way if rule.one_way is not None else rule.min
                    enclosure[conductor, cut] = Enclosure(rules.nm(rule.min), rules.nm(one_way))
        return cls(size, space, enclosure,
                   rules.nm(rules.separation("licon1", "gate").min),
                   rules.nm(rules.separation("polylicon", "diff").min),
                   rules.nm(rules.space("li1").min))


# ======================================================================
# The row of abutted copies
# ======================================================================

class Row:
    """Copies of one cell side by side at its width, flattened."""

    def __init__(self, path, name, rules, copies=COPIES):
        self.path = pathlib.Path(path)
        self.name = name
        self.rules = rules
        layout, cell = gds.read_cell(self.path, name, rules)
        self.outline = gds.outline(layout, cell, rules, self.path)

        own = {}
        for layer in LAYERS:
            index = layout.find_layer(*rules.layer(layer))
            own[layer] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        self.width = self.outline.width()
        self.middle = copies // 2
        self.offset = self.middle * self.width

        self.regions = {}
        for layer, region in own.items():
            row = db.Region()
            for copy in range(copies):
                row += region.moved(copy * self.width, 0)
            self.regions[layer] = row.merged()
        self.cell_box = self.outline.moved(self.offset, 0)
        self.outline_row = db.Box(self.outline.left, self.outline.bottom,
                                  self.outline.right + (copies - 1) * self.width, self.outline.top)

    def region(self, layer):
        return self.regions[layer]

    def local(self, box):
        """A row box in the coordinates of the cell."""
        return box.moved(-self.offset, 0)

    def in_middle(self, box):
        centre = box.center()
        return self.cell_box.left <= centre.x < self.cell_box.right

    def um(self, value):
        return value * self.rules.dbu

    def place(self, box):
        box = self.local(box)
        return f"({self.um(box.left):.3f}, {self.um(box.bottom):.3f})-({self.um(box.right):.3f}, {self.um(box.top):.3f})"

    def extent(self, box):
        return f"{self.um(box.width()):.3f} x {self.um(box.height()):.3f} um"


# ======================================================================
# Connections
# ======================================================================

@dataclasses.dataclass
class Connection:
    cut: str
    lower: str
    upper: str
    piece: db.Polygon        # overlap of the two conductors, row coordinates
    cuts: list               # every cut of the row inside the piece
    along: bool              # runs past the middle copy
    room: db.Polygon | None = None
    fits: str | None = None     # direction in which two cuts fit
    record: primitives.Fallback | None = None


@dataclasses.dataclass
class Verdict:
    name: str
    sites: int
    connections: list
    failures: list


def conductor(row, layer):
    """A conductor as a cut sees it: diffusion and poly apart where they cross."""
    if layer == "diff":
        return (row.region("diff") - row.region("poly")).merged()
    if layer == "poly":
        return (row.region("poly") - row.region("diff")).merged()
    return row.region(layer)


def holds(polygon, box):
    return box.inside(polygon.bbox()) and (db.Region(box) - db.Region(polygon)).is_empty()


def piece(region, box):
    """The polygon of region that holds box, or None."""
    return next((polygon for polygon in region.each() if holds(polygon, box)), None)


def connections(row, limits):
    found, failures = [], []
    for cut, pairs in JOINS.items():
        cuts = list(row.region(cut).each())
        overlaps = [(lower, upper, (conductor(row, lower) & row.region(upper)).merged()) for lower, upper in pairs]
        groups = {}
        for polygon in cuts:
            if not row.in_middle(polygon.bbox()):
                continue
            box = polygon.bbox()
            size = limits.size[cut]
            if not polygon.is_box() or box.width() != size or box.height() != size:
                failures.append(f"{row.name}: {cut} at {row.place(box)} is not a "
                                f"{row.um(size):.3f} um square cut")
                continue
            holders = [(lower, upper, held) for lower, upper, overlap in overlaps
                       if (held := piece(overlap, box)) is not None]
            if not holders:
                names = " or ".join(f"{lower} and {upper}" for lower, upper in pairs)
                failures.append(f"{row.name}: {cut} at {row.place(box)} lies in no overlap of {names}")
                continue
            if len(holders) > 1:
                names = ", ".join(lower for lower, _, _ in holders)
                failures.append(f"{row.name}: {cut} at {row.place(box)} lies on more than one conductor ({names})")
                continue
            lower, upper, held = holders[0]
            groups.setdefault((lower, upper, held.to_s()), (lower, upper, held))

        for lower, upper, held in groups.values():
            inside = [polygon.bbox() for polygon in cuts if holds(held, polygon.bbox())]
            along = held.bbox().left < row.cell_box.left or held.bbox().right > row.cell_box.right
            found.append(Connection(cut, lower, upper, held, sorted(inside, key=_order), along))
    if not found and not failures:
        failures.append(f"{row.name}: no cut joins two conductors, so there is nothing to judge")
    found.sort(key=lambda item: (list(JOINS).index(item.cut), item.lower, _order(item.piece.bbox())))
    return found, failures


def _order(box):
    return (box.bottom, box.left, box.top, box.right)


# ======================================================================
# Room for a second cut
# ======================================================================

def room(row, limits, connection):
    """The room of a one-cut connection and the conductors that must enclose two cuts there."""
    cut = connection.cuts[0]
    if connection.cut == "licon1":
        lower = connection.lower
        body = piece(row.region(lower), cut)
        if lower == "diff":
            gate = (row.region("poly") & row.region("diff")).merged()
            keepout = gate.sized(limits.gate_keepout)
        elif lower == "poly":
            keepout = (row.region("diff") + row.region("tap")).merged().sized(limits.diff_keepout)
        else:
            keepout = db.Region()
        space = piece((db.Region(body) - keepout).merged(), cut)
        # The cells draw their li1 around the cut row, so li1 as drawn would
        # hold just the cuts drawn. It is taken instead as free to grow inside
        # the row wherever it keeps its spacing from every other li1.
        li1 = row.region("li1")
        own = piece(li1, cut)
        others = li1 - db.Region(own)
        free = db.Region(row.outline_row) - others.sized(limits.li1_space)
        grown = piece((free + db.Region(own)).merged(), cut)
        enclosures = [(body, limits.enclosure[lower, "licon1"]), (grown, limits.enclosure["li1", "licon1"])]
    else:
        space = connection.piece
        enclosures = [(piece(row.region(layer), cut), limits.enclosure[layer, connection.cut])
                      for layer in (connection.lower, connection.upper)]
    return space, enclosures


def two_fit(space, enclosures, size, gap):
    """The direction (x or y) in which a row of two cuts fits in space inside every
    conductor's enclosure, or None."""
    if space is None:
        return None
    long = 2 * size + gap
    for direction, width, height in (("x", long, size), ("y", size, long)):
        centres = _centres(db.Region(space), width, height)
        for body, rule in enclosures:
            outer = db.Region(body)
            centres &= (_centres(outer, width + 2 * rule.one_way, height + 2 * rule.min)
                        + _centres(outer, width + 2 * rule.min, height + 2 * rule.one_way))
        if not centres.is_empty():
            return direction
    return None


def _centres(region, width, height):
    # The region is doubled so that a box that fits exactly leaves a sliver of
    # one half unit, which KLayout keeps; at its own scale the fit would be a
    # line of no area, and the sizing would drop it.
    doubled = region.transformed(db.ICplxTrans(2.0)).merged()
    return doubled.sized(-(width - 1), -(height - 1), 2)


# ======================================================================
# Judging a cell
# ======================================================================

def judge(path, name, rules, limits, fallbacks, copies=COPIES):
    row = Row(path, name, rules, copies)
    found, failures = connections(row, limits)

    # One-cut connections
    for connection in found:
        if len(connection.cuts) != 1:
            continue
        space, enclosures = room(row, limits, connection)
        connection.room = space
        if space is None:
            failures.append(f"{name}: {connection.cut} on {connection.lower} at {row.place(connection.cuts[0])} um "
                            f"lies in the keep-out of its lower conductor, so it has no room")
            continue
        connection.fits = two_fit(space, enclosures, limits.size[connection.cut], limits.space[connection.cut])
        cut = row.local(connection.cuts[0])
        connection.record = next((fallback for fallback in fallbacks
                                  if fallback.layer == connection.cut and _box(fallback).overlaps(cut)), None)
        if connection.fits:
            failures.append(f"{name}: single cut: {connection.cut} on {connection.lower} at "
                            f"{row.place(connection.cuts[0])} um, room {room_text(row, space)} "
                            f"holds two along {connection.fits}")

    # Records of the primitives
    ones = [connection for connection in found if len(connection.cuts) == 1]
    for fallback in fallbacks:
        if not any(connection.cut == fallback.layer and _box(fallback).overlaps(row.local(connection.cuts[0]))
                   for connection in ones):
            where = ", ".join(f"{row.um(value):.3f}" for value in fallback.where)
            failures.append(f"{name}: stale fallback record: one {fallback.layer} in {fallback.primitive} "
                            f"at ({where}) um, but no one-cut {fallback.layer} connection lies there")

    sites = row.width // rules.nm(rules.row.site_width)
    return Verdict(name, sites, found, failures), row


def room_text(row, space):
    if space is None:
        return "none"
    return row.extent(space.bbox()) + ("" if space.is_box() else " (bounding box)")


def _box(fallback):
    return db.Box(*fallback.where)


def judge_library_cell(name, gds, rules, limits):
    library.cell(name)
    canvas = cells.draw(name, rules)
    return judge(gds / f"{name}.gds", name, rules, limits, canvas.fallbacks)


# ======================================================================
# Report
# ======================================================================

def report(verdicts, rows):
    lines = [f"Generated by {COMMAND} from the cell GDS. Do not edit.", ""]
    lines += [
        "Each cell is judged in a row of three abutted copies, and the connections of the",
        "middle copy are listed. A connection that runs along the row (a rail) is listed once,",
        "with the cuts of the whole row. Places are in um in the cell's own coordinates.",
        "The room of a one-cut licon1 is its diffusion, tap or poly clear of the keep-outs,",
        "and li1 grown wherever it keeps li.3 from other li1; that of an mcon or via is the",
        "overlap of its two conductors as drawn.",
        "The cut count of chelvo_sc__inv_1 is compared with a count made by reading its layout",
        "shape by shape (tests/cases/redundancy_inv_1_cuts.txt), in test_inv_1_against_listing",
        "of tests/test_redundancy.py.",
    ]
    total = {"connections": 0, "cuts": 0, "ones": 0, "failures": 0}
    for verdict, row in zip(verdicts, rows):
        lines += ["", f"{verdict.name} ({verdict.sites} sites)", ""]
        lines.append(f"  {'Cut':<8}{'Lower':<7}{'Place (um)':<40}{'Cuts':>5}  Note")
        for connection in verdict.connections:
            box = connection.piece.bbox()
            box = db.Box(max(box.left, row.cell_box.left), box.bottom, min(box.right, row.cell_box.right), box.top)
            note = "runs along the row" if connection.along else ""
            lines.append(f"  {connection.cut:<8}{connection.lower:<7}{row.place(box):<40}"
                         f"{len(connection.cuts):>5}  {note}".rstrip())
        ones = [connection for connection in verdict.connections if len(connection.cuts) == 1]
        if ones:
            lines += ["", "  One-cut connections:"]
            for connection in ones:
                fit = f"two fit along {connection.fits}" if connection.fits else "two do not fit"
                record = (f"recorded by {connection.record.primitive}" if connection.record else "not recorded")
                lines.append(f"  {connection.cut} on {connection.lower} at {row.place(connection.cuts[0])}: "
                             f"room {room_text(row, connection.room)}, {fit}, {record}")
        if verdict.failures:
            lines += ["", "  Failures:"]
            lines += [f"  {failure}" for failure in verdict.failures]
        cuts = sum(len(connection.cuts) for connection in verdict.connections)
        lines += ["", f"  Totals: {len(verdict.connections)} connections, {cuts} cuts, "
                      f"{len(ones)} one-cut, {len(verdict.failures)} failures"]
        total["connections"] += len(verdict.connections)
        total["cuts"] += cuts
        total["ones"] += len(ones)
        total["failures"] += len(verdict.failures)
    verdict_word = "FAIL" if total["failures"] else "PASS"
    lines += ["", f"Library: {len(verdicts)} cells, {total['connections']} connections, {total['cuts']} cuts, "
                  f"{total['ones']} one-cut, {total['failures']} failures: {verdict_word}"]
    return "\n".join(lines) + "\n"


# ======================================================================
# Command line
# ======================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Count the cuts of every connection in chelvo_sc cells.")
    parser.add_argument("cells", nargs="*", metavar="CELL", help="cells to judge (default every cell of the library)")
    parser.add_argument("--gds", type=pathlib.Path, default=pathlib.Path("build/gds"),
                        help="directory of cell GDS files (default build/gds)")
    parser.add_argument("--report", type=pathlib.Path, default=pathlib.Path("build/reports/redundancy.txt"),
                        help="report file (default build/reports/redundancy.txt)")
    parser.add_argument("--rules", type=pathlib.Path, default=rule_table.TABLE,
                        help="rule table (default the project's own)")
    args = parser.parse_args(argv)

    # A run that cannot judge every cell leaves no report, so that no earlier one stands for it.
    try:
        rules = rule_table.load(args.rules)
        limits = Limits.read(rules)
        judged = [judge_library_cell(name, args.gds, rules, limits) for name in args.cells or list(library.CELLS)]
    except (gds.GdsError, rule_table.RuleError, primitives.DrawError, KeyError) as error:
        args.report.unlink(missing_ok=True)
        message = error.args[0] if isinstance(error, KeyError) else error
        print(f"{COMMAND}: {message}", file=sys.stderr)
        return 2

    verdicts = [verdict for verdict, _ in judged]
    for verdict in verdicts:
        ones = sum(len(connection.cuts) == 1 for connection in verdict.connections)
        state = "FAIL" if verdict.failures else "pass"
        print(f"{verdict.name}: {state}, {len(verdict.connections)} connections, {ones} one-cut")
        for failure in verdict.failures:
            print(failure)
    args.report.parent.mkdir(parents=True, exist_ok=True)
    args.report.write_text(report(verdicts, [row for _, row in judged]))
    print(f"{COMMAND}: report in {args.report}")
    return 1 if any(verdict.failures for verdict in verdicts) else 0


if __name__ == "__main__":
    sys.exit(main())
