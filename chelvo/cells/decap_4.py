# ======================================================================
# decap_4.py   chelvo_sc__decap_4, rail decoupling, four sites
# ======================================================================

import klayout.db as db

from chelvo import primitives
from chelvo.cells import frame as template

SITES = 4
NFET_W = 0.64
NFET_L = 1.09
PFET_W = 1.27
PFET_L = 1.03


def draw(canvas):
    rules = canvas.rules
    nm = canvas.nm
    cell = template.frame(canvas, SITES)
    width, height = cell.width, cell.height
    name = canvas.cell.name

    cut = nm(rules.cut("licon1").size)
    licon_space = nm(rules.space("licon1").preferred)
    li_space = nm(rules.space("li1").preferred)
    poly_space = nm(rules.space("poly").preferred)
    poly_least = nm(rules.space("poly").min)
    endcap = nm(rules.extension("poly", "diff").preferred)
    pad_across = nm(rules.enclosure("poly", "licon1").min)
    pad_along = nm(rules.enclosure("poly", "licon1").one_way)
    polycon_gap = nm(rules.separation("polylicon", "diff").preferred)
    psdm_gap = nm(rules.separation("polylicon", "psdm").preferred)
    npc_edge = nm(rules.space("npc").preferred) // 2 + nm(rules.enclosure("npc", "licon1").min)

    # Devices
    # Both take the least licon-to-gate spacing in their columns, which
    # lengthens each gate by 0.04 um for the capacitance.
    columns = primitives.least_widths(canvas, [True, True])
    left = {}
    for kind, l in (("nfet_01v8", NFET_L), ("pfet_01v8_hvt", PFET_L)):
        left[kind] = template.diff_edge(canvas, kind)
        if primitives.mos_length(canvas, nm(l), widths=columns) > width - 2 * left[kind]:
            raise primitives.DrawError(f"{name}: {kind} l={l} does not fit {SITES} sites")

    n_bottom = nm(rules.space("poly").preferred) // 2 + endcap
    p_top = height - nm(rules.space("poly").preferred) // 2 - endcap
    p_bottom = p_top - nm(PFET_W)
    if p_bottom < cell.nwell + nm(rules.enclosure("nwell", "pdiff").min):
        raise primitives.DrawError(f"{name}: pfet w={PFET_W} reaches out of the n-well")
    nfet = primitives.mos(canvas, "nfet_01v8", nm(NFET_W), nm(NFET_L), left["nfet_01v8"], n_bottom,
                          widths=columns)
    pfet = primitives.mos(canvas, "pfet_01v8_hvt", nm(PFET_W), nm(PFET_L), left["pfet_01v8_hvt"], p_bottom,
                          widths=columns)
    gate_n, gate_p = nfet.gates[0], pfet.gates[0]

    # Gate contacts
    # The pfet contact lies just clear of psdm, above the nfet's end cap.
    # That stack holds an nfet wide enough for two licons a column only
    # with the least poly spacing between the end cap and the pad.
    p_contact_top = cell.split - psdm_gap
    p_contact = db.Box(npc_edge, p_contact_top - cut, npc_edge + 2 * cut + licon_space, p_contact_top)
    if p_contact.bottom - pad_across - gate_n.top < poly_least:
        raise primitives.DrawError(f"{name}: no room for the pfet gate contact above the nfet")
    n_contact_bottom = nfet.diff.top + polycon_gap
    n_contact = db.Box(p_contact.right + 2 * pad_along + poly_space, n_contact_bottom,
                       width - npc_edge, n_contact_bottom + cut)
    if n_contact.top + pad_across > gate_p.bottom - poly_space:
        raise primitives.DrawError(f"{name}: no room for the nfet gate contact below the pfet")
    to_vgnd = primitives.poly_contact(canvas, p_contact, vertical=False, li1_vertical=False)
    to_vpwr = primitives.poly_contact(canvas, n_contact, vertical=False, li1_vertical=False)

    pad = to_vpwr["poly"]
    canvas.box("poly", db.Box(max(pad.left, gate_n.left), gate_n.top, min(pad.right, gate_n.right), pad.bottom))
    pad = to_vgnd["poly"]
    canvas.box("poly", db.Box(max(pad.left, gate_p.left), pad.top, min(pad.right, gate_p.right), gate_p.bottom))

    # Columns to the rails
    for column in nfet.columns:
        canvas.box("li1", db.Box(column.left, 0, column.right, column.bottom))
    for column in pfet.columns:
        canvas.box("li1", db.Box(column.left, column.top, column.right, height))

    # Gate ties in li1, each to a column of the other device
    vgnd_column, vpwr_column = nfet.columns[0], pfet.columns[-1]
    if to_vpwr["li1"].bottom - nfet.columns[-1].top < li_space:
        raise primitives.DrawError(f"{name}: the nfet gate contact is too near the VGND column")
    canvas.box("li1", db.Box(vgnd_column.left, vgnd_column.top, vgnd_column.right, to_vgnd["li1"].bottom))
    canvas.box("li1", db.Box(vpwr_column.left, to_vpwr["li1"].top, vpwr_column.right, vpwr_column.bottom))

    # The two contacts' npc overlap by less than the npc width, so one npc
    # box spans both.
    canvas.box("npc", to_vgnd["npc"] + to_vpwr["npc"])
    template.merge_gaps(canvas, "npc", nm(rules.space("npc").min))
    return canvas
