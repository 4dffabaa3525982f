"""A row of the inverter-like cells (13 rows high, taps and rails at the same rows) in a Top,
on the column grid, upright or mirrored upside down, gaps closed by fillers.

Cell-local Metal2 rows (0 ... 13, one per 410 nm) are mapped to block y by `y()`, so code
that wires a row reads the same for an upright and a mirrored one. The inverter cells' own
rows (cells/inverter/layout.py): vss rail 1, output 5 and 7, gate pads 6, vdd rail 12.

`chain()` wires the output of one cell to the input of the next one in the row: a Metal1
jog on a free column joins both output rows, and Metal2 on the gate row runs from the jog to
the next cell's first gate pad.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from . import filler, layers
from .grids import COL, ROW, TRACK0
from .top import Top

ROWS = 13
VSS, OUT, GATE, OUT2, VDD = 1, 5, 6, 7, 12


def xs(col: int) -> int:
    """x of the track in column `col`."""
    return TRACK0 + col * COL


@dataclass
class CellRow:
    top: Top
    y0: int                      # bottom of the row
    mirrored: bool = False       # upside down: vdd at the bottom
    cells: list[tuple[int, str]] = field(default_factory=list)  # (first column, cell key)

    def y(self, row: int) -> int:
        """Block y of the cell-local Metal2 row `row`."""
        return self.y0 + ((ROWS - row) if self.mirrored else row) * ROW

    @property
    def y1(self) -> int:
        return self.y0 + ROWS * ROW

    def put(self, key: str, col: int) -> None:
        self.top.place(key, col * COL, self.y0, mirror_x=self.mirrored)
        self.cells.append((col, key))

    def cols_of(self, key: str) -> int:
        return self.top.size(key)[0] // COL

    def fill(self, first: int, last: int) -> None:
        """Fillers in every column of first..last (inclusive) that no cell occupies."""
        used = set()
        for col, key in self.cells:
            used.update(range(col, col + self.cols_of(key)))
        nwell = self._nwell_bottom()
        run = []
        for c in range(first, last + 2):
            if c <= last and c not in used:
                run.append(c)
            elif run:
                key = f"fill{len(run)}"
                self.top.add(key, filler.build(len(run), ROWS, nwell))
                self.top.place(key, run[0] * COL, self.y0, mirror_x=self.mirrored)
                run = []

    def _nwell_bottom(self) -> int:
        """Lowest N-well edge of the row's cells (cell coordinates), measured on them."""
        li = self.top.ly.find_layer(*layers.gds(["NWell", "drawing"]))
        return min(self.top.cells[k].bbox_per_layer(li).bottom for _, k in self.cells)

    def chain(self, out_col: int, jog_col: int, in_col: int) -> None:
        """Output of the cell whose Metal2 output rows end at column `out_col` to the gate pad
        at column `in_col`, through a Metal1 jog at `jog_col` (a free column between them)."""
        t = self.top
        for r in (OUT, OUT2):
            t.wire("Metal2", (xs(out_col), self.y(r)), (xs(jog_col), self.y(r)))
            t.via(1, xs(jog_col), self.y(r), "v", "h")
        t.wire("Metal1", (xs(jog_col), self.y(OUT)), (xs(jog_col), self.y(OUT2)))
        t.via(1, xs(jog_col), self.y(GATE), "v", "h")
        t.wire("Metal2", (xs(jog_col), self.y(GATE)), (xs(in_col), self.y(GATE)))
        t.via(1, xs(in_col), self.y(GATE), "v", "h")

    def rail_y(self, net: str) -> int:
        return self.y(VSS if net == "vss" else VDD)
