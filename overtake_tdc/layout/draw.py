"""Small drawing helpers on top of laygo2 for hand-placed cells (nm, grid coordinates).

laygo2 routes on grids; these add what a cell needs beside that: raw rectangles, an extra
gate contact on a template's poly bar, net labels without pins, and track/row coordinates.
"""
from __future__ import annotations

import laygo2.object as lo
import numpy as np

from .grids import COL, ROW, TRACK0
from .templates import M1_PAD, POLY_PAD
from .rules import AREAS
from .rules import rule as R


def x_of(track: int) -> int:
    """x of vertical track `track` (column centre)."""
    return TRACK0 + track * COL


def y_of(row: int) -> int:
    return row * ROW


def rect(dsn: lo.Design, layer: str, x0: int, y0: int, x1: int, y1: int) -> lo.Rect:
    r = lo.Rect(xy=np.array([[min(x0, x1), min(y0, y1)], [max(x0, x1), max(y0, y1)]]), layer=[layer, "drawing"])
    dsn.append(r)
    return r


def gate_contact(dsn: lo.Design, track: int, row: int, reach: int = COL // 2) -> None:
    """A second gate contact like the templates' own, centred on (track, row) of a poly bar.

    The poly reaches `reach` nm to the left of the track centre so it overlaps the template's
    poly bar and last gate (whose right edge lies about half a column left of the last S/D
    track). Rule margins are the template's: the gate line keeps Cnt.e/Gat.d to Activ and
    M1.b from the S/D strips."""
    x, y = x_of(track), y_of(row)
    h, c, m = POLY_PAD // 2, R("Cnt.a") // 2, M1_PAD // 2
    rect(dsn, "GatPoly", x - reach, y - h, x + h, y + h)
    rect(dsn, "Cont", x - c, y - c, x + c, y + c)
    rect(dsn, "Metal1", x - m, y - m, x + m, y + m)


def label(dsn: lo.Design, net: str, layer: str, x: int, y: int) -> None:
    """A net name on `layer` (text purpose), no pin: names an internal net for LVS and Magic."""
    dsn.append(lo.Text(xy=np.array([x, y]), layer=[layer, "text"], text=net))


def strip_box(pin) -> tuple[int, int, int, int]:
    (x0, y0), (x1, y1) = np.sort(np.asarray(pin.xy), axis=0)
    return int(x0), int(y0), int(x1), int(y1)


def widen(dsn: lo.Design, pin, width: int, gate_y: int) -> None:
    """Metal1 of a routing wire's width over a device's S/D strip (PCell strips are
    narrower): vias and straps on the strip then make one straight wire, without notches.
    A short strip is lengthened at its end away from the gate line (gate_y) to the Metal1
    minimum area, so a strip with only a via on it passes M1.d."""
    x0, y0, x1, y1 = strip_box(pin)
    xc = (x0 + x1) // 2
    need = -(-AREAS["M1.d"] // width)
    need += -need % R("grid")
    if y1 - y0 < need:
        if abs(y0 - gate_y) > abs(y1 - gate_y):
            y0 = y1 - need
        else:
            y1 = y0 + need
    rect(dsn, "Metal1", xc - width // 2, y0, xc + width // 2, y1)


def join(dsn: lo.Design, pin, y: int, width: int) -> None:
    """Metal1 on the strip's track from the strip's nearer end to height y (nothing if y
    lies on the strip): a strap to a rail, a via or another strip."""
    x0, y0, x1, y1 = strip_box(pin)
    xc = (x0 + x1) // 2
    if y0 <= y <= y1:
        return
    a, b = (y, y0) if y < y0 else (y1, y)
    rect(dsn, "Metal1", xc - width // 2, a, xc + width // 2, b)
