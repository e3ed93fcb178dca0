# ======================================================================
# test_primitives.py   Tests of the drawing primitives and built cells
# ======================================================================

import collections
import pathlib

import klayout.db as db
import pytest

from chelvo import cells, gds, library, rules
from chelvo.cells import frame
from chelvo.primitives import Canvas, DrawError, bounds, cut_row, least_widths, mos, poly_contact, tap, via_stack

RULES = rules.load()
SCHEMATICS = pathlib.Path(__file__).resolve().parent.parent / "schematics"


def nm(um):
    return RULES.nm(um)


def canvas():
    return Canvas(RULES, "probe")


def boxes(canvas, layer):
    return [shape.box for shape in canvas.cell.shapes(canvas.index(layer)).each()]


def gap(first, second):
    """Space between two cuts in one row, whichever way the row runs."""
    return max(second.left - first.right, second.bottom - first.top)


def room(fallback):
    """Length of the box a one-cut row was given, along its longer side."""
    left, bottom, right, top = fallback.where
    return max(right - left, top - bottom)


def two_cuts(layer):
    return 2 * nm(RULES.cut(layer).size) + nm(RULES.space(layer).min)


CUT = nm(RULES.cut("licon1").size)                                 # 170
LICON_SPACE = nm(RULES.space("licon1").min)                        # 170
LICON_PREFERRED = nm(RULES.space("licon1").preferred)              # 190
DIFF_END = nm(RULES.enclosure("diff", "licon1").one_way)           # 60
DIFF_SIDE = nm(RULES.enclosure("diff", "licon1").min)              # 40
TO_GATE = nm(RULES.separation("licon1", "gate").preferred)         # 75
L = nm(RULES.device("nfet_01v8")["l_min"])                         # 150

TWO_LICONS = 2 * CUT + LICON_SPACE + 2 * DIFF_END                  # 630


# ======================================================================
# MOS fingers
# ======================================================================

def test_two_licons_at_limit():
    assert TWO_LICONS == 630
    sheet = canvas()
    device = mos(sheet, "nfet_01v8", TWO_LICONS, L, 0, 0)
    assert [len(column) for column in device.cuts] == [2, 2]
    assert all(gap(*column) == LICON_SPACE for column in device.cuts)
    assert sheet.fallbacks == []


def test_one_licon_just_below_limit():
    sheet = canvas()
    device = mos(sheet, "nfet_01v8", TWO_LICONS - 5, L, 0, 0)
    assert [len(column) for column in device.cuts] == [1, 1]
    assert len(sheet.fallbacks) == 2
    assert {(fallback.primitive, fallback.layer) for fallback in sheet.fallbacks} == {("mos", "licon1")}
    assert [room(fallback) for fallback in sheet.fallbacks] == [two_cuts("licon1") - 5] * 2


@pytest.mark.parametrize("w, space", [(650, 190), (640, 170)])
def test_preferred_spacing_where_it_fits(w, space):
    assert 2 * CUT + LICON_PREFERRED + 2 * DIFF_END == 650
    expected = LICON_PREFERRED if w >= 650 else LICON_SPACE
    assert expected == space
    sheet = canvas()
    device = mos(sheet, "nfet_01v8", w, L, 0, 0)
    assert [len(column) for column in device.cuts] == [2, 2]
    assert all(gap(*column) == space for column in device.cuts)
    assert sheet.fallbacks == []


def test_width_below_device_minimum():
    assert nm(RULES.device("nfet_01v8")["w_min"]) == 420
    with pytest.raises(DrawError, match="below the minimum"):
        mos(canvas(), "nfet_01v8", 415, L, 0, 0)


def test_licon_to_gate():
    assert TO_GATE == 75
    device = mos(canvas(), "nfet_01v8", 650, L, 0, 0, fingers=2)
    for k, gate in enumerate(device.gates):
        for cut in device.cuts[k]:
            assert gate.left - cut.right == TO_GATE
        for cut in device.cuts[k + 1]:
            assert cut.left - gate.right == TO_GATE


@pytest.mark.parametrize("w", [420, 625, 630, 650, 1200])
def test_diffusion_encloses_licons(w):
    assert (DIFF_SIDE, DIFF_END) == (40, 60)
    sheet = canvas()
    device = mos(sheet, "pfet_01v8_hvt", w, L, 0, 0, fingers=2)
    terminals = sheet.region("diff") - sheet.region("poly")
    for cut in [cut for column in device.cuts for cut in column]:
        piece = next(piece for piece in terminals.each() if piece.bbox().contains(cut.center()))
        assert piece.is_box()
        outer = piece.bbox()
        left, right = cut.left - outer.left, outer.right - cut.right
        bottom, top = cut.bottom - outer.bottom, outer.top - cut.top
        assert min(left, right, bottom, top) >= DIFF_SIDE
        assert min(left, right) >= DIFF_END or min(bottom, top) >= DIFF_END


def test_hvtp_on_pfet_only():
    margin = nm(RULES.enclosure("hvtp", "pdiff").min)
    assert margin == 180
    sheet = canvas()
    device = mos(sheet, "pfet_01v8_hvt", 1200, L, 0, 0)
    assert (db.Region(device.diff.enlarged(margin, margin)) - sheet.region("hvtp")).is_empty()

    sheet = canvas()
    mos(sheet, "nfet_01v8", 650, L, 0, 0)
    assert sheet.region("hvtp").is_empty()


def test_hvtp_covers_threshold_box():
    sheet = canvas()
    extra = db.Box(-500, 1000, 1500, 2500)
    mos(sheet, "pfet_01v8_hvt", 1200, L, 0, 0, threshold_box=extra)
    assert (db.Region(extra) - sheet.region("hvtp")).is_empty()


def test_three_fingers():
    device = mos(canvas(), "nfet_01v8", 650, L, 0, 0, fingers=3)
    assert len(device.gates) == 3
    assert len(device.columns) == 4
    assert all(len(column) == 2 for column in device.cuts)


def test_zero_fingers_refused():
    with pytest.raises(DrawError):
        mos(canvas(), "nfet_01v8", 650, L, 0, 0, fingers=0)


def test_uncontacted_middle_column():
    sheet = canvas()
    device = mos(sheet, "nfet_01v8", 650, L, 0, 0, fingers=2, contacts=[True, False, True])
    assert device.columns[1] is None
    assert device.cuts[1] == []
    first, second = device.gates
    middle = db.Box(first.right, device.diff.bottom, second.left, device.diff.top)
    assert (sheet.region("licon1") & db.Region(middle)).is_empty()
    assert len(boxes(sheet, "licon1")) == 4


@pytest.mark.parametrize("align, bottom", [("low", 0), ("centre", 55), ("high", 110)])
def test_cut_row_alignment(align, bottom):
    span = 3 * CUT + 2 * LICON_PREFERRED
    assert span == 890
    cuts = cut_row(canvas(), "licon1", db.Box(0, 0, CUT, 1000), "probe", "licon1", False, align)
    assert len(cuts) == 3
    assert (cuts[0].bottom, cuts[-1].top) == (bottom, bottom + span)


def test_cut_row_unknown_alignment():
    with pytest.raises(DrawError, match="alignment"):
        cut_row(canvas(), "licon1", db.Box(0, 0, CUT, 1000), "probe", "licon1", False, "middle")


LEAST = [DIFF_SIDE + CUT + 55, 2 * 55 + CUT, nm(RULES.space("poly").min), 55 + CUT + DIFF_SIDE]


def test_least_widths_from_rule_table():
    assert nm(RULES.separation("licon1", "gate").min) == 55
    assert least_widths(canvas(), [True, True, False, True]) == LEAST == [265, 280, 210, 265]


def test_columns_at_least_widths():
    device = mos(canvas(), "pfet_01v8_hvt", 1000, L, 0, 0, fingers=3,
                 contacts=[True, True, False, True], widths=LEAST)
    assert device.diff.width() == sum(LEAST) + 3 * L
    first, second, _ = device.gates
    assert first.left - device.cuts[0][0].right == 55
    assert device.cuts[1][0].left - first.right == 55
    assert second.left - device.cuts[1][0].right == 55


@pytest.mark.parametrize("column", range(4))
def test_column_just_below_least_refused(column):
    widths = list(LEAST)
    widths[column] -= 5
    with pytest.raises(DrawError, match="shorter than the rules allow"):
        mos(canvas(), "pfet_01v8_hvt", 1000, L, 0, 0, fingers=3, contacts=[True, True, False, True], widths=widths)


def test_cut_row_limited_to_part_of_column():
    top = 1100 - DIFF_END
    rows = [(top - 2 * CUT - LICON_PREFERRED, top), None]
    device = mos(canvas(), "pfet_01v8_hvt", 1100, L, 0, 0, rows=rows)
    assert len(device.cuts[0]) == 2
    assert min(cut.bottom for cut in device.cuts[0]) >= rows[0][0]
    assert max(cut.top for cut in device.cuts[0]) == top
    assert len(device.cuts[1]) == 3


LI1_OVER = nm(RULES.enclosure("li1", "licon1").one_way)             # 80


@pytest.mark.parametrize("across", [(), (0,), (1,), (0, 1)])
def test_li1_enclosure_across_the_column(across):
    device = mos(canvas(), "nfet_01v8", 650, L, 0, 0, across=across)
    for k, (column, cuts) in enumerate(zip(device.columns, device.cuts)):
        reach = bounds(cuts)
        if k in across:
            assert column == reach.enlarged(LI1_OVER, 0)
        else:
            assert column == reach.enlarged(0, LI1_OVER)


SEPARATION = nm(RULES.separation("poly", "diff").min)                # 75
STEPPED = [285, CUT + 2 * (SEPARATION + DIFF_SIDE), 285]           # shared column at the limit


@pytest.mark.parametrize("widths, anchor", [([650, 420], "bottom"), ([420, 650], "bottom"), ([1000, 550], "top")])
def test_stepped_fingers(widths, anchor):
    assert STEPPED[1] == 400
    sheet = canvas()
    device = mos(sheet, "pfet_01v8_hvt", widths, L, 0, 0, fingers=2, anchor=anchor, widths=STEPPED)
    diff = sheet.region("diff")
    for gate, width in zip(device.gates, widths):
        channel = diff & db.Region(gate)
        assert channel.count() == 1 and channel.is_box()
        assert channel.bbox().height() == width
        if anchor == "bottom":
            assert channel.bbox().bottom == 0
        else:
            assert channel.bbox().top == max(widths)

    # The shared column keeps the wider finger's height over its licons, and
    # its step lies at least the poly to diffusion spacing from the narrower gate
    shared = device.cuts[1]
    assert len(shared) == 2
    around = bounds_of(shared).enlarged(DIFF_SIDE, DIFF_END)
    assert (db.Region(around) - diff).is_empty()
    narrow = device.gates[1] if widths[0] > widths[1] else device.gates[0]
    steps = [edge.p1.x for edge in diff.edges().each() if edge.dx() == 0 and device.gates[0].right < edge.p1.x < device.gates[1].left]
    assert len(steps) == 1
    assert min(abs(steps[0] - narrow.left), abs(steps[0] - narrow.right)) == SEPARATION


def test_step_too_near_the_narrower_gate():
    with pytest.raises(DrawError, match="too short to step"):
        mos(canvas(), "nfet_01v8", [650, 420], L, 0, 0, fingers=2, widths=[285, STEPPED[1] - 10, 285])
    with pytest.raises(DrawError, match="too short to step"):
        mos(canvas(), "nfet_01v8", [650, 420], L, 0, 0, fingers=2)
    with pytest.raises(DrawError, match="only at a contacted column"):
        mos(canvas(), "nfet_01v8", [650, 420], L, 0, 0, fingers=2, contacts=[True, False, True])


def test_finger_widths_must_match_fingers():
    with pytest.raises(DrawError, match="needs 2 widths"):
        mos(canvas(), "nfet_01v8", [650], L, 0, 0, fingers=2)
    with pytest.raises(DrawError, match="below the minimum"):
        mos(canvas(), "nfet_01v8", [650, 415], L, 0, 0, fingers=2)
    with pytest.raises(DrawError, match="anchor"):
        mos(canvas(), "nfet_01v8", 650, L, 0, 0, anchor="middle")


def bounds_of(boxes):
    total = db.Box()
    for box in boxes:
        total += box
    return total


# ======================================================================
# Taps
# ======================================================================

TAP_END = nm(RULES.enclosure("tap", "licon1").one_way)             # 120
TWO_TAP_LICONS = 2 * CUT + LICON_SPACE + 2 * TAP_END               # 750


@pytest.mark.parametrize("horizontal", [False, True])
def test_tap_two_licons_at_limit(horizontal):
    assert TWO_TAP_LICONS == 750
    sheet = canvas()
    tap(sheet, "ptap", 0, 0, TWO_TAP_LICONS, horizontal=horizontal)
    assert len(boxes(sheet, "licon1")) == 2
    assert sheet.fallbacks == []


@pytest.mark.parametrize("horizontal", [False, True])
def test_tap_one_licon_just_below_limit(horizontal):
    sheet = canvas()
    tap(sheet, "ntap", 0, 0, TWO_TAP_LICONS - 5, horizontal=horizontal)
    assert len(boxes(sheet, "licon1")) == 1
    assert [(fallback.primitive, fallback.layer) for fallback in sheet.fallbacks] == [("tap", "licon1")]
    assert room(sheet.fallbacks[0]) == two_cuts("licon1") - 5


def test_tap_below_minimum_area():
    # The strip is 0.17 um wide, so 0.41 um gives 0.0697 um2 against 0.07011 um2
    assert RULES.area("tap").min == 0.07011
    with pytest.raises(DrawError, match="below the tap area"):
        tap(canvas(), "ptap", 0, 0, 410)
    tap(canvas(), "ptap", 0, 0, 415)


def test_tap_unknown_kind():
    with pytest.raises(DrawError, match="unknown tap kind 'wtap'"):
        tap(canvas(), "wtap", 0, 0, TWO_TAP_LICONS)


# ======================================================================
# Via stacks
# ======================================================================

MCON = nm(RULES.cut("mcon").size)                                  # 170
MCON_END = nm(RULES.enclosure("met1", "mcon").one_way)             # 60
TWO_MCONS = 2 * MCON + nm(RULES.space("mcon").min) + 2 * MCON_END  # 650
MCON_ACROSS = MCON + 2 * nm(RULES.enclosure("met1", "mcon").min)   # 230


def test_two_mcons_at_limit():
    assert (TWO_MCONS, MCON_ACROSS) == (650, 230)
    sheet = canvas()
    drawn, cuts = via_stack(sheet, "li1", "met1", db.Box(0, 0, TWO_MCONS, MCON_ACROSS))
    assert set(drawn) == {"li1", "met1"}
    assert len(cuts["mcon"]) == 2
    assert sheet.fallbacks == []


def test_one_mcon_just_below_limit():
    sheet = canvas()
    _, cuts = via_stack(sheet, "li1", "met1", db.Box(0, 0, MCON_ACROSS, TWO_MCONS - 5))
    assert len(cuts["mcon"]) == 1
    assert [(fallback.primitive, fallback.layer) for fallback in sheet.fallbacks] == [("via_stack", "mcon")]
    assert room(sheet.fallbacks[0]) == two_cuts("mcon") - 5


def test_li1_to_met2():
    sheet = canvas()
    drawn, cuts = via_stack(sheet, "li1", "met2", db.Box(0, 0, 650, 320))
    assert set(drawn) == {"li1", "met1", "met2"}
    assert len(cuts["mcon"]) == 2 and len(cuts["via"]) == 2
    assert len(boxes(sheet, "mcon")) == 2 and len(boxes(sheet, "via")) == 2
    assert sheet.fallbacks == []


def test_stack_too_narrow():
    with pytest.raises(DrawError, match="mcon does not fit across"):
        via_stack(canvas(), "li1", "met1", db.Box(0, 0, TWO_MCONS, MCON_ACROSS - 5))


def test_stack_upside_down():
    with pytest.raises(DrawError, match="no via stack from met2 to li1"):
        via_stack(canvas(), "met2", "li1", db.Box(0, 0, TWO_MCONS, MCON_ACROSS))


# ======================================================================
# Poly contacts
# ======================================================================

TWO_POLY_LICONS = 2 * CUT + LICON_SPACE                            # 510


@pytest.mark.parametrize("vertical", [False, True])
def test_poly_contact_two_at_limit(vertical):
    assert TWO_POLY_LICONS == 510
    along = nm(RULES.enclosure("poly", "licon1").one_way)
    across = nm(RULES.enclosure("poly", "licon1").min)
    npc = nm(RULES.enclosure("npc", "licon1").min)
    assert (along, across, npc) == (80, 50, 100)

    sheet = canvas()
    box = db.Box(0, 0, TWO_POLY_LICONS, CUT)
    if vertical:
        box = db.Box(0, 0, CUT, TWO_POLY_LICONS)
        along, across = across, along
    pad = poly_contact(sheet, box)
    assert len(pad["cuts"]) == 2
    assert sheet.fallbacks == []
    span = pad["cuts"][0] + pad["cuts"][1]
    assert pad["poly"] == span.enlarged(along, across)
    assert pad["npc"] == span.enlarged(npc, npc)


def test_poly_contact_one_just_below_limit():
    sheet = canvas()
    pad = poly_contact(sheet, db.Box(0, 0, TWO_POLY_LICONS - 5, CUT))
    assert len(pad["cuts"]) == 1
    recorded = [(fallback.primitive, fallback.layer) for fallback in sheet.fallbacks]
    assert recorded == [("poly_contact", "licon1")]
    assert room(sheet.fallbacks[0]) == two_cuts("licon1") - 5


def test_poly_contact_turned_upright():
    along = nm(RULES.enclosure("poly", "licon1").one_way)
    across = nm(RULES.enclosure("poly", "licon1").min)
    over = nm(RULES.enclosure("li1", "licon1").one_way)
    assert (along, across, over) == (80, 50, 80)
    sheet = canvas()
    pad = poly_contact(sheet, db.Box(0, 0, CUT, CUT), vertical=True, li1_vertical=True)
    assert pad["poly"] == db.Box(-across, -along, CUT + across, CUT + along)
    assert pad["li1"] == db.Box(0, -over, CUT, CUT + over)

    sheet = canvas()
    pad = poly_contact(sheet, db.Box(0, 0, CUT, CUT))
    assert pad["poly"] == db.Box(-along, -across, CUT + along, CUT + across)
    assert pad["li1"] == db.Box(0, -over, CUT, CUT + over)


# ======================================================================
# Built cells
# ======================================================================

OUTLINES = {
    "chelvo_sc__inv_1": (1440, 3330),
    "chelvo_sc__maj3_1": (3840, 3330),
    "chelvo_sc__a21oi_1": (1920, 3330),
    "chelvo_sc__tap_1": (480, 3330),
    "chelvo_sc__fill_1": (480, 3330),
    "chelvo_sc__decap_4": (1920, 3330),
}

# One-cut fallbacks each cell is drawn with, by primitive and cut layer
FALLBACKS = {
    "chelvo_sc__maj3_1": {("mos", "licon1"): 6, ("poly_contact", "licon1"): 5},
    "chelvo_sc__a21oi_1": {("poly_contact", "licon1"): 3},
}


@pytest.mark.parametrize("name", sorted(OUTLINES))
def test_built_cell(built, name):
    width, height = OUTLINES[name]
    assert width == nm(library.cell(name).sites * RULES.row.site_width)
    assert height == nm(RULES.row.height)

    path = built / f"{name}.gds"
    assert path.is_file()
    layout = db.Layout()
    layout.read(str(path))
    assert [cell.name for cell in layout.top_cells()] == [name]
    top = layout.top_cells()[0]
    outline = db.Region(top.begin_shapes_rec(layout.layer(235, 4))).merged()
    assert outline.count() == 1
    assert outline.bbox() == db.Box(0, 0, width, height)
    assert outline.is_box()


def li1_rail_gaps(drawn, sites):
    """Rails whose li1 is not one piece across the cell. signoff's lef judges the met1 rails."""
    width = nm(sites * RULES.row.site_width)
    half = nm(RULES.row.li1_rail_width) // 2
    gaps = []
    for rail, y in (("VGND", 0), ("VPWR", nm(RULES.row.height))):
        band = db.Region(db.Box(0, y - half, width, y + half))
        if not (band - drawn.region("li1")).is_empty():
            gaps.append(rail)
    return gaps


@pytest.mark.parametrize("name", sorted(library.CELLS))
def test_li1_rails_are_whole(name):
    assert li1_rail_gaps(cells.draw(name, RULES), library.cell(name).sites) == []


RAIL_HALF = nm(RULES.row.li1_rail_width) // 2
HEIGHT = nm(RULES.row.height)
TWO_SITES = 2 * nm(RULES.row.site_width)


@pytest.mark.parametrize("vgnd, vpwr, gaps", [
    ([(0, TWO_SITES)], [(0, TWO_SITES)], []),
    ([(0, TWO_SITES - 5)], [(0, TWO_SITES)], ["VGND"]),
    ([(0, TWO_SITES)], [(5, TWO_SITES)], ["VPWR"]),
    ([(0, 475), (480, TWO_SITES)], [(0, TWO_SITES)], ["VGND"]),
    ([(0, 480), (480, TWO_SITES)], [(0, 480), (480, TWO_SITES)], []),
    ([], [], ["VGND", "VPWR"]),
])
def test_li1_rail_gap_just_past_whole(vgnd, vpwr, gaps):
    probe = canvas()
    for pieces, y in ((vgnd, 0), (vpwr, HEIGHT)):
        for left, right in pieces:
            probe.box("li1", db.Box(left, y - RAIL_HALF, right, y + RAIL_HALF))
    assert li1_rail_gaps(probe, 2) == gaps


@pytest.mark.parametrize("name", sorted(library.CELLS))
def test_built_cell_fallbacks(name):
    drawn = cells.draw(name, rules.load()).fallbacks
    for fallback in drawn:
        assert room(fallback) < two_cuts(fallback.layer), f"{name}: {fallback}"
    counted = collections.Counter((fallback.primitive, fallback.layer) for fallback in drawn)
    assert dict(counted) == FALLBACKS.get(name, {})


@pytest.mark.parametrize("name", sorted(library.CELLS))
def test_threshold_band_through_every_cell(name):
    drawn = cells.draw(name, RULES)
    width = nm(library.cell(name).sites * RULES.row.site_width)
    band = db.Region(db.Box(0, nm(RULES.row.implant_split), width, nm(RULES.row.height)))
    assert (band - drawn.region("hvtp")).is_empty()


# ======================================================================
# Pin tracks
# ======================================================================

TRACK_3 = nm(RULES.row.track(3))                                   # 1295
CLEAR = nm(RULES.width("met1").min) // 2 + nm(RULES.space("met1").min)  # 210
REACH = frame.via_reach(canvas())                                  # 160


@pytest.mark.parametrize("top, blocked", [
    (TRACK_3 - CLEAR, [1, 2]),
    (TRACK_3 - CLEAR + 5, [1, 2, 3]),
])
def test_track_blocked_just_inside_spacing(top, blocked):
    assert frame.blocked_tracks(canvas(), db.Box(0, 300, 260, top)) == blocked


@pytest.mark.parametrize("top, reached", [
    (TRACK_3 + REACH, [3]),
    (TRACK_3 + REACH - 5, []),
])
def test_track_reached_with_via_enclosure(top, reached):
    assert frame.reached_tracks(canvas(), db.Box(0, TRACK_3 - REACH, 260, top)) == reached


def test_free_tracks_of_crossed_cell():
    probe = canvas()
    probe.box("met1", db.Box(0, TRACK_3 - REACH, 260, TRACK_3 + REACH))
    probe.box("met1", db.Box(600, nm(RULES.row.track(6)) - REACH, 860, nm(RULES.row.track(7)) + REACH))
    assert frame.free_tracks(probe) == [1, 2, 4, 5]


def signal_pins(canvas, cell):
    shapes = list(canvas.region("met1").merged().each())
    labels = db.Texts(canvas.cell.begin_shapes_rec(canvas.index("met1_label")))
    pins = {}
    for text in labels.each():
        if text.string in cell.inputs + cell.outputs:
            hits = [shape for shape in shapes if shape.inside(text.position())]
            assert len(hits) == 1, f"{cell.name}: no single met1 shape under {text.string}"
            pins[text.string] = hits[0].bbox()
    assert sorted(pins) == sorted(cell.inputs + cell.outputs)
    return pins


@pytest.mark.parametrize("name", sorted(library.CELLS))
def test_pins_span_two_or_three_tracks(name):
    cell = library.cell(name)
    drawn = cells.draw(name, RULES)
    for pin, box in signal_pins(drawn, cell).items():
        assert len(frame.reached_tracks(drawn, box)) >= 2, f"{name}/{pin} reaches fewer than two tracks"
        assert len(frame.blocked_tracks(drawn, box)) <= 3, f"{name}/{pin} blocks more than three tracks"


def pins_with_stubs(canvas, cell):
    """Signal pins whose met1 is not one rectangle."""
    shapes = list(canvas.region("met1").merged().each())
    labels = db.Texts(canvas.cell.begin_shapes_rec(canvas.index("met1_label")))
    return sorted(text.string for text in labels.each()
                  if text.string in cell.inputs + cell.outputs
                  and not any(shape.inside(text.position()) and shape.is_box() for shape in shapes))


@pytest.mark.parametrize("name", sorted(library.CELLS))
def test_pins_are_rectangles(name):
    assert pins_with_stubs(cells.draw(name, RULES), library.cell(name)) == []


@pytest.mark.parametrize("stub, found", [(0, []), (50, ["A"])])
def test_pin_with_a_stub(stub, found):
    probe = canvas()
    probe.box("met1", db.Box(0, 1000, 260, 1800))
    if stub:
        probe.box("met1", db.Box(260, 1200, 260 + stub, 1500))
    probe.text("met1_label", "A", 130, 1400)
    assert pins_with_stubs(probe, library.cell("chelvo_sc__inv_1")) == found


def test_inverter_leaves_five_tracks():
    assert frame.free_tracks(cells.draw("chelvo_sc__inv_1", RULES)) == [1, 2, 5, 6, 7]


def test_a21oi_leaves_tracks_five_to_seven():
    assert set(frame.free_tracks(cells.draw("chelvo_sc__a21oi_1", RULES))) >= {5, 6, 7}


def test_decap_leaves_every_track():
    drawn = cells.draw("chelvo_sc__decap_4", RULES)
    first, last = RULES.row.pin_tracks
    assert frame.free_tracks(drawn) == list(range(first, last + 1)) == [1, 2, 3, 4, 5, 6, 7]


# ======================================================================
# Devices against the schematic
# ======================================================================

class GateError(Exception):
    pass


def drawn_devices(region):
    """Model, w and l in nm of every gate (poly over diff) that region(layer) gives."""
    poly, diff = region("poly"), region("diff")
    terminals = diff - poly
    found = collections.Counter()
    for gate in (poly & diff).merged().each():
        if not gate.is_box():
            raise GateError(f"gate at {gate.bbox().p1} is not a rectangle")
        box = gate.bbox()
        sides = {name: not (terminals & db.Region(edge)).is_empty() for name, edge in (
            ("left", db.Box(box.left - 1, box.bottom, box.left, box.top)),
            ("right", db.Box(box.right, box.bottom, box.right + 1, box.top)),
            ("bottom", db.Box(box.left, box.bottom - 1, box.right, box.bottom)),
            ("top", db.Box(box.left, box.top, box.right, box.top + 1)))}
        if sides["left"] and sides["right"] and not (sides["bottom"] or sides["top"]):
            w, l = box.height(), box.width()
        elif sides["bottom"] and sides["top"] and not (sides["left"] or sides["right"]):
            w, l = box.width(), box.height()
        else:
            raise GateError(f"gate at {box.p1} has no source and drain on two opposite sides")
        if (db.Region(box) - region("nwell")).is_empty():
            model = "pfet_01v8_hvt" if (db.Region(box) - region("hvtp")).is_empty() else "pfet_01v8"
        else:
            model = "nfet_01v8"
        found[model, w, l] += 1
    return found


def schematic_devices(name):
    found = collections.Counter()
    for line in (SCHEMATICS / f"{name}.spice").read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        model = next(word for word in words if word.startswith("sky130_fd_pr__"))
        sizes = dict(word.split("=") for word in words if "=" in word)
        found[model.removeprefix("sky130_fd_pr__"), nm(float(sizes["w"])), nm(float(sizes["l"]))] += 1
    return found


def gds_region(path, name):
    layout, cell = gds.read_cell(path, name, RULES)

    def region(layer):
        index = layout.find_layer(*RULES.layer(layer))
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()

    return region


@pytest.mark.parametrize("name", sorted(library.CELLS))
def test_gates_match_the_schematic(built, name):
    assert drawn_devices(gds_region(built / f"{name}.gds", name)) == schematic_devices(name)


def test_decap_gate_area(built):
    name = "chelvo_sc__decap_4"
    found = drawn_devices(gds_region(built / f"{name}.gds", name))
    assert found == {("nfet_01v8", 640, 1090): 1, ("pfet_01v8_hvt", 1270, 1030): 1}
    assert sum(count * w * l for (_, w, l), count in found.items()) / 1e6 == pytest.approx(2.0057)


@pytest.mark.parametrize("nfet, pfet, equal", [
    ((640, 1090), (1270, 1030), True),
    ((635, 1090), (1270, 1030), False),
    ((640, 1085), (1270, 1030), False),
    ((640, 1090), (1270, 1035), False),
], ids=["equal", "nfet-narrower", "nfet-shorter", "pfet-longer"])
def test_probe_gates_against_the_decap_schematic(nfet, pfet, equal):
    probe = canvas()
    probe.box("nwell", db.Box(-1000, 2000, 3000, 5000))
    mos(probe, "nfet_01v8", *nfet, 0, 0)
    mos(probe, "pfet_01v8_hvt", *pfet, 0, 3000)
    assert (drawn_devices(probe.region) == schematic_devices("chelvo_sc__decap_4")) is equal


def test_pfet_without_hvtp_measured_as_svt():
    probe = canvas()
    probe.box("nwell", db.Box(-1000, -1000, 3000, 3000))
    mos(probe, "pfet_01v8_hvt", 1270, 1030, 0, 0)
    probe.replace("hvtp", db.Region())
    assert drawn_devices(probe.region) == {("pfet_01v8", 1270, 1030): 1}


def test_gate_upright_measured():
    probe = canvas()
    probe.box("diff", db.Box(0, 0, 640, 1500))
    probe.box("poly", db.Box(-150, 300, 790, 1390))
    assert drawn_devices(probe.region) == {("nfet_01v8", 640, 1090): 1}


@pytest.mark.parametrize("poly, says", [
    ([db.Box(500, -150, 1590, 790), db.Box(1590, 200, 1700, 400)], "not a rectangle"),
    ([db.Box(500, -150, 2150, 790)], "no source and drain"),
], ids=["stepped", "one-sided"])
def test_gate_not_a_device_refused(poly, says):
    probe = canvas()
    probe.box("diff", db.Box(0, 0, 2000, 640))
    for box in poly:
        probe.box("poly", box)
    with pytest.raises(GateError, match=says):
        drawn_devices(probe.region)