# ======================================================================
# inv_1.py   chelvo_sc__inv_1, Y = !A, three sites
# ======================================================================

import klayout.db as db

from chelvo import primitives
from chelvo.cells import frame as template

SITES = 3
NFET_W = 0.65
PFET_W = 1.20
L = 0.15


def draw(canvas):
    rules = canvas.rules
    nm = canvas.nm
    cell = template.frame(canvas, SITES)
    width, height = cell.width, cell.height

    cut = nm(rules.cut("licon1").size)
    li_space = nm(rules.space("li1").preferred)
    li_over = nm(rules.enclosure("li1", "licon1").one_way)
    diff_end = nm(rules.enclosure("diff", "licon1").one_way)
    poly_half = nm(rules.space("poly").preferred) // 2
    endcap = nm(rules.extension("poly", "diff").preferred)

    # Diffusion rows, as near the rails as the rail li1 allows
    n_bottom = max(cell.rail_li1 + li_space + li_over - diff_end, poly_half + endcap)
    p_top = min(height - cell.rail_li1 - li_space - li_over + diff_end, height - poly_half - endcap)
    left = width - template.diff_edge(canvas, "pfet_01v8_hvt") - primitives.mos_length(canvas, nm(L))

    nfet = primitives.mos(canvas, "nfet_01v8", nm(NFET_W), nm(L), left, n_bottom)
    pfet = primitives.mos(canvas, "pfet_01v8_hvt", nm(PFET_W), nm(L), left, p_top - nm(PFET_W))
    gate = nfet.gates[0]
    canvas.box("poly", db.Box(gate.left, gate.top, gate.right, pfet.gates[0].bottom))

    # Sources to the rails
    source_n, drain_n = nfet.columns
    source_p, drain_p = pfet.columns
    canvas.box("li1", db.Box(source_n.left, 0, source_n.right, source_n.bottom))
    canvas.box("li1", db.Box(source_p.left, source_p.top, source_p.right, height))

    # Gate contact between the diffusion rows, clear of the drain strip
    polycon_gap = nm(rules.separation("polylicon", "diff").preferred)
    bottom = max(nfet.diff.top + polycon_gap, source_n.top + li_space + li_over)
    top = bottom + cut
    ceiling = min(cell.split - nm(rules.separation("polylicon", "psdm").preferred),
                  pfet.diff.bottom - polycon_gap, source_p.bottom - li_space - li_over)
    if top > ceiling:
        raise primitives.DrawError(f"{canvas.cell.name}: no room for the gate contact")
    npc_edge = nm(rules.space("npc").preferred) // 2 + nm(rules.enclosure("npc", "licon1").min)
    right = min(gate.right, drain_n.left - li_space)
    contact = primitives.poly_contact(canvas, db.Box(npc_edge, bottom, right, top))
    pad = contact["poly"]
    canvas.box("poly", db.Box(pad.left, pad.bottom, gate.right, pad.top))

    # A: li1 from the contact to a short pin on tracks 3 and 4, two mcons
    reach_a = template.stack_box(canvas, 0, 3)
    primitives.via_stack(canvas, "li1", "met1", reach_a)
    canvas.box("li1", db.Box(reach_a.left, contact["li1"].bottom, contact["li1"].right, contact["li1"].top))
    template.pin_around(canvas, "A", 0, reach_a)

    # Y: drains joined in li1, two mcons up to a short pin
    reach_y = template.stack_box(canvas, SITES - 1, 3)
    canvas.box("li1", db.Box(drain_n.left, drain_n.bottom, reach_y.right, drain_p.top))
    primitives.via_stack(canvas, "li1", "met1", reach_y)
    template.pin_around(canvas, "Y", SITES - 1, reach_y)

    template.merge_gaps(canvas, "npc", nm(rules.space("npc").min))
    return canvas
