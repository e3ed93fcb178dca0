# ======================================================================
# frame.py   Row template: outline, rails, wells, implants, pins
# ======================================================================

import dataclasses

import klayout.db as db


@dataclasses.dataclass(frozen=True)
class Frame:
    width: int
    height: int
    rail_li1: int        # half height of the li1 rails
    rail_met1: int       # half height of the met1 rails
    split: int           # nsdm below, psdm above
    nwell: int           # bottom of the n-well


def frame(canvas, sites, body=True, implants=True):
    """Outline, rails with one mcon a site, n-well, and the implant bands of a logic cell."""
    rules, row = canvas.rules, canvas.rules.row
    width, height = sites * canvas.nm(row.site_width), canvas.nm(row.height)
    rail_met1 = canvas.nm(row.rail_width) // 2
    rail_li1 = canvas.nm(row.li1_rail_width) // 2
    mcon = canvas.nm(rules.cut("mcon").size)
    overhang = canvas.nm(row.nwell_overhang)
    nwell = canvas.nm(row.nwell_bottom)
    split = canvas.nm(row.implant_split)

    canvas.box("prboundary", db.Box(0, 0, width, height))

    # Rails
    for y, name in ((0, "VGND"), (height, "VPWR")):
        canvas.box("met1", db.Box(0, y - rail_met1, width, y + rail_met1))
        canvas.box("li1", db.Box(0, y - rail_li1, width, y + rail_li1))
        for site in range(sites):
            x = canvas.nm(row.column(site))
            canvas.box("mcon", db.Box(x - mcon // 2, y - mcon // 2, x + mcon // 2, y + mcon // 2))
        canvas.text("met1_label", name, canvas.nm(row.column(0)), y)

    # Wells and bodies
    canvas.box("nwell", db.Box(-overhang, nwell, width + overhang, height + overhang))
    if body:
        canvas.text("nwell_label", "VPB", canvas.nm(row.column(0)), height)
        canvas.text("pwell_label", "VNB", canvas.nm(row.column(0)), 0)

    # Implant bands reach half an implant width past each rail, as the kit's
    # cells do, so that every cell meets the next row with nsdm on VGND and
    # psdm on VPWR, whatever lies diagonally across the rail. The threshold
    # band runs through every cell, taps and fillers too.
    if implants:
        reach = implant_overhang(canvas)
        canvas.box("nsdm", db.Box(0, -reach, width, split))
        canvas.box("psdm", db.Box(0, split, width, height + reach))
    canvas.box("hvtp", db.Box(0, split, width, height))
    return Frame(width, height, rail_li1, rail_met1, split, nwell)


def implant_overhang(canvas):
    """Half the widest implant width or spacing: each row's share of a strip along a rail."""
    rules = canvas.rules
    sizes = [canvas.nm(rule.min) for layer in ("nsdm", "psdm") for rule in (rules.width(layer), rules.space(layer))]
    return max(sizes) // 2


def diff_edge(canvas, kind):
    """Least distance from the cell's side to a device's diffusion: half the
    diffusion spacing, and for a pfet the threshold layer's enclosure too."""
    rules = canvas.rules
    edge = canvas.nm(rules.space("diff").preferred) // 2
    threshold = rules.device(kind)["threshold"]
    return max(edge, canvas.nm(rules.enclosure(threshold, "pdiff").min)) if threshold else edge


def pin_width(canvas):
    """A met1 pin takes a via with its enclosure on both sides."""
    rules = canvas.rules
    return canvas.nm(rules.cut("via").size) + 2 * canvas.nm(rules.enclosure("met1", "via").min)


def pin(canvas, name, site, bottom, top):
    """A vertical met1 pin centred on a site, labelled at its middle."""
    x = canvas.nm(canvas.rules.row.column(site))
    half = pin_width(canvas) // 2
    box = canvas.box("met1", db.Box(x - half, bottom, x + half, top))
    canvas.text("met1_label", name, x, canvas.snap((bottom + top) // 2))
    return box


def stack_box(canvas, site, track):
    """li1 and met1 for two mcons on a site centre, centred between a track and the next."""
    rules, row = canvas.rules, canvas.rules.row
    mcon = canvas.nm(rules.cut("mcon").size)
    half = mcon // 2 + canvas.nm(rules.enclosure("met1", "mcon").min)
    tall = 2 * mcon + canvas.nm(rules.space("mcon").preferred) + 2 * canvas.nm(rules.enclosure("met1", "mcon").one_way)
    x = canvas.nm(row.column(site))
    middle = (canvas.nm(row.track(track)) + canvas.nm(row.track(track + 1))) // 2
    low = canvas.snap(middle - tall // 2)
    return db.Box(x - half, low, x + half, low + tall)


def pin_around(canvas, name, site, box):
    """A pin over box that also takes vias on the two tracks nearest its middle."""
    row = canvas.rules.row
    middle = (box.bottom + box.top) // 2
    first, last = row.pin_tracks
    lower = max(k for k in range(first, last) if canvas.nm(row.track(k)) <= middle or k == first)
    reach = via_reach(canvas)
    return pin(canvas, name, site, min(box.bottom, canvas.nm(row.track(lower)) - reach),
               max(box.top, canvas.nm(row.track(lower + 1)) + reach))


def via_reach(canvas):
    """How far a pin must run past a track for a via there to be enclosed."""
    rules = canvas.rules
    return canvas.nm(rules.cut("via").size) // 2 + canvas.nm(rules.enclosure("met1", "via").one_way)


def merge_gaps(canvas, layer, space):
    """Fill notches and gaps below space on one layer, as the rules ask for npc and implants."""
    region = canvas.region(layer).merged()
    closed = region.sized(space // 2).sized(-(space // 2))
    canvas.replace(layer, closed.merged())


# ----------------------------------------------------------------------
# Pin tracks
# ----------------------------------------------------------------------

def blocked_tracks(canvas, box):
    """Pin tracks on which a minimum met1 wire would come within spacing of box."""
    rules, row = canvas.rules, canvas.rules.row
    clear = canvas.nm(rules.width("met1").min) // 2 + canvas.nm(rules.space("met1").min)
    first, last = row.pin_tracks
    return [k for k in range(first, last + 1)
            if box.bottom < canvas.nm(row.track(k)) + clear and box.top > canvas.nm(row.track(k)) - clear]


def reached_tracks(canvas, box):
    """Pin tracks on which box can take a via with its enclosure."""
    row, reach = canvas.rules.row, via_reach(canvas)
    first, last = row.pin_tracks
    return [k for k in range(first, last + 1)
            if box.bottom <= canvas.nm(row.track(k)) - reach and box.top >= canvas.nm(row.track(k)) + reach]


def free_tracks(canvas):
    """Pin tracks that a met1 wire can take straight across the cell."""
    first, last = canvas.rules.row.pin_tracks
    blocked = set()
    for polygon in canvas.region("met1").merged().each():
        blocked.update(blocked_tracks(canvas, polygon.bbox()))
    return [k for k in range(first, last + 1) if k not in blocked]
