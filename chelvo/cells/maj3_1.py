# ======================================================================
# maj3_1.py   chelvo_sc__maj3_1, X = AB + AC + BC, eight sites
# ======================================================================

import klayout.db as db

from chelvo import primitives
from chelvo.cells import frame as template

SITES = 8
FIRST_N_W = 0.42
FIRST_P_W = 0.55
INVERTER_N_W = 0.65
INVERTER_P_W = 1.00
L = 0.15

# Pin sites; every pin takes tracks 3 and 4
PINS = {"A": 1, "B": 2, "C": 4, "X": 7}
TRACK = 3

# Columns of both rows: [Z] A [x1] B [V] B [x2] C [Z] C [x3] A [V] Zg [X]
CONTACTS = [True, False, True, False, True, False, True, True]
Z_LEFT, SUPPLY_A, Z_RIGHT, SUPPLY_B, X_COLUMN = 0, 2, 4, 6, 7


def draw(canvas):
    rules, row = canvas.rules, canvas.rules.row
    nm = canvas.nm
    cell = template.frame(canvas, SITES)
    width, height = cell.width, cell.height

    cut = nm(rules.cut("licon1").size)
    li1_width = nm(rules.width("li1").min)
    li_space = nm(rules.space("li1").min)
    li_preferred = nm(rules.space("li1").preferred)
    li_over = nm(rules.enclosure("li1", "licon1").one_way)
    diff_end = nm(rules.enclosure("diff", "licon1").one_way)
    licon_space = nm(rules.space("licon1").min)
    poly_space = nm(rules.space("poly").min)
    poly_half = nm(rules.space("poly").preferred) // 2
    poly_across = nm(rules.enclosure("poly", "licon1").min)
    endcap = nm(rules.extension("poly", "diff").preferred)
    polycon_gap = nm(rules.separation("polylicon", "diff").preferred)
    mcon = nm(rules.cut("mcon").size)
    mcon_met1 = nm(rules.enclosure("met1", "mcon").min)
    mcon_met1_end = nm(rules.enclosure("met1", "mcon").one_way)
    met1_preferred = nm(rules.space("met1").preferred)
    pair = 2 * mcon + nm(rules.space("mcon").preferred)
    tall = pair + 2 * mcon_met1_end
    half = mcon // 2 + mcon_met1
    bar = template.pin_width(canvas) // 2
    clear = nm(rules.width("met1").min) // 2 + nm(rules.space("met1").min)
    edge = template.diff_edge(canvas, "pfet_01v8_hvt")
    li_edge = li_preferred // 2

    def site(name):
        return nm(row.column(PINS[name]))

    # ------------------------------------------------------------------
    # Columns
    # ------------------------------------------------------------------

    # Z runs up the left edge on a lane of minimum li1. A's first contact
    # keeps only the least spaces to that lane and to B's bridge, which leaves
    # A's second contact, Zg's contact and X's stack room at the right, so
    # that X can take the same two tracks as the inputs. The second V column
    # takes the rest, which keeps the inverter's diffusion step clear of A's gate.
    z_lane = (li_edge, li_edge + li1_width)
    a_first_left = z_lane[1] + li_space
    widths = primitives.column_widths(canvas, CONTACTS)
    first_gate_right = edge + widths[0] + nm(L)
    widths[1] = max(primitives.least_widths(canvas, CONTACTS)[1],
                    a_first_left + cut + poly_across + poly_space - first_gate_right)
    widths[SUPPLY_B] = width - 2 * edge - 7 * nm(L) - sum(widths) + widths[SUPPLY_B]

    # ------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------

    # The inverter shares the second V column and steps its diffusion up
    # from there. The first V column keeps its licon low so that Z's lower
    # arm can pass over it, and the inverter's P columns keep theirs high so
    # that Z's upper arm can pass under and beside them.
    n_bottom = max(cell.rail_li1 + li_preferred + li_over - diff_end, poly_half + endcap)
    p_top = min(height - cell.rail_li1 - li_preferred - li_over + diff_end, height - poly_half - endcap)
    n_rows = [None] * len(CONTACTS)
    n_rows[SUPPLY_A] = (n_bottom + diff_end, n_bottom + diff_end + cut)
    p_rows = [None] * len(CONTACTS)
    p_rows[SUPPLY_B] = p_rows[X_COLUMN] = (p_top - diff_end - 2 * cut - licon_space, p_top - diff_end)
    n_widths = [nm(FIRST_N_W)] * 6 + [nm(INVERTER_N_W)]
    p_widths = [nm(FIRST_P_W)] * 6 + [nm(INVERTER_P_W)]
    nfet = primitives.mos(canvas, "nfet_01v8", n_widths, nm(L), edge, n_bottom, fingers=7,
                          contacts=CONTACTS, widths=widths, rows=n_rows)
    pfet = primitives.mos(canvas, "pfet_01v8_hvt", p_widths, nm(L), edge, p_top - nm(INVERTER_P_W),
                          fingers=7, contacts=CONTACTS, widths=widths, rows=p_rows,
                          anchor="top")
    for lower, upper in zip(nfet.gates, pfet.gates):
        canvas.box("poly", db.Box(lower.left, lower.top, lower.right, upper.bottom))
    gates = nfet.gates

    # Rails
    for index in (SUPPLY_A, SUPPLY_B):
        ground, supply = nfet.columns[index], pfet.columns[index]
        canvas.box("li1", db.Box(ground.left, 0, ground.right, ground.bottom))
        canvas.box("li1", db.Box(supply.left, supply.top, supply.right, height))

    # ------------------------------------------------------------------
    # Band between the devices, from the bottom
    # ------------------------------------------------------------------

    lower_arm = nfet.columns[SUPPLY_A].top + li_preferred
    lower_arm = (lower_arm, lower_arm + li1_width)
    contact_bottom = lower_arm[1] + li_preferred + li_over
    contact_top = contact_bottom + cut
    if contact_top > cell.split - nm(rules.separation("polylicon", "psdm").preferred):
        raise primitives.DrawError(f"{canvas.cell.name}: no room for the gate contacts")

    # A's link runs just below the pins' upper clearance, so that A's stack
    # under it blocks no third track
    link_top = nm(row.track(TRACK + 2)) - clear
    link = (link_top - li1_width, link_top)
    if link[0] - contact_top < li_preferred:
        raise primitives.DrawError(f"{canvas.cell.name}: A's link meets the gate contacts")
    upper_arm = (link[1] + li_preferred, link[1] + li_preferred + li1_width)
    if min(pfet.columns[SUPPLY_B].bottom, pfet.columns[X_COLUMN].bottom) - upper_arm[1] < li_space:
        raise primitives.DrawError(f"{canvas.cell.name}: Z's upper arm meets the V column")

    # ------------------------------------------------------------------
    # Gate contacts
    # ------------------------------------------------------------------

    def contact(left, bottom=contact_bottom, li1_vertical=True):
        box = db.Box(left, bottom, left + cut, bottom + cut)
        return primitives.poly_contact(canvas, box, vertical=True, li1_vertical=li1_vertical)

    # X's stack sets Zg's contact, and Zg's sets A's second
    x_stack = template.stack_box(canvas, PINS["X"], TRACK)
    zg_left = x_stack.left - li_preferred - cut
    a_second_left = zg_left - poly_across - poly_space - poly_across - cut

    # Zg sits above the inverter's taller pull-down, clear of the V column's li1
    zg_bottom = max(nfet.diff.top + polycon_gap, nfet.columns[SUPPLY_B].top + li_space + li_over, contact_bottom)
    zg = contact(zg_left, canvas.snap(zg_bottom + nm(rules.grid) - 1))
    if zg["poly"].right <= gates[6].left or zg["poly"].left - gates[5].right < poly_space:
        raise primitives.DrawError(f"{canvas.cell.name}: Zg's contact does not fit")

    a_first = contact(a_first_left)
    a_second = contact(a_second_left)
    if a_second["poly"].left - gates[4].right < poly_space or a_second["poly"].right < gates[5].right:
        raise primitives.DrawError(f"{canvas.cell.name}: A's second contact does not fit on its gate")

    # B's and C's stacks sit on their contacts, in the row of the gate
    # contacts, with their met1 clear of A's pin
    b_left = site("A") + bar + met1_preferred + mcon_met1
    b_row = db.Box(b_left, contact_bottom, b_left + pair, contact_top)
    c_left = b_row.right + mcon_met1 + met1_preferred + mcon_met1
    c_row = db.Box(c_left, contact_bottom, c_left + pair, contact_top)
    if a_second["li1"].left - c_row.right < li_preferred:
        raise primitives.DrawError(f"{canvas.cell.name}: C's stack meets A's second contact")

    # B's and C's neighbouring gates are joined by a poly bridge that carries
    # the contact
    stacks = {}
    for name, (first, second), stack in (("B", (1, 2), b_row), ("C", (3, 4), c_row)):
        left = canvas.snap(stack.center().x - cut // 2)
        pad = contact(left, li1_vertical=False)["poly"]
        canvas.box("poly", db.Box(gates[first].left, pad.bottom, gates[second].right, pad.top))
        if pad.left < gates[first].left or pad.right > gates[second].right:
            raise primitives.DrawError(f"{canvas.cell.name}: {name}'s contact is off its bridge")
        stacks[name] = _stack(canvas, stack)

    # ------------------------------------------------------------------
    # Z
    # ------------------------------------------------------------------

    # A lane up the left edge, an arm over the pull-down to the right Z
    # column, and an arm under the pull-up to Zg's contact
    z_n, z_p = nfet.columns[Z_LEFT], pfet.columns[Z_LEFT]
    z_right_n, z_right_p = nfet.columns[Z_RIGHT], pfet.columns[Z_RIGHT]
    canvas.box("li1", db.Box(z_lane[0], z_n.bottom, z_lane[1], z_p.top))
    canvas.box("li1", db.Box(z_n.left, z_n.top, z_n.right, lower_arm[1]))
    canvas.box("li1", db.Box(z_lane[0], lower_arm[0], z_right_n.right, lower_arm[1]))
    canvas.box("li1", db.Box(z_right_n.left, z_right_n.top, z_right_n.right, lower_arm[1]))
    canvas.box("li1", db.Box(z_right_p.left, upper_arm[0], z_right_p.right, z_right_p.bottom))
    canvas.box("li1", db.Box(z_lane[0], upper_arm[0], zg["li1"].right, upper_arm[1]))
    canvas.box("li1", db.Box(zg["li1"].left, zg["li1"].top, zg["li1"].right, upper_arm[1]))

    # ------------------------------------------------------------------
    # A
    # ------------------------------------------------------------------

    # A stack beside the first contact, and a link over B and C to the second
    a_stack = db.Box(site("A") - half, link[1] - tall, site("A") + half, link[1])
    if a_stack.bottom - lower_arm[1] < li_space or b_row.left - a_stack.right < li_space:
        raise primitives.DrawError(f"{canvas.cell.name}: A's stack does not fit")
    first = a_first["li1"]
    canvas.box("li1", db.Box(first.left, first.bottom, a_stack.right, first.top))
    second = a_second["li1"]
    canvas.box("li1", db.Box(second.left, second.bottom, second.right, link[1]))
    canvas.box("li1", db.Box(a_stack.left, link[0], second.right, link[1]))
    primitives.via_stack(canvas, "li1", "met1", a_stack)
    stacks["A"] = a_stack

    # ------------------------------------------------------------------
    # X
    # ------------------------------------------------------------------

    # Drains joined by a lane at the right edge
    x_n, x_p = nfet.columns[X_COLUMN], pfet.columns[X_COLUMN]
    x_lane = db.Box(width - li_edge - li1_width, x_n.bottom, width - li_edge, x_p.top)
    if x_lane.left - zg["li1"].right < li_space:
        raise primitives.DrawError(f"{canvas.cell.name}: X's lane meets Zg")
    canvas.box("li1", x_lane)
    primitives.via_stack(canvas, "li1", "met1", x_stack)
    stacks["X"] = x_stack

    # Pins. Two mcons one above the other need 0.53 um of li1, and the band
    # between Z's lower arm and A's link leaves B and C 0.33 um, so their
    # mcons lie side by side. Each of their pins is one rectangle over its
    # site's bar and the whole pair, which leaves no short step for a router
    # to flag.
    for name, box in stacks.items():
        bar = template.pin_around(canvas, name, PINS[name], box)
        if box.left < bar.left or box.right > bar.right:
            canvas.box("met1", db.Box(min(bar.left, box.left), bar.bottom, max(bar.right, box.right), bar.top))

    template.merge_gaps(canvas, "npc", nm(rules.space("npc").min))
    return canvas


def _stack(canvas, row):
    """Two mcons side by side on a li1 row, with met1 taking its longer enclosure across."""
    rules = canvas.rules
    canvas.box("li1", row)
    primitives.cut_row(canvas, "mcon", row, "maj3_1", "mcon", True)
    along = canvas.nm(rules.enclosure("met1", "mcon").min)
    across = canvas.nm(rules.enclosure("met1", "mcon").one_way)
    return canvas.box("met1", row.enlarged(along, across))
