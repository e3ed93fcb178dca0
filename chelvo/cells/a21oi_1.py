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

# Pin sites and their lower track
PINS = {"A2": (0, 3), "A1": (1, 2), "Y": (2, 1), "B1": (3, 3)}


def draw(canvas):
    rules, row = canvas.rules, canvas.rules.row
    nm = canvas.nm
    cell = template.frame(canvas, SITES)
    width, height = cell.width, cell.height

    cut = nm(rules.cut("licon1").size)
    mcon = nm(rules.cut("mcon").size)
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
    n_edge = template.diff_edge(canvas, "nfet_01v8")
    p_edge = template.diff_edge(canvas, "pfet_01v8_hvt")

    # Pull-up: [P] A2 [VPWR] A1 [P] B1 [Y], four contacted columns. The
    # preferred licon-to-gate spacing does not fit in four sites, so the
    # columns take the rule table's least lengths.
    p_contacts = [True, True, True, True]
    p_widths = primitives.column_widths(canvas, p_contacts)
    if p_edge + primitives.mos_length(canvas, nm(L), 3, p_contacts, p_widths) > width - p_edge:
        p_widths = primitives.least_widths(canvas, p_contacts)
    p_top = min(height - cell.rail_li1 - li_preferred - li_over + diff_end, height - poly_half - endcap)
    p_bottom = p_top - nm(PFET_W)

    # P columns keep their licons high, clear of the Y jog below them
    high = (p_top - diff_end - pair, p_top - diff_end)
    y_jog_top = high[0] - li_over - li_space
    y_jog = y_jog_top - nm(rules.width("li1").min)
    p_rows = [high, None, high, (y_jog + li_over, p_top - diff_end)]
    pfet = primitives.mos(canvas, "pfet_01v8_hvt", nm(PFET_W), nm(L), p_edge, p_bottom, fingers=3,
                          contacts=p_contacts, widths=p_widths, rows=p_rows)
    gates = [gate.left for gate in pfet.gates]

    # Pull-down: [VGND] A2 [n] A1 [Y] B1 [VGND], gates in line with the pull-up
    n_contacts = [True, False, True, True]
    n_outer = primitives.column_widths(canvas, n_contacts)
    n_left = gates[0] - n_outer[0]
    if n_left < n_edge:
        raise primitives.DrawError(f"{canvas.cell.name}: pull-down does not fit")
    n_widths = [n_outer[0], gates[1] - gates[0] - nm(L), gates[2] - gates[1] - nm(L), n_outer[3]]
    n_bottom = max(cell.rail_li1 + li_preferred + li_over - diff_end, poly_half + endcap)
    nfet = primitives.mos(canvas, "nfet_01v8", nm(NFET_W), nm(L), n_left, n_bottom, fingers=3,
                          contacts=n_contacts, widths=n_widths)
    ground_a, _, y_n, ground_b = nfet.columns
    p_left, supply, p_right, y_p = pfet.columns

    # Rails
    canvas.box("li1", db.Box(ground_a.left, 0, ground_a.right, ground_a.bottom))
    canvas.box("li1", db.Box(ground_b.left, 0, ground_b.right, ground_b.bottom))
    canvas.box("li1", db.Box(supply.left, supply.top, supply.right, height))

    # Gate contacts in one row between the devices. A2's contact lies left of
    # its gate and B1's right of its own, so that Y can pass between A1 and B1
    # on a lane of minimum li1. A2's gate steps left between the devices where
    # A1's pad needs more room than the pull-up's columns leave.
    li1_width = nm(rules.width("li1").min)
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

    contact_bottom = max(nfet.diff.top + nm(rules.separation("polylicon", "diff").preferred),
                         ground_a.top + li_space + li_over)
    if step:
        across = a1_left - poly_across - (gates[0] + nm(L))
        rise = math.ceil(math.sqrt(poly_space ** 2 - across ** 2))
        contact_bottom = max(contact_bottom, band.bottom + rise + poly_along)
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

    # Input pins
    stacks = {}
    for name in ("A1", "A2", "B1"):
        site, track = PINS[name]
        stacks[name] = template.stack_box(canvas, site, track)
        primitives.via_stack(canvas, "li1", "met1", stacks[name])
        template.pin_around(canvas, name, site, stacks[name])
    a1 = pads["A1"]["li1"]
    if a1.left > stacks["A1"].right:
        canvas.box("li1", db.Box(stacks["A1"].right, a1.bottom, a1.left, stacks["A1"].top))

    # Y: pull-down drain, up the lane between A1 and B1, across under the
    # right-hand P column to the pull-up drain
    site, track = PINS["Y"]
    x = nm(row.column(site))
    half = mcon // 2 + mcon_met1
    low = canvas.snap(cell.rail_met1 + met1_space)
    reach_y = db.Box(x - half, low, x + half, low + pair + 2 * mcon_met1_end)
    primitives.via_stack(canvas, "li1", "met1", reach_y)
    template.pin_around(canvas, "Y", site, reach_y)
    canvas.box("li1", db.Box(y_n.left, y_n.bottom, reach_y.right, y_n.top))
    canvas.box("li1", db.Box(lane[0], reach_y.bottom + mcon_met1_end, lane[1], y_jog_top))
    canvas.box("li1", db.Box(lane[0], y_jog, y_p.right, y_jog_top))

    # P node: the two P columns joined in met1 over the supply column
    ceiling = height - cell.rail_met1 - met1_space - mcon_met1_end
    joined = []
    for column in (p_left, p_right):
        cuts = primitives.cut_row(canvas, "mcon", db.Box(column.left, column.bottom, column.right, ceiling),
                                  "a21oi_1", "mcon", False)
        joined.append(primitives.bounds(cuts).enlarged(mcon_met1, mcon_met1_end))
    canvas.box("met1", joined[0] + joined[1])

    template.merge_gaps(canvas, "npc", nm(rules.space("npc").min))
    return canvas

