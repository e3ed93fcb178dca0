# ======================================================================
# __init__.py   Cell recipes of chelvo_sc, by name
# ======================================================================

from chelvo import primitives
from chelvo.cells import a21oi_1, decap_4, fill_1, inv_1, maj3_1, tap_1

RECIPES = {
    "chelvo_sc__inv_1": inv_1,
    "chelvo_sc__maj3_1": maj3_1,
    "chelvo_sc__a21oi_1": a21oi_1,
    "chelvo_sc__tap_1": tap_1,
    "chelvo_sc__fill_1": fill_1,
    "chelvo_sc__decap_4": decap_4,
}


def draw(name, rules):
    if name not in RECIPES:
        raise primitives.DrawError(f"no recipe for cell '{name}'")
    canvas = primitives.Canvas(rules, name)
    RECIPES[name].draw(canvas)
    return canvas
