"""Supply of a block: Metal4 straps at its two ends (vss left, vdd right) that every rail
reaches, Metal4 stripes over rails where no signal crosses on Metal4, and Metal5 stripes
over the rails that signals cross on Metal4 (stitched where the Metal4 is free).

Each strap lies over a Metal3 strap of its own, so the via stacks that bring the rails up
(Metal1 -> Metal4) merge their Metal3 pads into one piece. A stripe over two rails of one
net (two rows sharing a supply) is stitched to both, with the stacks' Metal3 joined.

TopMetal1 buses (`buses`) run over the whole width above the stripes, joined to them by
rows of TopVia1 along their length: Metal2-5 have 88 mohm/sq and TopMetal1 18 (the kit's
Magic extraction rules), so a 0.8 um Metal5 stripe along a 388 um block is about 43 ohm end
to end and a 20 um TopMetal1 bus over it under 0.4 ohm. Without them a stage's supply
resistance grows with its distance from the strap, and so does its delay: the Vernier's
STOP line drifted along the line by 0.3 ps per line and bowed the INL by 0.065 LSB (the kit
notes: the RC view of the Vernier). A Metal4 stripe gets a Metal5 stripe over it
(`metal5_over`) to carry the TopVia1s.
"""
from __future__ import annotations

from .grids import COL
from .rules import rule as R
from .top import Top

GAP = 300     # a stripe's end to the other net's strap (M4.e for wide lines: 240)
HALF = 400    # half width of a stripe beyond its rails
TV1 = R("TV1.a")                    # 420
TV1_TM1 = TV1 // 2 + R("TV1.d")     # 630: a TopVia1's centre to the TopMetal1 edge
TV1_M5 = TV1 // 2 + R("TV1.c")      # 310: ... to the Metal5 edge
TV1_PITCH = 4 * COL                 # 2.04 um along a bus (TV1.b: 0.42 um space)
V4_PITCH = COL                      # Via4s every column along a Metal4 stripe (0.32 um space)


class Power:
    def __init__(self, top: Top, width: int, y0: int, y1: int, strap_cols: int = 3,
                 pin_y: dict[str, int] | None = None):
        """`pin_y`: the height of each supply pin's centre on its strap (default: the bottom),
        e.g. where the net's lowest TopMetal1 bus meets the strap."""
        self.top, self.xr = top, width
        self.strap = strap_cols * COL
        self.x = {"vss": self.strap // 2, "vdd": width - self.strap // 2}
        for x0 in (0, width - self.strap):
            top.rect("Metal4", x0, y0, x0 + self.strap, y1)
            top.rect("Metal3", x0 + self.strap // 2 - 300, y0, x0 + self.strap // 2 + 300, y1)
        at = {net: (y0 + 1000 if pin_y is None else pin_y[net]) for net in ("vss", "vdd")}
        top.pin("vss", "Metal4", 0, at["vss"] - 1000, self.strap, at["vss"] + 1000)
        top.pin("vdd", "Metal4", width - self.strap, at["vdd"] - 1000, width, at["vdd"] + 1000)

    def rail(self, net: str, y: int, x_from: int | None = None) -> None:
        """A Metal1 rail at height y taken to its strap: continued in Metal1 from x_from (its
        end nearest the strap) when given, then stacked up to the strap."""
        if x_from is not None:
            a, b = (0, x_from) if net == "vss" else (x_from, self.xr)
            self.top.rect("Metal1", a, y - 150, b, y + 150)
        self.top.stack(self.x[net], y, 1, 3, "h", "v")

    def stripe(self, net: str, rails: list[int], stitches: list[int], lo_level: int = 1,
               stitched: list[int] | None = None) -> None:
        """A Metal4 stripe over the rails at heights `rails`, stitched down at x in `stitches`
        to the rails `stitched` (default: all) by a stack from Metal<lo_level> (1 on a Metal1
        tap rail, 2 on a Metal2 rail)."""
        stitched = sorted(set(rails if stitched is None else stitched))
        lo_, hi = min(rails) - HALF, max(rails) + HALF
        if net == "vss":
            self.top.rect("Metal4", self.strap, lo_, self.xr - self.strap - GAP, hi)
        else:
            self.top.rect("Metal4", self.strap + GAP, lo_, self.xr - self.strap, hi)
        for x in stitches:
            for y in stitched:
                self.top.stack(x, y, lo_level, 3, "h", "v")
            if len(stitched) > 1:
                self.top.wire("Metal3", (x, stitched[0]), (x, stitched[-1]))

    def stripe5(self, net: str, rails: list[int], stitches: list[tuple[int, int, int]]) -> None:
        """A Metal5 stripe over the rails at heights `rails`, joined to its strap by Via4s and
        stitched down at each (x, y, lo_level) by a stack from Metal<lo_level> (1: a tap rail,
        2: a Metal2 rail, 3: a cell's own Metal3 ending on the rail)."""
        lo_, hi = min(rails) - HALF, max(rails) + HALF
        if net == "vss":
            self.top.rect("Metal5", 0, lo_, self.xr - self.strap - GAP, hi)
        else:
            self.top.rect("Metal5", self.strap + GAP, lo_, self.xr, hi)
        for y in rails:
            for dx in (-300, 300):
                self.top.via(4, self.x[net] + dx, y, "v", "h")
        for x, y, lo_level in stitches:
            self.top.stack(x, y, lo_level, 4, "v" if lo_level == 3 else "h", "h")

    # ---------------------------------------------------------------- TopMetal1 buses
    def metal5_extent(self, net: str) -> tuple[int, int]:
        """x range of a Metal5 stripe of `net`: from its strap to GAP short of the other's."""
        return (0, self.xr - self.strap - GAP) if net == "vss" else (self.strap + GAP, self.xr)

    def metal5_over(self, net: str, lo: int, hi: int, via4_rows: list[int]) -> None:
        """A Metal5 stripe from y lo to hi over a Metal4 stripe of `net` (and its strap), joined
        to it by Via4s every V4_PITCH on the rows `via4_rows` (inside the Metal4)."""
        x0, x1 = self.metal5_extent(net)
        self.top.rect("Metal5", x0, lo, x1, hi)
        for y in via4_rows:
            for x in range(x0 + 300, x1 - 300, V4_PITCH):
                self.top.via(4, x, y, "h", "h")

    def topvia_row(self, net: str, y: int) -> None:
        """TopVia1s every TV1_PITCH along the Metal5 of `net` at height y (its centre row)."""
        x0, x1 = self.metal5_extent(net)
        h = TV1 // 2
        for x in range(max(x0 + TV1_M5, TV1_TM1), min(x1 - TV1_M5, self.xr - TV1_TM1) + 1, TV1_PITCH):
            self.top.rect("TopVia1", x - h, y - h, x + h, y + h)

    def buses(self, rows: list[tuple[str, list[int]]], y_min: int, y_max: int) -> list[tuple[str, int, int]]:
        """One TopMetal1 bus per (net, TopVia1 rows), given bottom to top, each over the whole
        width: at least TV1_TM1 beyond its outer via rows, grown into the gaps to its
        neighbours up to TM1.b from them, the outer ones to y_min and y_max. Returns the buses
        (net, y0, y1); draws the TopVia1 rows too."""
        space, width = R("TM1.b"), R("TM1.a")
        spans = [[net, min(ys) - TV1_TM1, max(ys) + TV1_TM1] for net, ys in rows]
        for a, b in zip(spans, spans[1:]):
            gap = b[1] - a[2]
            if a[0] == b[0] or gap < space:
                raise ValueError(f"TopMetal1 buses {a} and {b}: same net or {gap} nm apart (TM1.b {space})")
            grow = (gap - space) // 2 // 5 * 5
            a[2] += grow
            b[1] = a[2] + space
        spans[0][1], spans[-1][2] = min(y_min, spans[0][1]), max(y_max, spans[-1][2])
        for (net, ys), (_, y0, y1) in zip(rows, spans):
            if y1 - y0 < width:
                raise ValueError(f"TopMetal1 bus of {net} at {y0}..{y1}: narrower than TM1.a {width}")
            self.top.rect("TopMetal1", 0, y0, self.xr, y1)
            for y in ys:
                self.topvia_row(net, y)
        return [tuple(x) for x in spans]
