"""Where a block connects to the SR flip-flop cell (cells/srff/layout.py), read from the cell.

The flip-flop is placed upside down (its input band at the top, next to the delay lines),
so its rows count from the top. Pin rows come from the cell's pins; the Metal3 a block lands
on (the clock's two centre tracks, the q track, the vss tracks) and the tracks the block
runs its own Metal3 over (d, db) are checked in the cell's exported geometry, so a changed
flip-flop layout fails here, by name, instead of in DRC/LVS.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb
import numpy as np

from .grids import COL, ROW, TRACK0
from .top import Top

D_TRACK, DB_TRACK = 5, 8          # block Metal3 lands on the d / db Metal2 here (via12 below)
CLK_TRACKS = (6, 7)               # centre tracks: clock Metal3 of the cell (from GA up)
Q_TRACK = 4                       # q Metal3 of the cell (GC-1 .. GC+1)
VSS_TRACKS = (2, 11)              # vss Metal3 of the cell at each of its vss rails
EDGE_TRACKS = (0, 13)             # free of Metal3 at the two vdd rails: a block's stacks land there


@dataclass
class FlopRows:
    """Cell-local Metal2 rows (from the cell's bottom, as drawn upright)."""
    height_rows: int
    ga: int        # d / db row
    clk: int       # clock pin row
    q: int         # q pin row (GC + 1)
    vss: tuple[int, ...]
    vdd: tuple[int, ...]

    def flipped(self, row: int) -> int:
        """Row counted from the bottom once the cell is upside down."""
        return self.height_rows - row


def _row(pin) -> int:
    ys = np.asarray(pin.xy)[:, 1]
    return int(round(ys.mean() / ROW))


def rows(dsn) -> FlopRows:
    pins: dict[str, list] = {}
    for p in dsn.pins.values():
        pins.setdefault(p.netname, []).append(p)
    bnd = [np.asarray(r.xy) for r in dsn.rects.values() if r.layer[0] == "prBoundary"][0]
    return FlopRows(height_rows=int(bnd[1][1]) // ROW, ga=_row(pins["d"][0]), clk=_row(pins["clk"][0]),
                    q=_row(pins["q"][0]), vss=tuple(sorted(_row(p) for p in pins["vss"])),
                    vdd=tuple(sorted(_row(p) for p in pins["vdd"])))


def check(top: Top, key: str, r: FlopRows) -> None:
    """The cell has the Metal3 this module lands on, and none where the block runs its own."""
    cell = top.cells[key]
    m3 = kdb.Region(cell.begin_shapes_rec(top.layer("Metal3"))).merged()

    def has(track, row):
        x, y = TRACK0 + track * COL, row * ROW
        return not (m3 & kdb.Region(kdb.Box(x - 10, y - 10, x + 10, y + 10))).is_empty()

    gc = r.q - 1
    need = ([(t, r.ga + 1) for t in CLK_TRACKS] + [(Q_TRACK, gc)]
            + [(t, v) for t in VSS_TRACKS for v in r.vss])
    missing = [p for p in need if not has(*p)]
    # stacks on the vdd rails: their Metal3 pad (720 nm) and a row of space either side
    for t in EDGE_TRACKS:
        for v in r.vdd:
            x, y = TRACK0 + t * COL, v * ROW
            if not (m3 & kdb.Region(kdb.Box(x - 300, y - 360 - 210, x + 300, y + 360 + 210))).is_empty():
                missing.append(f"no Metal3 expected near track {t}, row {v}")
    # upright, the input band is at the bottom: the corridor runs from the d row down
    free = kdb.Region()
    for t in (D_TRACK, DB_TRACK):
        x = TRACK0 + t * COL
        free.insert(kdb.Box(x - 300, 0, x + 300, r.ga * ROW - 200))
    clash = m3 & free
    m4 = kdb.Region(cell.begin_shapes_rec(top.layer("Metal4")))
    if not m4.is_empty():
        missing.append("no Metal4 expected (the block runs Metal4 over the cell)")
    if missing or not clash.is_empty():
        raise ValueError(f"{key}: the flip-flop layout changed -- Metal3 missing at (track, row) {missing}, "
                         f"Metal3 in the d/db landing corridor: {[str(b) for b in clash.each()]}")
