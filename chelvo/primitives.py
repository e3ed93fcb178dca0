# ======================================================================
# primitives.py   MOS fingers, taps, via stacks and poly contacts
# ======================================================================

import dataclasses

import klayout.db as db


class DrawError(Exception):
    """A primitive cannot be drawn in the room it was given."""


@dataclasses.dataclass(frozen=True)
class Fallback:
    primitive: str
    layer: str
    where: tuple
    reason: str


class Canvas:
    """One cell being drawn, with its rule table and its one-cut fallbacks."""

    def __init__(self, rules, name):
        self.rules = rules
        self.layout = db.Layout()
        self.layout.dbu = rules.dbu
        self.cell = self.layout.create_cell(name)
        self.fallbacks = []

    def nm(self, um):
        return self.rules.nm(um)

    def snap(self, value):
        """Down to the manufacturing grid."""
        grid = self.rules.nm(self.rules.grid)
        return value - value % grid

    def index(self, layer):
        return self.layout.layer(*self.rules.layer(layer))

    def box(self, layer, box):
        if box.empty() or box.width() <= 0 or box.height() <= 0:
            raise DrawError(f"{self.cell.name}: empty {layer} box {box}")
        self.cell.shapes(self.index(layer)).insert(box)
        return box

    def text(self, layer, text, x, y):
        self.cell.shapes(self.index(layer)).insert(db.Text(text, db.Trans(x, y)))

    def region(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.index(layer)))

    def replace(self, layer, region):
        shapes = self.cell.shapes(self.index(layer))
        shapes.clear()
        shapes.insert(region)

    def fallback(self, primitive, layer, box, reason):
        where = (box.left, box.bottom, box.right, box.top)
        self.fallbacks.append(Fallback(primitive, layer, where, reason))

    def write(self, path):
        self.layout.write(str(path))


# ----------------------------------------------------------------------
# Cut rows
# ----------------------------------------------------------------------

def cut_count(canvas, cut, length):
    """How many cuts fit in a row of this length, and at which pitch."""
    size = canvas.nm(canvas.rules.cut(cut).size)
    space = canvas.rules.space(cut)
    for gap in (canvas.nm(space.preferred), canvas.nm(space.min)):
        count = (length + gap) // (size + gap)
        if count >= 2:
            return count, size + gap
    return (1 if length >= size else 0), size + canvas.nm(space.preferred)


def cut_row(canvas, cut, box, primitive, layer, horizontal=None, align="centre"):
    """Cuts in a row along the long side of box, centred or packed to one end; at least two where two fit."""
    size = canvas.nm(canvas.rules.cut(cut).size)
    if horizontal is None:
        horizontal = box.width() >= box.height()
    along, across = (box.width(), box.height()) if horizontal else (box.height(), box.width())
    if across < size:
        raise DrawError(f"{canvas.cell.name}: {cut} does not fit across {box}")
    count, pitch = cut_count(canvas, cut, along)
    if count == 0:
        raise DrawError(f"{canvas.cell.name}: no {cut} fits in {box}")
    if count == 1:
        canvas.fallback(primitive, cut, box, f"{along / 1000:.3f} um holds one {cut}; two need "
                        f"{(2 * size + canvas.nm(canvas.rules.space(cut).min)) / 1000:.3f} um")
    span = (count - 1) * pitch + size
    start = {"low": 0, "centre": (along - span) // 2, "high": along - span}.get(align)
    if start is None:
        raise DrawError(f"{canvas.cell.name}: unknown cut alignment '{align}'")
    start = canvas.snap(start)
    cuts = []
    for k in range(count):
        offset = start + k * pitch
        if horizontal:
            left, bottom = box.left + offset, box.bottom + (across - size) // 2
        else:
            left, bottom = box.left + (across - size) // 2, box.bottom + offset
        left, bottom = canvas.snap(left), canvas.snap(bottom)
        cuts.append(canvas.box(cut, db.Box(left, bottom, left + size, bottom + size)))
    return cuts


def bounds(boxes):
    total = db.Box()
    for box in boxes:
        total += box
    return total


# ----------------------------------------------------------------------
# MOS fingers
# ----------------------------------------------------------------------

def column_widths(canvas, contacts, to_gate=None):
    """Diffusion taken by each source or drain column along a fingered device."""
    rules = canvas.rules
    cut = canvas.nm(rules.cut("licon1").size)
    side = canvas.nm(rules.enclosure("diff", "licon1").min)
    if to_gate is None:
        to_gate = canvas.nm(rules.separation("licon1", "gate").preferred)
    gate_space = canvas.nm(rules.space("poly").preferred)
    past_gate = canvas.nm(rules.extension("diff", "poly").preferred)
    widths = []
    for k, contacted in enumerate(contacts):
        outer = k in (0, len(contacts) - 1)
        if contacted:
            widths.append(cut + to_gate + (side if outer else to_gate))
        else:
            widths.append(past_gate if outer else gate_space)
    return widths


def least_widths(canvas, contacts):
    """The narrowest columns the rule table allows, for rows with no room to spare."""
    rules = canvas.rules
    widths = column_widths(canvas, contacts, canvas.nm(rules.separation("licon1", "gate").min))
    gate_space = canvas.nm(rules.space("poly").min)
    past_gate = canvas.nm(rules.extension("diff", "poly").min)
    for k, contacted in enumerate(contacts):
        if not contacted:
            widths[k] = past_gate if k in (0, len(contacts) - 1) else gate_space
    return widths


def mos_length(canvas, l, fingers=1, contacts=None, widths=None):
    """Length of the diffusion of a fingered device."""
    contacts = list(contacts) if contacts is not None else [True] * (fingers + 1)
    widths = widths if widths is not None else column_widths(canvas, contacts)
    return sum(widths) + fingers * l


@dataclasses.dataclass
class Device:
    kind: str
    diff: db.Box         # bounding box of the diffusion
    gates: list          # poly strip of each finger
    columns: list        # li1 over each contacted column, None where uncontacted
    cuts: list


def mos(canvas, kind, w, l, x, y, fingers=1, contacts=None, threshold_box=None,
        widths=None, rows=None, anchor="bottom", across=()):
    """Fingered nfet_01v8 or pfet_01v8_hvt with shared diffusion, lower left at (x, y).

    w is one width or one for each finger, and narrower fingers sit on the
    anchor side. Where two fingers differ, the step lies just past the licons
    of their shared column, which must be contacted and long enough to keep
    the poly to diffusion spacing from the narrower gate. widths gives each
    column its own length, at least the rule table's least. rows limits the
    cut row of a column to (bottom, top). The li1 of a column listed in
    across takes its licon enclosure on both sides of the column rather than
    past the ends of the cut row, so that it ends level with the cuts. The
    threshold layer covers the diffusion's enclosure and threshold_box, which
    should adjoin the device (a cell's band of pfets).
    """
    rules = canvas.rules
    device = rules.device(kind)
    if fingers < 1:
        raise DrawError(f"{canvas.cell.name}: {kind} needs at least one finger")
    finger_widths = list(w) if isinstance(w, (list, tuple)) else [w] * fingers
    if len(finger_widths) != fingers:
        raise DrawError(f"{canvas.cell.name}: {kind} with {fingers} fingers needs {fingers} widths")
    if min(finger_widths) < canvas.nm(device["w_min"]) or l < canvas.nm(device["l_min"]):
        raise DrawError(f"{canvas.cell.name}: {kind} w={min(finger_widths) / 1000} l={l / 1000} is below the minimum")
    if anchor not in ("bottom", "top"):
        raise DrawError(f"{canvas.cell.name}: unknown anchor '{anchor}'")
    contacts = list(contacts) if contacts is not None else [True] * (fingers + 1)
    if len(contacts) != fingers + 1:
        raise DrawError(f"{canvas.cell.name}: {kind} with {fingers} fingers needs {fingers + 1} columns")
    least = least_widths(canvas, contacts)
    widths = list(widths) if widths is not None else column_widths(canvas, contacts)
    if len(widths) != fingers + 1 or any(width < floor for width, floor in zip(widths, least)):
        raise DrawError(f"{canvas.cell.name}: {kind} columns {widths} are shorter than the rules allow {least}")
    rows = list(rows) if rows is not None else [None] * (fingers + 1)

    cut = canvas.nm(rules.cut("licon1").size)
    side = canvas.nm(rules.enclosure("diff", "licon1").min)
    end = canvas.nm(rules.enclosure("diff", "licon1").one_way)
    endcap = canvas.nm(rules.extension("poly", "diff").preferred)
    over = canvas.nm(rules.enclosure("li1", "licon1").one_way)
    height = max(finger_widths)
    length = sum(widths) + fingers * l

    def span(width):
        return (y, y + width) if anchor == "bottom" else (y + height - width, y + height)

    gates, columns, cuts, left = [], [], [], x
    for k, contacted in enumerate(contacts):
        width = widths[k]
        neighbours = finger_widths[max(k - 1, 0):k + 1]
        bottom, top = span(max(neighbours))
        if contacted:
            if k == 0:
                inner = left + side
            elif k == fingers:
                inner = left + width - side - cut
            else:
                inner = left + (width - cut) // 2
            inner = canvas.snap(inner)
            low, high = rows[k] if rows[k] is not None else (bottom + end, top - end)
            row = db.Box(inner, max(low, bottom + end), inner + cut, min(high, top - end))
            column_cuts = cut_row(canvas, "licon1", row, "mos", "licon1", False) if row.height() >= cut else []
            if not column_cuts:
                raise DrawError(f"{canvas.cell.name}: {kind} column {k} holds no licon1")
            reach = bounds(column_cuts)
            li1 = reach.enlarged(over, 0) if k in across else reach.enlarged(0, over)
            columns.append(canvas.box("li1", li1))
            cuts.append(column_cuts)
        else:
            inner = left + width // 2
            columns.append(None)
            cuts.append([])

        # Diffusion of this column, stepped where its two fingers differ. The
        # step lies just past the licons, and the wider part keeps the poly to
        # diffusion spacing from the narrower finger's gate.
        if len(neighbours) == 2 and neighbours[0] != neighbours[1]:
            if not contacted:
                raise DrawError(f"{canvas.cell.name}: {kind} steps its width only at a contacted column")
            step = inner + cut + side if neighbours[0] > neighbours[1] else inner - side
            clearance = (left + width - step) if neighbours[0] > neighbours[1] else (step - left)
            if clearance < canvas.nm(rules.separation("poly", "diff").min):
                raise DrawError(f"{canvas.cell.name}: {kind} column {k} is too short to step its width "
                                f"{clearance / 1000} um from the narrower gate")
            first, second = span(neighbours[0]), span(neighbours[1])
            canvas.box("diff", db.Box(left, first[0], step, first[1]))
            canvas.box("diff", db.Box(step, second[0], left + width, second[1]))
        else:
            canvas.box("diff", db.Box(left, bottom, left + width, top))

        left += width
        if k < fingers:
            gate_bottom, gate_top = span(finger_widths[k])
            canvas.box("diff", db.Box(left, gate_bottom, left + l, gate_top))
            gates.append(canvas.box("poly", db.Box(left, gate_bottom - endcap, left + l, gate_top + endcap)))
            left += l
    diff = db.Box(x, y, x + length, y + height)
    canvas.replace("diff", canvas.region("diff").merged())

    # Implant and threshold layers
    implant = canvas.nm(rules.enclosure(f"{device['implant']}", "diff").min)
    canvas.box(device["implant"], diff.enlarged(implant, implant))
    if device["threshold"]:
        margin = canvas.nm(rules.enclosure(device["threshold"], "pdiff").min)
        cover = diff.enlarged(margin, margin)
        if threshold_box is not None:
            cover += threshold_box
        canvas.box(device["threshold"], cover)
    return Device(kind, diff, gates, columns, cuts)


# ----------------------------------------------------------------------
# Taps
# ----------------------------------------------------------------------

def tap(canvas, kind, x, y, length, horizontal=False):
    """A ptap or ntap strip with its licon1 row; returns the li1 over it."""
    rules = canvas.rules
    implant = {"ptap": "psdm", "ntap": "nsdm"}.get(kind)
    if implant is None:
        raise DrawError(f"{canvas.cell.name}: unknown tap kind '{kind}'")
    cut = canvas.nm(rules.cut("licon1").size)
    side = canvas.nm(rules.enclosure("tap", "licon1").min)
    end = canvas.nm(rules.enclosure("tap", "licon1").one_way)
    over = canvas.nm(rules.enclosure("li1", "licon1").one_way)
    width = max(cut + 2 * side, canvas.nm(rules.width("tap").min))
    if horizontal:
        strip = db.Box(x, y, x + length, y + width)
        row = db.Box(x + end, y + side, x + length - end, y + width - side)
    else:
        strip = db.Box(x, y, x + width, y + length)
        row = db.Box(x + side, y + end, x + width - side, y + length - end)
    if strip.area() * rules.dbu * rules.dbu < rules.area("tap").min:
        raise DrawError(f"{canvas.cell.name}: {kind} of {length / 1000} um is below the tap area")
    canvas.box("tap", strip)
    cuts = cut_row(canvas, "licon1", row, "tap", "licon1")
    span = bounds(cuts)
    li1 = span.enlarged(over, 0) if horizontal else span.enlarged(0, over)
    canvas.box("li1", li1)
    margin = canvas.nm(rules.enclosure(implant, "diff").min)
    canvas.box(implant, strip.enlarged(margin, margin))
    return li1


# ----------------------------------------------------------------------
# Via stacks
# ----------------------------------------------------------------------

STACK = ["li1", "met1", "met2"]
CUT_BETWEEN = {("li1", "met1"): "mcon", ("met1", "met2"): "via"}


def via_stack(canvas, bottom, top, box):
    """Conductors from bottom to top over box, with a cut row at every level."""
    if bottom not in STACK or top not in STACK or STACK.index(bottom) >= STACK.index(top):
        raise DrawError(f"{canvas.cell.name}: no via stack from {bottom} to {top}")
    levels = STACK[STACK.index(bottom):STACK.index(top) + 1]
    drawn = {layer: canvas.box(layer, box) for layer in levels}
    cuts = {}
    for lower, upper in zip(levels, levels[1:]):
        cut = CUT_BETWEEN[lower, upper]
        horizontal = box.width() >= box.height()
        margin_along, margin_across = 0, 0
        for outer in (lower, upper):
            if ("enclosure", f"{outer}.{cut}") not in canvas.rules.keys():
                continue
            rule = canvas.rules.enclosure(outer, cut)
            one_way = canvas.nm(rule.one_way if rule.one_way is not None else rule.min)
            margin_along = max(margin_along, one_way)
            margin_across = max(margin_across, canvas.nm(rule.min))
        room = box.enlarged(-margin_along, -margin_across) if horizontal else box.enlarged(-margin_across, -margin_along)
        cuts[cut] = cut_row(canvas, cut, room, "via_stack", cut, horizontal)
    return drawn, cuts


# ----------------------------------------------------------------------
# Poly contacts
# ----------------------------------------------------------------------

def poly_contact(canvas, box, vertical=None, li1_vertical=None):
    """Licon1 on a poly pad, centred in box along its long side: two where two fit.

    vertical sets the direction of the row (default: box's long side), and with
    it the pad's longer enclosure; li1_vertical the side on which li1 takes its
    longer enclosure (default: across the row).
    """
    rules = canvas.rules
    horizontal = box.width() >= box.height() if vertical is None else not vertical
    cuts = cut_row(canvas, "licon1", box, "poly_contact", "licon1", horizontal)
    span = bounds(cuts)
    along = canvas.nm(rules.enclosure("poly", "licon1").one_way)
    across = canvas.nm(rules.enclosure("poly", "licon1").min)
    over = canvas.nm(rules.enclosure("li1", "licon1").one_way)
    npc = canvas.nm(rules.enclosure("npc", "licon1").min)
    poly = span.enlarged(along, across) if horizontal else span.enlarged(across, along)
    li1_up = horizontal if li1_vertical is None else li1_vertical
    li1 = span.enlarged(0, over) if li1_up else span.enlarged(over, 0)
    return {
        "poly": canvas.box("poly", poly),
        "li1": canvas.box("li1", li1),
        "npc": canvas.box("npc", span.enlarged(npc, npc)),
        "cuts": cuts,
    }
