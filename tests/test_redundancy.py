# ======================================================================
# test_redundancy.py   Tests of the contact redundancy check
# ======================================================================

import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

from chelvo import cells, gds, library, redundancy, rules
from chelvo.primitives import Canvas, Fallback, mos, via_stack

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

RULES = rules.load()
LIMITS = redundancy.Limits.read(RULES)

PROBE = "probe"
INV = "chelvo_sc__inv_1"
FILL = "chelvo_sc__fill_1"


def nm(um):
    return RULES.nm(um)


def two_cut_length(cut):
    return 2 * nm(RULES.cut(cut).size) + nm(RULES.space(cut).min)


# ======================================================================
# Layouts
# ======================================================================

def write(tmp_path, shapes, name=PROBE, width=2400, height=3330, transpose=False):
    """A cell of plain boxes, given in nm, with its outline; transpose swaps x and y."""
    layout = db.Layout()
    layout.dbu = RULES.dbu
    cell = layout.create_cell(name)
    outline = db.Box(0, 0, width, height)
    for layer, box in [("prboundary", outline)] + list(shapes):
        if transpose:
            box = db.Box(box.bottom, box.left, box.top, box.right)
        cell.shapes(layout.layer(*RULES.layer(layer))).insert(box)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def drawn(tmp_path, canvas):
    path = tmp_path / f"{canvas.cell.name}.gds"
    canvas.write(path)
    return path


def remove(canvas, layer, box):
    canvas.replace(layer, canvas.region(layer) - db.Region(box))


def judge(path, fallbacks=(), name=PROBE, copies=redundancy.COPIES):
    verdict, _ = redundancy.judge(path, name, RULES, LIMITS, list(fallbacks), copies)
    return verdict


def ones(verdict):
    return [connection for connection in verdict.connections if len(connection.cuts) == 1]


def command(*arguments):
    return subprocess.run([sys.executable, "-m", "chelvo.redundancy", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


# ======================================================================
# Rails in a row
# ======================================================================

def test_fill_1_in_a_row_passes(built):
    verdict = judge(built / f"{FILL}.gds", name=FILL)
    assert verdict.failures == []
    assert [(item.cut, len(item.cuts), item.along) for item in verdict.connections] == [("mcon", 3, True)] * 2


def test_fill_1_alone_shows_rails_as_fallbacks(built):
    # Alone, each rail is a one-mcon connection in a 0.48 by 0.17 um room
    # that no primitive recorded; only the row shows it as one connection
    # of several cuts.
    verdict = judge(built / f"{FILL}.gds", name=FILL, copies=1)
    single = ones(verdict)
    assert len(single) == len(verdict.connections) == 2
    for connection in single:
        assert (connection.cut, connection.fits, connection.record) == ("mcon", None, None)
        room = connection.room.bbox()
        assert (room.width(), room.height()) == (nm(RULES.row.site_width), nm(RULES.row.li1_rail_width))


@pytest.mark.parametrize("side", ["left", "right"])
def test_connection_across_the_cell_edge_is_judged_whole(tmp_path, side):
    # Each edge holds half a pad of li1 and met1, 0.35 um long, and only one
    # half holds an mcon. Abutted, the halves make one pad with room for two.
    width, half = 1440, 350
    pads = [db.Box(0, 1400, half, 1630), db.Box(width - half, 1400, width, 1630)]
    cut = db.Box(60, 1430, 230, 1600) if side == "left" else db.Box(width - 230, 1430, width - 60, 1600)
    shapes = [(layer, pad) for pad in pads for layer in ("li1", "met1")] + [("mcon", cut)]
    verdict = judge(write(tmp_path, shapes, width=width))
    assert [(item.cut, item.fits, item.along) for item in ones(verdict)] == [("mcon", "x", True)]
    assert len(verdict.failures) == 1 and "single cut" in verdict.failures[0]

    alone = judge(write(tmp_path, shapes, width=width), copies=1)
    assert [(item.cut, item.fits) for item in ones(alone)] == [("mcon", None)]
    assert alone.failures == []


# ======================================================================
# Via stacks
# ======================================================================

def stack(tmp_path, keep, vertical):
    canvas = Canvas(RULES, PROBE)
    canvas.box("prboundary", db.Box(0, 0, 2400, 3330))
    box = db.Box(1000, 1200, 1260, 1920) if vertical else db.Box(800, 1400, 1520, 1660)
    _, cuts = via_stack(canvas, "li1", "met2", box)
    assert [len(row) for row in cuts.values()] == [2, 2]
    for cut in cuts["via"][keep:]:
        remove(canvas, "via", cut)
    return drawn(tmp_path, canvas), canvas.fallbacks


@pytest.mark.parametrize("vertical", [True, False], ids=["vertical", "horizontal"])
def test_stack_with_one_via_fails(tmp_path, vertical):
    verdict = judge(*stack(tmp_path, 1, vertical))
    assert [(item.cut, item.fits) for item in ones(verdict)] == [("via", "y" if vertical else "x")]
    assert len(verdict.failures) == 1
    assert "single cut: via on met1" in verdict.failures[0]


@pytest.mark.parametrize("vertical", [True, False], ids=["vertical", "horizontal"])
def test_stack_with_two_vias_passes(tmp_path, vertical):
    verdict = judge(*stack(tmp_path, 2, vertical))
    assert verdict.failures == []
    assert sorted((item.cut, len(item.cuts)) for item in verdict.connections) == [("mcon", 2), ("via", 2)]


# ======================================================================
# Diffusion just below and at the two-cut width
# ======================================================================

DIFF_SIDE = nm(RULES.enclosure("diff", "licon1").min)
DIFF_END = nm(RULES.enclosure("diff", "licon1").one_way)
TWO_LICONS = two_cut_length("licon1") + 2 * DIFF_END
ROW_BOX = (840, 1460, 1010, 1460 + TWO_LICONS - 2 * DIFF_END)


def diffusion(tmp_path, length):
    """A column of diffusion, one licon wide with the least enclosure on its sides, holding one licon."""
    cut = nm(RULES.cut("licon1").size)
    x, y = ROW_BOX[0] - DIFF_SIDE, ROW_BOX[1] - DIFF_END
    shapes = [("diff", db.Box(x, y, x + cut + 2 * DIFF_SIDE, y + length)),
              ("li1", db.Box(x, y, x + cut + 2 * DIFF_SIDE, y + length)),
              ("licon1", db.Box(x + DIFF_SIDE, y + DIFF_END, x + DIFF_SIDE + cut, y + DIFF_END + cut))]
    return write(tmp_path, shapes)


def test_diffusion_below_two_cut_width_passes(tmp_path):
    assert TWO_LICONS == 630
    record = Fallback("mos", "licon1", ROW_BOX, "probe")
    verdict = judge(diffusion(tmp_path, TWO_LICONS - 5), [record])
    assert verdict.failures == []
    assert [(item.lower, item.fits, item.record) for item in ones(verdict)] == [("diff", None, record)]


def test_diffusion_at_two_cut_width_with_one_licon_fails(tmp_path):
    record = Fallback("mos", "licon1", ROW_BOX, "probe")
    verdict = judge(diffusion(tmp_path, TWO_LICONS), [record])
    assert [(item.lower, item.fits, item.record) for item in ones(verdict)] == [("diff", "y", record)]
    assert len(verdict.failures) == 1 and "single cut: licon1 on diff" in verdict.failures[0]


# ======================================================================
# Each limit, at it and 5 nm short of it
# ======================================================================

# Conductors whose enclosure each cut layer is judged by, and the pair an upper cut joins
ENCLOSING = {"licon1": ["diff", "tap", "poly"], "mcon": ["li1", "met1"], "via": ["met1", "met2"]}
JOINED = {"mcon": ("li1", "met1"), "via": ("met1", "met2")}


def enclosure_case(cut, tight, short):
    """One cut in a row's worth of tight conductor; short takes 5 nm off one side's enclosure."""
    size = nm(RULES.cut(cut).size)
    rule = RULES.enclosure(tight, cut)
    low, one_way = nm(rule.min), nm(rule.one_way if rule.one_way is not None else rule.min)
    x, y = 800, 1400
    width = two_cut_length(cut) + 2 * one_way - (5 if short == "one_way" else 0)
    height = size + 2 * low
    shapes = [(cut, db.Box(x + one_way, y + low, x + one_way + size, y + low + size))]
    if short == "min":
        # Lower the top edge only where the second cut would go, so that a
        # zero enclosure still holds the first cut
        middle = x + one_way + size + nm(RULES.space(cut).min) // 2
        shapes += [(tight, db.Box(x, y, middle, y + height)), (tight, db.Box(middle, y, x + width, y + height - 5))]
    else:
        shapes.append((tight, db.Box(x, y, x + width, y + height)))
    other = "li1" if cut == "licon1" else next(layer for layer in JOINED[cut] if layer != tight)
    shapes.append((other, db.Box(x - 300, y - 300, x + width + 300, y + height + 300)))
    return shapes


CASES_ENCLOSURE = [(cut, conductor, side)
                   for cut, conductors in ENCLOSING.items()
                   for conductor in conductors
                   for side in (["min", "one_way"] if RULES.enclosure(conductor, cut).one_way is not None
                                else ["min"])]


@pytest.mark.parametrize("transpose", [False, True], ids=["along-x", "along-y"])
@pytest.mark.parametrize("cut, conductor, side", CASES_ENCLOSURE,
                         ids=[f"{conductor}.{cut}-{side}" for cut, conductor, side in CASES_ENCLOSURE])
def test_enclosure_at_limit_fails(tmp_path, cut, conductor, side, transpose):
    shapes = enclosure_case(cut, conductor, None)
    verdict = judge(write(tmp_path, shapes, transpose=transpose))
    assert [(item.cut, item.fits) for item in ones(verdict)] == [(cut, "y" if transpose else "x")]
    assert len(verdict.failures) == 1 and "single cut" in verdict.failures[0]


@pytest.mark.parametrize("transpose", [False, True], ids=["along-x", "along-y"])
@pytest.mark.parametrize("cut, conductor, side", CASES_ENCLOSURE,
                         ids=[f"{conductor}.{cut}-{side}" for cut, conductor, side in CASES_ENCLOSURE])
def test_enclosure_short_of_limit_passes(tmp_path, cut, conductor, side, transpose):
    shapes = enclosure_case(cut, conductor, side)
    verdict = judge(write(tmp_path, shapes, transpose=transpose))
    assert [(item.cut, item.fits) for item in ones(verdict)] == [(cut, None)]
    assert verdict.failures == []


def gate_case(gate_left):
    """A column of diffusion left of a gate, with one licon; two fit once the gate is 0.605 um in."""
    x, y, height = 800, 1400, 420
    cut = nm(RULES.cut("licon1").size)
    side = nm(RULES.enclosure("diff", "licon1").min)
    return [("diff", db.Box(x, y, x + gate_left + 150 + 300, y + height)),
            ("poly", db.Box(x + gate_left, y - 130, x + gate_left + 150, y + height + 130)),
            ("licon1", db.Box(x + side, y + 125, x + side + cut, y + 125 + cut)),
            ("li1", db.Box(x, y + 45, x + 300, y + 375))]


def pad(x=800, y=1400):
    """A poly pad 0.65 um long with one licon at its left end, which holds two licons."""
    cut = nm(RULES.cut("licon1").size)
    side = nm(RULES.enclosure("poly", "licon1").min)
    end = nm(RULES.enclosure("poly", "licon1").one_way)
    return [("poly", db.Box(x, y, x + 650, y + cut + 2 * end)),
            ("licon1", db.Box(x + side, y + end, x + side + cut, y + end + cut))]


def poly_case(diff_left):
    """The pad beside a diffusion; two fit once the diffusion is 0.75 um in."""
    x, y = 800, 1400
    return pad(x, y) + [("li1", db.Box(x, y, x + 650, y + 330)),
                        ("diff", db.Box(x + diff_left, y - 100, x + diff_left + 500, y + 430))]


def li1_case(foreign_left):
    """The pad with li1 around its one licon and li1 of another net to the right; two fit
    once that li1 is 0.73 um in."""
    x, y = 800, 1400
    side = nm(RULES.enclosure("poly", "licon1").min)
    return pad(x, y) + [("li1", db.Box(x + side, y, x + side + nm(RULES.cut("licon1").size), y + 330)),
                        ("li1", db.Box(x + foreign_left, y - 300, x + foreign_left + 300, y + 630))]


GATE_LIMIT = (nm(RULES.enclosure("diff", "licon1").min) + two_cut_length("licon1")
              + nm(RULES.separation("licon1", "gate").min))
POLY_LIMIT = (nm(RULES.enclosure("poly", "licon1").min) + two_cut_length("licon1")
              + nm(RULES.separation("polylicon", "diff").min))
LI1_LIMIT  = (nm(RULES.enclosure("poly", "licon1").min) + two_cut_length("licon1")
              + nm(RULES.space("li1").min))
KEEPOUTS   = [(gate_case, GATE_LIMIT, "diff"), (poly_case, POLY_LIMIT, "poly"), (li1_case, LI1_LIMIT, "poly")]


@pytest.mark.parametrize("transpose", [False, True], ids=["along-x", "along-y"])
@pytest.mark.parametrize("case, limit, lower", KEEPOUTS, ids=["gate", "poly-to-diff", "li1-to-li1"])
def test_keepout_at_limit_fails(tmp_path, case, limit, lower, transpose):
    assert (GATE_LIMIT, POLY_LIMIT, LI1_LIMIT) == (605, 750, 730)
    verdict = judge(write(tmp_path, case(limit), transpose=transpose))
    assert [(item.lower, item.fits) for item in ones(verdict)] == [(lower, "y" if transpose else "x")]
    assert len(verdict.failures) == 1 and "single cut" in verdict.failures[0]


@pytest.mark.parametrize("transpose", [False, True], ids=["along-x", "along-y"])
@pytest.mark.parametrize("case, limit, lower", KEEPOUTS, ids=["gate", "poly-to-diff", "li1-to-li1"])
def test_keepout_short_of_limit_passes(tmp_path, case, limit, lower, transpose):
    verdict = judge(write(tmp_path, case(limit - 5), transpose=transpose))
    assert [(item.lower, item.fits) for item in ones(verdict)] == [(lower, None)]
    assert verdict.failures == []


# ======================================================================
# Cuts outside every overlap
# ======================================================================

def test_cut_without_upper_conductor_fails(tmp_path):
    shapes = [("li1", db.Box(800, 1400, 1100, 1700)), ("mcon", db.Box(850, 1450, 1020, 1620))]
    verdict = judge(write(tmp_path, shapes))
    assert verdict.connections == []
    assert len(verdict.failures) == 1 and "lies in no overlap of li1 and met1" in verdict.failures[0]


def test_cut_across_two_conductors_fails(tmp_path):
    shapes = [("diff", db.Box(800, 1400, 1400, 1820)), ("poly", db.Box(1000, 1200, 1150, 2020)),
              ("li1", db.Box(800, 1400, 1400, 1820)), ("licon1", db.Box(990, 1525, 1160, 1695))]
    verdict = judge(write(tmp_path, shapes))
    assert len(verdict.failures) == 1 and "lies in no overlap of diff and li1" in verdict.failures[0]


def test_cut_in_the_gate_keepout_fails(tmp_path):
    shapes = gate_case(GATE_LIMIT)
    shapes[2] = ("licon1", db.Box(800 + GATE_LIMIT - 200, 1525, 800 + GATE_LIMIT - 30, 1695))
    shapes[3] = ("li1", db.Box(800, 1445, 800 + GATE_LIMIT, 1775))
    verdict = judge(write(tmp_path, shapes))
    assert len(verdict.failures) == 1 and "lies in the keep-out" in verdict.failures[0]


def test_slot_cut_fails(tmp_path):
    shapes = [("li1", db.Box(800, 1400, 1500, 1700)), ("met1", db.Box(800, 1400, 1500, 1700)),
              ("mcon", db.Box(850, 1450, 1380, 1620))]
    verdict = judge(write(tmp_path, shapes))
    assert len(verdict.failures) == 1 and "is not a 0.170 um square cut" in verdict.failures[0]


def test_cell_without_cuts_fails(tmp_path):
    verdict = judge(write(tmp_path, [("li1", db.Box(800, 1400, 1100, 1700))]))
    assert len(verdict.failures) == 1 and "nothing to judge" in verdict.failures[0]


# ======================================================================
# Records of the primitives
# ======================================================================

def test_stale_fallback_record_fails(built):
    where = (155, 1215, 325, 1385)           # the lower mcon of pin A's stack, one of two
    verdict = judge(built / f"{INV}.gds", [Fallback("via_stack", "mcon", where, "probe")], name=INV)
    assert len(verdict.failures) == 1 and "stale fallback record" in verdict.failures[0]


def test_record_of_another_layer_is_stale(tmp_path):
    verdict = judge(diffusion(tmp_path, TWO_LICONS - 5), [Fallback("mos", "mcon", ROW_BOX, "probe")])
    assert [(item.fits, item.record) for item in ones(verdict)] == [(None, None)]
    assert len(verdict.failures) == 1 and "stale fallback record: one mcon" in verdict.failures[0]


# ======================================================================
# Missing and garbled inputs
# ======================================================================

def test_missing_gds_fails(tmp_path):
    with pytest.raises(gds.GdsError, match="no such GDS file"):
        judge(tmp_path / "absent.gds")
    result = command("--gds", tmp_path, "--report", tmp_path / "report.txt", INV)
    assert result.returncode == 2
    assert "no such GDS file" in result.stderr
    assert not (tmp_path / "report.txt").exists()


@pytest.mark.parametrize("spoil", ["text", "truncated"])
def test_garbled_gds_fails(tmp_path, built, spoil):
    path = tmp_path / f"{INV}.gds"
    whole = (built / f"{INV}.gds").read_bytes()
    path.write_bytes(b"not a layout\n" if spoil == "text" else whole[:len(whole) // 2])
    with pytest.raises(gds.GdsError, match="cannot read GDS"):
        judge(path, name=INV)
    result = command("--gds", tmp_path, "--report", tmp_path / "report.txt", INV)
    assert result.returncode == 2 and "cannot read GDS" in result.stderr


def test_gds_without_the_cell_fails(tmp_path):
    path = write(tmp_path, [], name="other")
    path.rename(tmp_path / f"{INV}.gds")
    with pytest.raises(gds.GdsError, match=f"no cell {INV} in the GDS"):
        judge(tmp_path / f"{INV}.gds", name=INV)
    result = command("--gds", tmp_path, "--report", tmp_path / "report.txt", INV)
    assert result.returncode == 2 and f"no cell {INV}" in result.stderr


def test_cell_without_outline_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = RULES.dbu
    cell = layout.create_cell(PROBE)
    cell.shapes(layout.layer(*RULES.layer("li1"))).insert(db.Box(0, 0, 500, 500))
    layout.write(str(tmp_path / "probe.gds"))
    with pytest.raises(gds.GdsError, match="outline"):
        judge(tmp_path / "probe.gds")


def test_table_without_a_needed_rule_fails(tmp_path, built):
    lines = rules.TABLE.read_text().splitlines(keepends=True)
    table = tmp_path / "rules.toml"
    table.write_text("".join(line for line in lines if not line.startswith('"met2.via"')))
    result = command("--gds", built, "--rules", table, "--report", tmp_path / "report.txt", INV)
    assert result.returncode == 2 and "met2.via" in result.stderr


def test_unknown_cell_fails(tmp_path, built):
    result = command("--gds", built, "--report", tmp_path / "report.txt", "chelvo_sc__nokit_1")
    assert result.returncode == 2 and "no cell 'chelvo_sc__nokit_1'" in result.stderr


# ======================================================================
# inv_1 against a listing of its shapes
# ======================================================================

def listing():
    groups = []
    for line in (CASES / "redundancy_inv_1_cuts.txt").read_text().splitlines():
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        cut, lower, extent, corners = line.split(None, 3)
        points = sorted((nm(float(x)), nm(float(y))) for x, y in (pair.split() for pair in corners.split(";")))
        groups.append((cut, lower, extent == "row", points))
    return sorted(groups)


def test_inv_1_against_listing(built):
    verdict, row = redundancy.judge(built / f"{INV}.gds", INV, RULES, LIMITS,
                                    cells.draw(INV, RULES).fallbacks)
    assert verdict.failures == []
    found = []
    for connection in verdict.connections:
        local = [row.local(box) for box in connection.cuts if row.in_middle(box)]
        points = sorted((box.left, box.bottom) for box in local)
        expected = len(points) * (redundancy.COPIES if connection.along else 1)
        assert len(connection.cuts) == expected
        found.append((connection.cut, connection.lower, connection.along, points))
    assert sorted(found) == listing()
    assert len(listing()) == 9 and sum(len(points) for *_, points in listing()) == 22


# ======================================================================
# The library and its report
# ======================================================================

def test_clean_library_passes(built, tmp_path):
    result = command("--gds", built, "--report", tmp_path / "redundancy.txt")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "single cut" not in result.stdout
    text = (tmp_path / "redundancy.txt").read_text()
    assert text.startswith(f"Generated by {redundancy.COMMAND}")
    for name in library.CELLS:
        assert f"\n{name} (" in text


def test_report_is_deterministic(built, tmp_path):
    first = command("--gds", built, "--report", tmp_path / "first.txt", INV, FILL)
    second = command("--gds", built, "--report", tmp_path / "second.txt", INV, FILL)
    assert first.returncode == second.returncode == 0
    text = (tmp_path / "first.txt").read_text()
    assert text == (tmp_path / "second.txt").read_text()
    assert str(tmp_path) not in text and str(built) not in text and str(ROOT) not in text
    assert "test_inv_1_against_listing" in text



# ======================================================================
# Listed misses
# ======================================================================

@pytest.mark.xfail(strict=True, reason="mos counts its column cuts with the one-way licon enclosure at both ends, "
                                       "so a finger 0.59 um to just under 0.63 um wide gets one licon a column "
                                       "where two fit with the one-way enclosure on the column's sides")
def test_mos_draws_two_licons_where_the_sides_take_the_one_way_enclosure(tmp_path):
    canvas = Canvas(RULES, PROBE)
    canvas.box("prboundary", db.Box(0, 0, 2400, 3330))
    mos(canvas, "nfet_01v8", nm(0.60), nm(0.15), 600, 600)
    verdict = judge(drawn(tmp_path, canvas), canvas.fallbacks)
    assert verdict.failures == []
