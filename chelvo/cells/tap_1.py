# ======================================================================
# tap_1.py   chelvo_sc__tap_1, well ties, one site
# ======================================================================

import klayout.db as db

from chelvo import primitives
from chelvo.cells import frame as template

SITES = 1


def draw(canvas):
    rules = canvas.rules
    nm = canvas.nm
    cell = template.frame(canvas, SITES, body=False, implants=False)
    width, height = cell.width, cell.height

    cut = nm(rules.cut("licon1").size)
    end = nm(rules.enclosure("tap", "licon1").one_way)
    length = 2 * cut + nm(rules.space("licon1").preferred) + 2 * end
    x = nm(rules.row.column(0)) - cut // 2

    # Implants: the logic cells' strip along each rail, then the taps' own
    # implant, an implant space away from the logic cells' bands
    reach = template.implant_overhang(canvas)
    implant_space = max(nm(rules.space("nsdm").min), nm(rules.space("psdm").min))
    canvas.box("nsdm", db.Box(0, -reach, width, reach))
    canvas.box("psdm", db.Box(0, reach, width, cell.split - implant_space))
    canvas.box("nsdm", db.Box(0, cell.split + implant_space, width, height - reach))
    canvas.box("psdm", db.Box(0, height - reach, width, height + reach))

    # p-tap on VGND, n-tap on VPWR
    inside = max(nm(rules.enclosure("psdm", "diff").min), nm(rules.enclosure("nsdm", "diff").min))
    if length > cell.split - implant_space - reach - 2 * inside:
        raise primitives.DrawError(f"{canvas.cell.name}: the taps do not fit their implants")
    ptap = primitives.tap(canvas, "ptap", x, reach + inside, length)
    ntap = primitives.tap(canvas, "ntap", x, height - reach - inside - length, length)
    canvas.box("li1", db.Box(ptap.left, 0, ptap.right, ptap.bottom))
    canvas.box("li1", db.Box(ntap.left, ntap.top, ntap.right, height))
    return canvas
