# ======================================================================
# maj3_1.py   chelvo_sc__maj3_1, X = AB + AC + BC, eight sites
# ======================================================================

from chelvo import primitives


def draw(canvas):
    raise primitives.DrawError(f"{canvas.cell.name}: not drawn yet")
