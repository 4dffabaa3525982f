"""Supply of a block: Metal4 straps at its two ends (vss left, vdd right) that every rail
reaches, Metal4 stripes over rails where no signal crosses on Metal4, and Metal5 stripes
over the rails that signals cross on Metal4 (stitched where the Metal4 is free).

Each strap lies over a Metal3 strap of its own, so the via stacks that bring the rails up
(Metal1 -> Metal4) merge their Metal3 pads into one piece. A stripe over two rails of one
net (two rows sharing a supply) is stitched to both, with the stacks' Metal3 joined.
"""
from __future__ import annotations

from .grids import COL
from .top import Top

GAP = 300     # a stripe's end to the other net's strap (M4.e for wide lines: 240)
HALF = 400    # half width of a stripe beyond its rails


class Power:
    def __init__(self, top: Top, width: int, y0: int, y1: int, strap_cols: int = 3):
        self.top, self.xr = top, width
        self.strap = strap_cols * COL
        self.x = {"vss": self.strap // 2, "vdd": width - self.strap // 2}
        for x0 in (0, width - self.strap):
            top.rect("Metal4", x0, y0, x0 + self.strap, y1)
            top.rect("Metal3", x0 + self.strap // 2 - 300, y0, x0 + self.strap // 2 + 300, y1)
        top.pin("vss", "Metal4", 0, y0, self.strap, y0 + 2000)
        top.pin("vdd", "Metal4", width - self.strap, y0, width, y0 + 2000)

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
