# ======================================================================
# a21oi_1.py   chelvo_sc__a21oi_1, Y = !((A1 & A2) | B1), four sites
# ======================================================================

import math

import klayout.db as db

from chelvo import primitives
from chelvo.cells import frame as template

SITES = 4
NFET_W = 0.65
PFET_W = 1.10
L = 0.15

# Pin sites and their lowest track
PINS = {"A2": (0, 3), "A1": (1, 2), "Y": (2, 1), "B1": (3, 2)}
B1_TRACKS = 3

# Pull-up columns: [P] A2 [VPWR] A1 [P] B1 [Y]
P_LEFT, SUPPLY, P_RIGHT, Y_UP = 0, 1, 2, 3


def draw(canvas):
    rules, row = canvas.rules, canvas.rules.row
    nm = canvas.nm
    cell = template.frame(canvas, SITES)
    width, height = cell.width, cell.height

    cut = nm(rules.cut("licon1").size)
    mcon = nm(rules.cut("mcon").size)
    licon_space = nm(rules.space("licon1").min)
    licon_preferred = nm(rules.space("licon1").preferred)
    li1_width = nm(rules.width("li1").min)
    li_space = nm(rules.space("li1").min)
    li_preferred = nm(rules.space("li1").preferred)
    li_over = nm(rules.enclosure("li1", "licon1").one_way)
    diff_end = nm(rules.enclosure("diff", "licon1").one_way)
    poly_space = nm(rules.space("poly").min)
    poly_half = nm(rules.space("poly").preferred) // 2
    poly_across = nm(rules.enclosure("poly", "licon1").min)
    poly_along = nm(rules.enclosure("poly", "licon1").one_way)
    endcap = nm(rules.extension("poly", "diff").preferred)
    npc_over = nm(rules.enclosure("npc", "licon1").min)
    npc_half = nm(rules.space("npc").preferred) // 2
    met1_space = nm(rules.space("met1").min)
    mcon_met1 = nm(rules.enclosure("met1", "mcon").min)
    mcon_met1_end = nm(rules.enclosure("met1", "mcon").one_way)
    pair = 2 * mcon + nm(rules.space("mcon").preferred)
    two_licons = 2 * cut + licon_space
    n_edge = template.diff_edge(canvas, "nfet_01v8")
    p_edge = template.diff_edge(canvas, "pfet_01v8_hvt")

    # ------------------------------------------------------------------
    # Heights at the right-hand side, from the bottom
    # ------------------------------------------------------------------

    # Y climbs between the A1 and B1 contacts and crosses over B1's stack to
    # the pull-up drain, so B1 keeps only the room between the right-hand
    # VGND column and that crossing. The P node is joined in li1 above the
    # crossing and below the VPWR column. This chain takes the least li1
    # spacing throughout and the least licon spacing in the right-hand VGND
    # and the VPWR columns, and the VPWR column's li1 takes its enclosure
    # across the column, so that it fits between the rails.
    n_bottom = max(cell.rail_li1 + li_space + li_over - diff_end, poly_half + endcap)
    ground_rows = (n_bottom + diff_end, n_bottom + diff_end + two_licons)
    b1_x = nm(row.column(PINS["B1"][0]))
    b1_bottom = ground_rows[1] + li_over + li_space
    b1_stack = db.Box(b1_x - mcon // 2, b1_bottom, b1_x + mcon // 2, b1_bottom + pair)
    crossing = (b1_stack.top + li_space, b1_stack.top + li_space + li1_width)
    p_join = (crossing[1] + li_space, crossing[1] + li_space + li1_width)
    p_top = height - poly_half - endcap
    p_bottom = p_top - nm(PFET_W)
    supply_rows = (p_join[1] + li_space, p_top - diff_end)
    short = two_licons - (supply_rows[1] - supply_rows[0])
    if short > 0:
        raise primitives.DrawError(f"{canvas.cell.name}: the P node does not fit below the VPWR column "
                                   f"({short / 1000:.3f} um short)")

    # ------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------

    # Pull-up: the preferred licon-to-gate spacing does not fit in four
    # sites, so the columns take the rule table's least lengths. The P
    # columns keep their licons low, on the join, and the Y column keeps
    # the preferred li1 spacing below the rail.
    p_contacts = [True, True, True, True]
    p_widths = primitives.column_widths(canvas, p_contacts)
    if p_edge + primitives.mos_length(canvas, nm(L), 3, p_contacts, p_widths) > width - p_edge:
        p_widths = primitives.least_widths(canvas, p_contacts)
    p_rows = [None] * 4
    p_rows[P_LEFT] = p_rows[P_RIGHT] = (p_join[0] + li_over, p_join[0] + li_over + 2 * cut + licon_preferred)
    p_rows[SUPPLY] = supply_rows
    p_rows[Y_UP] = (p_bottom + diff_end, height - cell.rail_li1 - li_preferred - li_over)
    pfet = primitives.mos(canvas, "pfet_01v8_hvt", nm(PFET_W), nm(L), p_edge, p_bottom, fingers=3,
                          contacts=p_contacts, widths=p_widths, rows=p_rows, across=(SUPPLY,))
    gates = [gate.left for gate in pfet.gates]

    # Pull-down: [VGND] A2 [n] A1 [Y] B1 [VGND], gates in line with the
    # pull-up. The right-hand VGND column keeps its licons low, under B1's
    # stack.
    n_contacts = [True, False, True, True]
    n_outer = primitives.column_widths(canvas, n_contacts)
    n_left = gates[0] - n_outer[0]
    if n_left < n_edge:
        raise primitives.DrawError(f"{canvas.cell.name}: pull-down does not fit")
    n_widths = [n_outer[0], gates[1] - gates[0] - nm(L), gates[2] - gates[1] - nm(L), n_outer[3]]
    nfet = primitives.mos(canvas, "nfet_01v8", nm(NFET_W), nm(L), n_left, n_bottom, fingers=3,
                          contacts=n_contacts, widths=n_widths, rows=[None, None, None, ground_rows])
    ground_a, _, y_n, ground_b = nfet.columns
    p_left, supply, p_right, y_p = pfet.columns
    if ground_b.top + li_space > b1_stack.bottom:
        raise primitives.DrawError(f"{canvas.cell.name}: B1's stack meets the VGND column")

    # Rails
    canvas.box("li1", db.Box(ground_a.left, 0, ground_a.right, ground_a.bottom))
    canvas.box("li1", db.Box(ground_b.left, 0, ground_b.right, ground_b.bottom))
    canvas.box("li1", db.Box(supply.left, supply.top, supply.right, height))

    # ------------------------------------------------------------------
    # Gate contacts
    # ------------------------------------------------------------------

    # One row between the devices. A2's contact lies left of its gate and
    # B1's right of its own, so that Y can pass between A1 and B1 on a lane
    # of minimum li1. A2's gate steps left between the devices where A1's
    # pad needs more room than the pull-up's columns leave.
    y_x = nm(row.column(PINS["Y"][0]))
    half = mcon // 2 + mcon_met1
    low = canvas.snap(cell.rail_met1 + met1_space)
    reach_y = db.Box(y_x - half, low, y_x + half, low + pair + 2 * mcon_met1_end)

    b1_left = width - npc_half - npc_over - cut
    lane = (b1_left - li_space - li1_width, b1_left - li_space)
    a1_left = lane[0] - li_space - cut
    a2_left = npc_half + npc_over
    band_right = a1_left - poly_across - poly_space
    step = max(0, gates[0] + nm(L) - band_right)
    if a1_left - poly_across > gates[1] or a1_left + cut + poly_across + poly_space > gates[2]:
        raise primitives.DrawError(f"{canvas.cell.name}: A1's pad does not fit between its neighbours")
    band = db.Box(gates[0] - step, nfet.gates[0].top, gates[0] - step + nm(L), pfet.gates[0].bottom)
    canvas.box("poly", band)

    # Each end of the step is widened over a length that keeps the poly's
    # width across the offset corners.
    if step:
        overlap = math.ceil(math.sqrt(nm(L) ** 2 - (nm(L) - step) ** 2))
        canvas.box("poly", db.Box(band.left, band.bottom - overlap, gates[0] + nm(L), band.bottom))
        canvas.box("poly", db.Box(band.left, band.top, gates[0] + nm(L), band.top + overlap))
    for lower, upper in zip(nfet.gates[1:], pfet.gates[1:]):
        canvas.box("poly", db.Box(lower.left, lower.top, lower.right, upper.bottom))

    # The row sits above the pull-down, clear of the left-hand VGND column,
    # of A2's stepped gate and of Y's stack beside A1's pad
    contact_bottom = max(nfet.diff.top + nm(rules.separation("polylicon", "diff").preferred),
                         ground_a.top + li_space + li_over)
    if step:
        across = a1_left - poly_across - (gates[0] + nm(L))
        rise = math.ceil(math.sqrt(poly_space ** 2 - across ** 2))
        contact_bottom = max(contact_bottom, band.bottom + rise + poly_along)
    beside = reach_y.left - (a1_left + cut)
    if beside < li_space:
        rise = math.ceil(math.sqrt(li_space ** 2 - beside ** 2))
        contact_bottom = max(contact_bottom, reach_y.top + rise + li_over)
    contact_bottom = canvas.snap(contact_bottom + nm(rules.grid) - 1)
    contact_top = contact_bottom + cut
    if contact_top > cell.split - nm(rules.separation("polylicon", "psdm").preferred):
        raise primitives.DrawError(f"{canvas.cell.name}: no room for the gate contacts")

    pads = {}
    for name, left in (("A2", a2_left), ("A1", a1_left), ("B1", b1_left)):
        pads[name] = primitives.poly_contact(canvas, db.Box(left, contact_bottom, left + cut, contact_top),
                                             vertical=True, li1_vertical=True)
    a2_pad, b1_pad = pads["A2"]["poly"], pads["B1"]["poly"]
    canvas.box("poly", db.Box(a2_pad.right - poly_across, a2_pad.bottom, band.right, a2_pad.top))
    canvas.box("poly", db.Box(pfet.gates[2].left, b1_pad.bottom, b1_pad.left + poly_across, b1_pad.top))
    b1_li1 = pads["B1"]["li1"]
    if b1_li1.bottom < b1_stack.bottom or b1_li1.top > b1_stack.top:
        raise primitives.DrawError(f"{canvas.cell.name}: B1's contact leaves the height of its stack")

    # ------------------------------------------------------------------
    # Input pins
    # ------------------------------------------------------------------

    stacks = {}
    for name in ("A1", "A2"):
        site, track = PINS[name]
        stacks[name] = template.stack_box(canvas, site, track)
        primitives.via_stack(canvas, "li1", "met1", stacks[name])
        template.pin_around(canvas, name, site, stacks[name])
    a1 = pads["A1"]["li1"]
    if a1.left > stacks["A1"].right:
        canvas.box("li1", db.Box(stacks["A1"].right, a1.bottom, a1.left, stacks["A1"].top))

    # B1's li1 takes the mcons alone, and its pin reaches three tracks
    site, track = PINS["B1"]
    canvas.box("li1", b1_stack)
    primitives.cut_row(canvas, "mcon", b1_stack, "a21oi_1", "mcon", False)
    reach = template.via_reach(canvas)
    bar = template.pin(canvas, "B1", site, min(b1_stack.bottom - mcon_met1_end, nm(row.track(track)) - reach),
                       max(b1_stack.top + mcon_met1_end, nm(row.track(track + B1_TRACKS - 1)) + reach))
    if bar.left > b1_stack.left - mcon_met1:
        raise primitives.DrawError(f"{canvas.cell.name}: B1's pin does not enclose its mcons")

    # ------------------------------------------------------------------
    # Y
    # ------------------------------------------------------------------

    # Pull-down drain and stack, up the lane between A1 and B1, across over
    # B1's stack and up into the pull-up drain
    site, track = PINS["Y"]
    primitives.via_stack(canvas, "li1", "met1", reach_y)
    template.pin_around(canvas, "Y", site, reach_y)
    canvas.box("li1", db.Box(y_n.left, y_n.bottom, reach_y.right, y_n.top))
    canvas.box("li1", db.Box(lane[0], reach_y.bottom + mcon_met1_end, lane[1], crossing[1]))
    canvas.box("li1", db.Box(lane[0], crossing[0], y_p.right, crossing[1]))
    if y_p.bottom > crossing[1]:
        canvas.box("li1", db.Box(y_p.left, crossing[1], y_p.right, y_p.bottom))

    # ------------------------------------------------------------------
    # P node
    # ------------------------------------------------------------------

    # Both P columns joined in li1 under the VPWR column
    canvas.box("li1", db.Box(p_left.left, p_join[0], p_right.right, p_join[1]))
    if supply.bottom - p_join[1] < li_space or p_right.bottom < p_join[0]:
        raise primitives.DrawError(f"{canvas.cell.name}: the P join meets the VPWR column")

    template.merge_gaps(canvas, "npc", nm(rules.space("npc").min))
    return canvas
