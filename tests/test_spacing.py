# ======================================================================
# test_spacing.py   Tests of the relaxed-spacing report
# ======================================================================

import pathlib
import re

import klayout.db as db
import pytest

from chelvo import library, rules, spacing

ROOT = pathlib.Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "doc" / "reports" / "spacing.txt"
RULES = rules.load()
INV = "chelvo_sc__inv_1"


def nm(um):
    return RULES.nm(um)


SITE = nm(RULES.row.site_width)                                    # 480
HEIGHT = nm(RULES.row.height)                                      # 3330
LI_MIN = nm(RULES.space("li1").min)                                # 170
LI_PREFERRED = nm(RULES.space("li1").preferred)                    # 200
TO_GATE = nm(RULES.separation("licon1", "gate").preferred)         # 75
CUT = nm(RULES.cut("licon1").size)                                 # 170
WIDE = 20 * SITE


def draw(path, boxes, width=WIDE, name="probe", outline=True):
    layout = db.Layout()
    layout.dbu = RULES.dbu
    cell = layout.create_cell(name)
    if outline:
        cell.shapes(layout.layer(*RULES.layer("prboundary"))).insert(db.Box(0, 0, width, HEIGHT))
    for layer, box in boxes:
        index = layout.layer(*layer) if isinstance(layer, tuple) else layout.layer(*RULES.layer(layer))
        cell.shapes(index).insert(box)
    layout.write(str(path))
    return path


def finding(tmp_path, boxes, rule, width=WIDE):
    result = spacing.judge(draw(tmp_path / "probe.gds", boxes, width), "probe", RULES)
    found = [item for item in result.findings if item.check.rule.rule == rule]
    assert len(found) == 1
    return found[0]


def apart(layer, gap, x=1000, y=1000):
    """Two 0.5 um squares side by side, gap apart."""
    return [(layer, db.Box(x, y, x + 500, y + 500)),
            (layer, db.Box(x + 500 + gap, y, x + 1000 + gap, y + 500))]


# ======================================================================
# Spacing on one layer
# ======================================================================

@pytest.mark.parametrize("gap, count", [(LI_PREFERRED, 0), (LI_PREFERRED - 5, 1)])
def test_space_at_and_below_preferred(tmp_path, gap, count):
    assert LI_PREFERRED == 200
    found = finding(tmp_path, apart("li1", gap), "li.3")
    assert len(found.pairs) == count
    if count:
        assert found.least == pytest.approx(0.195)
        assert (found.pairs[0].x, found.pairs[0].y) == pytest.approx((1.5975, 1.25), abs=0.001)


@pytest.mark.parametrize("offset, count", [(142, 0), (141, 1)])
def test_corners_are_euclidean(tmp_path, offset, count):
    boxes = [("li1", db.Box(1000, 1000, 1500, 1500)),
             ("li1", db.Box(1500 + offset, 1500 + offset, 2000, 2000))]
    found = finding(tmp_path, boxes, "li.3")
    assert bool(found.pairs) == bool(count)
    if count:
        assert found.least == pytest.approx(0.141 * 2 ** 0.5)


@pytest.mark.parametrize("gap, count", [(LI_PREFERRED, 0), (LI_PREFERRED - 5, 1)])
def test_notch(tmp_path, gap, count):
    boxes = [("li1", db.Box(1000, 1000, 2000, 1300)),
             ("li1", db.Box(1000, 1000, 1300, 2000)),
             ("li1", db.Box(1300 + gap, 1000, 2000, 2000))]
    found = finding(tmp_path, boxes, "li.3")
    assert len(found.pairs) == count
    if count:
        assert found.least == pytest.approx(0.195)


@pytest.mark.parametrize("gaps", [(LI_PREFERRED - 5, LI_PREFERRED - 20), (LI_PREFERRED - 20, LI_PREFERRED - 5)])
def test_least_in_either_order(tmp_path, gaps):
    boxes = apart("li1", gaps[0], x=1000) + apart("li1", gaps[1], x=5000)
    found = finding(tmp_path, boxes, "li.3")
    assert [pair.distance for pair in found.pairs] == pytest.approx([0.180, 0.195])
    assert found.least == pytest.approx(0.180)


@pytest.mark.parametrize("gap, below", [(LI_MIN, 0), (LI_MIN - 5, 1)])
def test_below_minimum_marked(tmp_path, gap, below):
    found = finding(tmp_path, apart("li1", gap), "li.3")
    assert (len(found.pairs), found.below_min) == (1, below)


def test_rule_with_equal_minimum_lists_only_violations(tmp_path):
    space = RULES.space("mcon")
    assert space.min == space.preferred
    boxes = [("mcon", db.Box(1000, 1000, 1170, 1170)),
             ("mcon", db.Box(1170 + nm(space.min), 1000, 1340 + nm(space.min), 1170)),
             ("mcon", db.Box(3000, 1000, 3170, 1170)),
             ("mcon", db.Box(3170 + nm(space.min) - 5, 1000, 3340 + nm(space.min), 1170))]
    found = finding(tmp_path, boxes, "ct.2")
    assert (len(found.pairs), found.below_min) == (1, 1)


# ======================================================================
# Spacing between layers
# ======================================================================

@pytest.mark.parametrize("gap, count", [(TO_GATE, 0), (TO_GATE - 5, 1)])
def test_licon_to_gate(tmp_path, gap, count):
    assert rules.DERIVED["gate"] == ("poly", "diff")
    gate = 1900
    boxes = [("diff", db.Box(1000, 1000, 3000, 2000)),
             ("poly", db.Box(gate, 800, gate + 150, 2200)),
             ("licon1", db.Box(gate - gap - CUT, 1415, gate - gap, 1585))]
    found = finding(tmp_path, boxes, "licon.11")
    assert len(found.pairs) == count
    if count:
        assert found.least == pytest.approx(0.070)


def test_licon_beside_poly_outside_diffusion_is_no_gate(tmp_path):
    boxes = [("diff", db.Box(1000, 1000, 3000, 2000)),
             ("poly", db.Box(1900, 800, 2050, 2200)),
             ("licon1", db.Box(1900 - 20 - CUT, 2100, 1900 - 20, 2270))]
    assert finding(tmp_path, boxes, "licon.11").pairs == ()


# ======================================================================
# Row of copies
# ======================================================================

@pytest.mark.parametrize("left, right, distance", [(95, 100, 0.195), (95, 95, 0.190)])
def test_pair_across_the_side(tmp_path, left, right, distance):
    width = 4 * SITE
    boxes = [("li1", db.Box(left, 1000, left + 300, 1500)),
             ("li1", db.Box(width - right - 300, 1000, width - right, 1500))]
    found = finding(tmp_path, boxes, "li.3", width)
    assert len(found.pairs) == 1
    assert found.least == pytest.approx(distance)


@pytest.mark.parametrize("x", [0, 4 * SITE - 300])
def test_pair_at_the_side_counted_once(tmp_path, x):
    boxes = [("li1", db.Box(x, 1000, x + 300, 1500)),
             ("li1", db.Box(x, 1500 + LI_PREFERRED - 5, x + 300, 2000))]
    found = finding(tmp_path, boxes, "li.3", 4 * SITE)
    assert len(found.pairs) == 1
    assert found.pairs[0].x == pytest.approx((x + 150) / 1000)


def test_strips_along_the_row_counted_once(tmp_path):
    width = 4 * SITE
    boxes = [("li1", db.Box(0, 1000, width, 1300)),
             ("li1", db.Box(0, 1300 + LI_PREFERRED - 5, width, 1800))]
    found = finding(tmp_path, boxes, "li.3", width)
    assert len(found.pairs) == 1
    assert found.pairs[0].x == pytest.approx(width / 2000)


def test_narrow_cell_reaches_past_the_next_copy(tmp_path):
    # In a one-site row these two n-well shapes face each other two copies
    # apart (1.160 um across, 0.300 um up), with nothing in between.
    assert nm(RULES.space("nwell").preferred) > 2 * SITE
    boxes = [("nwell", db.Box(280, 0, 380, 100)), ("nwell", db.Box(100, 400, 200, 500))]
    result = spacing.judge(draw(tmp_path / "probe.gds", boxes, SITE), "probe", RULES)
    found = next(item for item in result.findings if item.check.rule.rule == "nwell.2a")
    assert result.copies > 3
    assert found.pairs[-1].distance == pytest.approx((1.160 ** 2 + 0.300 ** 2) ** 0.5)
    assert found.pairs[-1].x == pytest.approx(0.0)
    wide = spacing.judge(draw(tmp_path / "wide.gds", [], WIDE), "probe", RULES)
    assert wide.copies == 3


# ======================================================================
# Inputs that must fail
# ======================================================================

def run(tmp_path, capsys, *arguments):
    report = tmp_path / "reports" / "spacing.txt"
    code = spacing.main([*arguments, "--report", str(report)])
    return code, capsys.readouterr().err, report


def test_missing_gds(tmp_path, capsys):
    code, error, report = run(tmp_path, capsys, INV, "--gds", str(tmp_path))
    assert code == 1 and "no such GDS file" in error and not report.exists()


@pytest.mark.parametrize("garble", ["text", "truncated"])
def test_garbled_gds(tmp_path, capsys, garble):
    path = draw(tmp_path / f"{INV}.gds", apart("li1", LI_PREFERRED), name=INV)
    data = path.read_bytes()
    path.write_bytes(b"not a GDS stream\n" if garble == "text" else data[:len(data) // 2])
    code, error, report = run(tmp_path, capsys, INV, "--gds", str(tmp_path))
    assert code == 1 and "cannot read GDS" in error and not report.exists()


@pytest.mark.parametrize("boxes, outline, message", [
    ([], True, "no cell chelvo_sc__inv_1"),
    ([((1, 0), db.Box(0, 0, 500, 500))], True, "a layer the rule table does not name"),
    ([], False, "outline"),
])
def test_faulty_gds(tmp_path, capsys, boxes, outline, message):
    name = "chelvo_sc__fill_1" if message.startswith("no cell") else INV
    draw(tmp_path / f"{INV}.gds", boxes, name=name, outline=outline)
    code, error, report = run(tmp_path, capsys, INV, "--gds", str(tmp_path))
    assert code == 1 and message in error and not report.exists()


def table_without(tmp_path, pattern, extra=""):
    text = rules.TABLE.read_text()
    lines = [line for line in text.splitlines() if not (pattern and re.match(pattern, line))]
    assert len(lines) == len(text.splitlines()) - (1 if pattern else 0)
    path = tmp_path / "table.toml"
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def test_table_without_a_needed_rule(tmp_path, capsys):
    table = table_without(tmp_path, r'li1\s*=\s*\{ rule = "li\.3"')
    code, error, _ = run(tmp_path, capsys, "--gds", str(tmp_path), "--rules", str(table))
    assert code == 1 and "space.li1" in error


def test_checks_refuse_a_table_without_a_needed_rule():
    table = rules.Rules(RULES.data, "probe")
    del table._rules["separation", "licon1.gate"]
    with pytest.raises(rules.RuleError, match="separation.licon1.gate"):
        spacing.checks(table)


def test_rule_on_an_unknown_layer(tmp_path, capsys):
    extra = '\n[space.metal9]\nrule = "m9.2"\ndeck = "klayout"\nmin = 0.1\npreferred = 0.1\n'
    table = table_without(tmp_path, None, extra)
    code, error, _ = run(tmp_path, capsys, "--gds", str(tmp_path), "--rules", str(table))
    assert code == 1 and "unknown layer 'metal9'" in error


def test_unknown_cell(tmp_path, capsys):
    code, error, _ = run(tmp_path, capsys, "chelvo_sc__nand9_1", "--gds", str(tmp_path))
    assert code == 1 and "no cell 'chelvo_sc__nand9_1'" in error


def test_failed_run_removes_an_earlier_report(tmp_path, capsys):
    report = tmp_path / "reports" / "spacing.txt"
    report.parent.mkdir()
    report.write_text("stale\n")
    code, _, _ = run(tmp_path, capsys, INV, "--gds", str(tmp_path))
    assert code == 1 and not report.exists()


# ======================================================================
# Report
# ======================================================================

def test_report_lists_every_rule(tmp_path, capsys):
    draw(tmp_path / f"{INV}.gds", apart("li1", LI_PREFERRED - 5), name=INV)
    code, _, report = run(tmp_path, capsys, INV, "--gds", str(tmp_path))
    assert code == 0
    text = report.read_text()
    assert text.splitlines()[0].startswith("# Generated by python3 -m chelvo.spacing")
    assert str(tmp_path) not in text and str(ROOT) not in text
    names = [rule.rule for rule in RULES.rules() if rule.key.split(".")[0] in spacing.SECTIONS]
    assert set(names) <= {line.split()[0] for line in text.splitlines() if line.startswith("  ")}
    assert re.search(r"\n  li\.3 +li1 +0\.170 +0\.200 +1 +0 +0\.195 +\(1\.59[78], 1\.250\)\n", text)
    assert re.search(r"\n  licon\.11 +licon1 to gate +0\.055 +0\.075 +0 +0 +-\n", text)


def test_many_places_abbreviated(tmp_path):
    boxes = [box for k in range(6) for box in apart("li1", LI_PREFERRED - 5 - 5 * k, x=500 + 1500 * k)]
    result = spacing.judge(draw(tmp_path / "probe.gds", boxes), "probe", RULES)
    line = next(line for line in spacing.report_text([result], RULES).splitlines() if "li.3" in line)
    assert re.search(r" 6 +0 +0\.170 +\(", line)
    assert line.endswith("and 2 more")
    assert line.count("(") == spacing.PLACES


def test_clean_library_matches_committed_report(built, tmp_path, capsys):
    code, error, report = run(tmp_path, capsys, "--gds", str(built))
    assert code == 0, error
    text = report.read_text()
    for name in library.CELLS:
        assert f"\n{name} " in text
    assert text == COMMITTED.read_text()


def test_one_figure_against_a_hand_calculation(built, tmp_path, capsys):
    # a21oi_1's B1 pin starts at y = 0.380 um, and the VGND rail, 0.48 um
    # wide on y = 0, ends at 0.240 um: 0.140 um, m1.2's minimum
    code, error, report = run(tmp_path, capsys, "--gds", str(built), "chelvo_sc__a21oi_1")
    assert code == 0, error
    line = next(line for line in report.read_text().splitlines() if line.split()[:1] == ["m1.2"])
    fields = line.split()
    assert fields[4:7] == ["1", "0", "0.140"], line
