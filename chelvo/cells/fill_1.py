# ======================================================================
# fill_1.py   chelvo_sc__fill_1, row filler, one site
# ======================================================================

from chelvo.cells import frame as template

SITES = 1


def draw(canvas):
    template.frame(canvas, SITES)
    return canvas
