"""Placement and routing grids of the SG13G2 laygo2 technology (nm).

Columns: one column is the source/drain pitch of the kit's MOS PCell at L = 0.13 um, and
Metal1/Metal3 tracks run vertically through column centres. Rows: Metal2 runs horizontally
every ROW. The placement grid is one column by one row, so every template is a whole number
of columns wide and rows high and any template abuts any other on the grid.

Correct by construction means: two wires on neighbouring tracks, each carrying a via pad
at the same position, keep every width, space and enclosure rule (checked by
tests/test_layout_grids.py with the kit deck). Two different nets on one track, or a wire
shorter than the minimum area, remain the designer's business.
"""
from __future__ import annotations

from .rules import rule as R

GRID = R("grid")

# Column pitch = the PCell's S/D contact pitch at L = 0.13 um: Cont width + 2 x Cont-to-gate
# space + L = Cnt.a + 2*Cnt.f + 130 = 510 (measured in the PCell by templates.pcell_geometry).
COL = R("Cnt.a") + 2 * R("Cnt.f") + 130

# Via pads (half sizes): the via plus its enclosure across the wire, and its end-cap
# enclosure along it.
V1_HALF = R("V1.a") // 2  # 95: 190 nm via, on grid when centred on a 5 nm-grid point +-95
M1_V1_SIDE = V1_HALF + R("V1.c")  # 105
M1_V1_END = V1_HALF + R("V1.c1")  # 145
M2_V1_END = V1_HALF + R("M2.c1")  # 145
M2_V2_END = R("V2.a") // 2 + R("V2.c1")  # 145
M3_V2_END = R("V2.a") // 2 + R("M3.c1")  # 145

# Metal1 wires as wide as a Via1 pad across the wire (V1.a + 2*V1.c = 210 > M1.a = 160):
# with the 160 nm minimum, pads on one wire a row apart leave a 120 nm notch (M1.b).
M1_W = 2 * M1_V1_SIDE
assert M1_W >= R("M1.a")
M2_W = R("M2.a")  # 200; also holds Via1 and Via2 with M2.c / V2.c = 5 nm at the sides
M3_W = R("M3.a")  # 200; holds Via2 with M3.c = 5 nm at the sides
assert M2_W >= R("V1.a") + 2 * R("M2.c") and M2_W >= R("V2.a") + 2 * R("V2.c")
assert M3_W >= R("V2.a") + 2 * R("M3.c")

# Row pitch: Metal2 width + space, and vias on neighbouring rows at least V1.b / V2.b apart.
ROW = max(M2_W + R("M2.b"), R("V1.a") + R("V1.b"), R("V2.a") + R("V2.b"))  # 410

# Column pitch must also hold neighbouring tracks with via pads:
assert COL >= 2 * M1_V1_SIDE + R("M1.b"), "M1 via pads on neighbouring tracks"
assert COL >= M3_W + R("M3.b") and COL >= 2 * M2_V1_END + R("M2.b"), "M2/M3 pads"
assert COL >= R("V1.a") + R("V1.b")

TRACK0 = COL // 2  # x of the first vertical track (column centre): 255


def _routing(vlayer: str, vwidth: int, vext: int, hlayer: str, hwidth: int, hext: int, via: str) -> dict:
    """A laygo2 routing grid: vertical wires on column centres, horizontal wires on rows."""
    return {
        "type": "routing",
        "primary_grid": "vertical",
        "vertical": {
            "scope": [0, COL], "elements": [TRACK0], "width": [vwidth],
            "extension": [vext], "extension0": [vext],
            "layer": [[vlayer, "drawing"]], "pin_layer": [[vlayer, "pin"]], "xcolor": [None],
        },
        "horizontal": {
            "scope": [0, ROW], "elements": [0], "width": [hwidth],
            "extension": [hext], "extension0": [hext],
            "layer": [[hlayer, "drawing"]], "pin_layer": [[hlayer, "pin"]], "ycolor": [None],
        },
        "via": {"map": [[via]]},
    }


def grid_params() -> dict:
    """Grid table in the form laygo2's BaseTechnology.load_tech_grids reads."""
    return {
        "placement": {
            "type": "placement",
            "vertical": {"scope": [0, COL], "elements": [0]},
            "horizontal": {"scope": [0, ROW], "elements": [0]},
        },
        # Wire ends reach as far as a via pad's end cap, so a wire that ends on a via
        # already meets M1.c1/V1.c1/M2.c1 without relying on the pad.
        "r12": _routing("Metal1", M1_W, M1_V1_END, "Metal2", M2_W, M2_V1_END, "via12"),
        "r23": _routing("Metal3", M3_W, M3_V2_END, "Metal2", M2_W, M2_V2_END, "via23"),
    }


for _v in (COL, ROW, ROW // 2, TRACK0, M1_V1_SIDE, M1_V1_END, M2_V1_END):
    assert _v % GRID == 0, _v
