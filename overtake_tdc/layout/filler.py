"""Filler of a cell row: the row's substrate and N-well taps and their Metal1 rails, no devices.

Placed in the gaps of a row of inverter-like cells (taps at the same rows as theirs), it keeps
the rails, the tap strips and the N-well continuous from one end of the row to the other, so
every cell sees the same surroundings and the rails reach the row's ends.
"""
from __future__ import annotations

import laygo2.object as lo

from . import draw, technology
from .grids import COL, ROW


def build(cols: int, rows: int, nwell_bottom: int) -> lo.Design:
    """`cols` columns by `rows` rows (the row height of the cells it fills); N-well from
    `nwell_bottom` (nm, as in those cells) to the top, over the whole width."""
    if cols < 1:
        raise ValueError(f"filler of {cols} columns")
    tech = technology.load()
    t, pg = tech.templates, tech.grids["placement"]
    dsn = lo.Design(name=f"fill{cols}x{rows}", libname="overtake_tdc")
    dsn.place(t["ptap"].generate(name="PTAP", shape=[cols, 1]), pg, [0, 0])
    dsn.place(t["ntap"].generate(name="NTAP", shape=[cols, 1], transform="MX"), pg, [0, rows])
    draw.rect(dsn, "NWell", 0, nwell_bottom, cols * COL, rows * ROW)
    draw.rect(dsn, "prBoundary", 0, 0, cols * COL, rows * ROW)
    return dsn
