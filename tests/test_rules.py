# ======================================================================
# test_rules.py   Tests of the rule table loader
# ======================================================================

import os
import pathlib
import re

import pytest

from chelvo import rules
from chelvo.rules import RuleError

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def edited(tmp_path, marker, change):
    """The real table with the one line holding marker changed."""
    lines = rules.TABLE.read_text().splitlines(keepends=True)
    hits = [n for n, line in enumerate(lines) if marker in line]
    assert len(hits) == 1, f"'{marker}' is on {len(hits)} lines of the real table"
    lines[hits[0]] = change(lines[hits[0]])
    path = tmp_path / "rules.toml"
    path.write_text("".join(lines))
    return path


def kit_file(*parts):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = pathlib.Path(root, "sky130A", "libs.tech", *parts)
    assert path.is_file(), f"{path} is missing"
    return path.read_text(errors="replace")


def deck_names(deck):
    names = set()
    for rule in rules.load().rules():
        if rule.deck == deck:
            names.add(rule.rule)
            if rule.one_way_rule:
                names.add(rule.one_way_rule)
    return sorted(names)


# ======================================================================
# Real table
# ======================================================================

def test_known_values():
    table = rules.load()
    assert table.dbu == 0.001 and table.grid == 0.005
    assert table.layer("poly") == (66, 20)
    assert table.layer("prboundary") == (235, 4)
    assert table.space("poly").min == 0.21
    assert table.space("poly").preferred == 0.25
    assert table.space("poly").rule == "poly.2"
    assert table.cut("licon1").size == 0.17
    assert table.enclosure("diff", "licon1").min == 0.04
    assert table.enclosure("diff", "licon1").one_way == 0.06
    assert table.enclosure("diff", "licon1").one_way_rule == "licon.5c"
    assert table.separation("licon1", "gate").preferred == 0.075
    assert table.area("tap").min == 0.07011
    assert table.device("pfet_01v8_hvt")["threshold"] == "hvtp"
    assert table.nm(0.415) == 415


def test_row_template():
    row = rules.load().row
    assert (row.site_name, row.site_width, row.height) == ("unit", 0.48, 3.33)
    assert row.pin_tracks == (1, 7)
    assert row.column(0) == pytest.approx(0.24)
    assert row.column(2) == pytest.approx(1.2)
    assert row.track(0) == pytest.approx(0.185)
    assert row.track(7) == pytest.approx(2.775)


def test_klayout_names_in_kit_deck():
    deck = kit_file("klayout", "drc", "sky130A_mr.drc")
    names = deck_names("klayout")
    assert names
    missing = [name for name in names if f'output("{name}"' not in deck]
    assert not missing, f"not in sky130A_mr.drc: {missing}"


def test_magic_names_in_kit_tech():
    tech = kit_file("magic", "sky130A.tech")
    names = deck_names("magic")
    assert names
    missing = [name for name in names if f"({name})" not in tech]
    assert not missing, f"not in sky130A.tech: {missing}"


def test_every_rule_names_a_known_deck():
    assert {rule.deck for rule in rules.load().rules()} <= set(rules.DECKS)


# ======================================================================
# Lookups
# ======================================================================

def test_unknown_layer_lookup():
    with pytest.raises(RuleError, match="unknown layer 'nokit_layer'"):
        rules.load().layer("nokit_layer")


def test_unknown_rule_lookup():
    table = rules.load()
    with pytest.raises(RuleError, match=r"no rule 'space\.nokit_layer'"):
        table.get("space", "nokit_layer")
    with pytest.raises(RuleError, match=r"no rule 'enclosure\.diff\.nokit_layer'"):
        table.enclosure("diff", "nokit_layer")


# ======================================================================
# Faulty tables
# ======================================================================

SPACE_POLY = 'rule = "poly.2"'


def test_missing_file(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(RuleError, match=r"absent\.toml: cannot read the rule table"):
        rules.load(path)


def test_garbled_names_line():
    path = CASES / "rules_garbled.toml"
    lines = path.read_text().splitlines()
    line = next(n for n, text in enumerate(lines, 1) if SPACE_POLY in text)
    with pytest.raises(RuleError, match=rf"rules_garbled\.toml: garbled rule table: .*line {line},"):
        rules.load(path)


@pytest.mark.parametrize("marker, change, message", [
    (SPACE_POLY, lambda line: "",
     r"missing key 'space\.poly'"),
    (SPACE_POLY, lambda line: re.sub(r",\s*preferred = [0-9.]+", "", line),
     r"missing key 'space\.poly\.preferred'"),
    (SPACE_POLY, lambda line: line + "nokit_layer = " + line.split("=", 1)[1],
     r"unknown layer 'nokit_layer' in 'space\.nokit_layer'"),
    (SPACE_POLY, lambda line: line.replace(" }", ", max = 0.30 }"),
     r"unknown key 'space\.poly\.max'"),
    (SPACE_POLY, lambda line: line.replace("min = 0.21,", "min = 0.211,"),
     r"'space\.poly\.min' = 0\.211 is off the 0\.005 um grid"),
    ("track_pitch", lambda line: line.replace("0.37", "0.371"),
     r"'row\.track_pitch' = 0\.371 is off the 0\.005 um grid"),
    (SPACE_POLY, lambda line: line.replace("preferred = 0.25", "preferred = 0.205"),
     r"'space\.poly\.preferred' lies below its minimum"),
    ("= [66, 20]", lambda line: line.replace("[66, 20]", "[66]"),
     r"layer 'poly' must be \[layer, datatype\]"),
    ("= [66, 20]", lambda line: line.replace("[66, 20]", '"66/20"'),
     r"layer 'poly' must be \[layer, datatype\]"),
    ("track_pitch", lambda line: "",
     r"missing key 'row\.track_pitch'"),
    ("pin_tracks", lambda line: line.replace("[1, 7]", "[7, 1]"),
     r"'row\.pin_tracks' must be \[first, last\]"),
], ids=["missing-rule", "missing-field", "unknown-layer", "unknown-field", "off-grid",
        "row-off-grid", "preferred-below-min", "layer-short", "layer-string", "missing-row-key",
        "pin-tracks-reversed"])
def test_faulty_table_refused(tmp_path, marker, change, message):
    path = edited(tmp_path, marker, change)
    with pytest.raises(RuleError, match=message):
        rules.load(path)


@pytest.mark.parametrize("change, field, value", [
    (lambda line: line.replace("min = 0.21,", "min = 0.215,"), "min", 0.215),
    (lambda line: line.replace("preferred = 0.25", "preferred = 0.21"), "preferred", 0.21),
], ids=["on-grid", "preferred-at-min"])
def test_edge_table_accepted(tmp_path, change, field, value):
    table = rules.load(edited(tmp_path, SPACE_POLY, change))
    assert getattr(table.space("poly"), field) == value
