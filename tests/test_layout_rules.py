"""Every rule value of the layout technology is the kit's, in the source its comment names."""
import json
import re
from pathlib import Path

import pytest

from overtake_tdc import kit
from overtake_tdc.layout import grids, rules, templates

# test workers (make test): the layout flow: one worker writes build/layout/ (cells and TDCs)
pytestmark = pytest.mark.xdist_group("layout")

RULES_PY = Path(rules.__file__).read_text()
_LINE = re.compile(r'^\s*"([\w.]+)":\s*([\d_]+),\s*#\s*(\w+):', re.M)


def _doc_table(name: str) -> dict[str, float]:
    out = {}
    for line in (kit.drc_script().parent / "docs" / name).read_text().splitlines():
        cells = [c.strip() for c in line.split("|")]
        if len(cells) >= 4 and re.fullmatch(r"[\d.]+", cells[-1] or cells[-2]):
            value = cells[-1] or cells[-2]
            out[cells[1]] = float(value)
    return out


def _deck_values() -> dict[str, float]:
    text = (kit.drc_script().parent / "rule_decks" / "sg13g2_maximal.drc").read_text()
    return {m.group(1): float(m.group(2)) for m in re.finditer(r'output\("([\w.]+)", "[^"]*= ([\d.]+)"\)', text)}


SOURCES = {"main": _doc_table("main_rules.md"), "extra": _doc_table("extra_rules.md"), "deck": _deck_values()}
ENTRIES = _LINE.findall(RULES_PY)


def test_every_rule_has_a_named_source():
    named = {name for name, _, _ in ENTRIES}
    assert set(rules.RULES) - {"grid"} <= named and set(rules.AREAS) <= named
    assert len(ENTRIES) >= 40


@pytest.mark.parametrize("name,value,source", ENTRIES, ids=[e[0] for e in ENTRIES])
def test_value_is_the_kits(name, value, source):
    if name == "grid":
        assert source == "manufacturing"
        return
    assert source in SOURCES, f"{name}: unknown source {source!r}"
    kit_value = SOURCES[source].get(name)
    assert kit_value is not None, f"{name} is not stated in {source}"
    ours = int(value.replace("_", ""))
    if name in rules.AREAS:
        assert ours == round(kit_value * 1e6), (name, ours, kit_value)  # um2 -> nm2
    else:
        assert ours == round(kit_value * 1000), (name, ours, kit_value)


def test_grid_and_values_match_the_deck_json():
    values = json.loads(kit.drc_rule_values().read_text())["drc_rules"]
    assert rules.RULES["grid"] == round(values["grid"] * 1000)
    checked = 0
    for name, v in rules.RULES.items():
        key = name.replace(".", "_")
        if key in values:
            assert v == round(values[key] * 1000), name
            checked += 1
    assert checked >= 30


def test_derived_pitches_hold_the_rules():
    R = rules.rule
    assert grids.COL == 510 and grids.ROW == 410
    # neighbouring vertical wires with via pads, and rows with via pads
    assert grids.COL - grids.M1_W >= R("M1.b")
    assert grids.ROW - grids.M2_W >= R("M2.b")
    assert grids.ROW - R("V1.a") >= R("V1.b")
    assert grids.COL - grids.M3_W >= R("M3.b")
    for v in (grids.COL, grids.ROW, grids.TRACK0, grids.M1_W, templates.GATE_LINE, templates.END_MARGIN,
              templates.M1_PAD, templates.POLY_PAD, templates.PSD_H):
        assert rules.on_grid(v), v
    assert templates.M1_PAD ** 2 >= rules.AREAS["M1.d"]
    assert (grids.COL + 2 * R("pSD.c1")) * templates.PSD_H >= rules.AREAS["pSD.k"]
