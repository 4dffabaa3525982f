"""Abut finished cells side by side in one GDS (for abutment checks and small rows).

Each laygo2 Design is exported, its top cell copied under a new top and placed so that its
prBoundary starts where the previous one ended. A cell may be mirrored about its vertical
centre line (MY), as a row designer would to share a rail or an input side.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb
import laygo2.object as lo

from . import export, layers, pcells


def _boundary(cell: kdb.Cell, ly: kdb.Layout) -> kdb.Box:
    li = ly.find_layer(*layers.gds(["prBoundary", "drawing"]))
    box = cell.bbox_per_layer(li) if li is not None else kdb.Box()
    if box.empty():
        raise ValueError(f"cell {cell.name} has no prBoundary: cannot abut it")
    return box


def row(designs: list[lo.Design], name: str, path: Path, mirrored: tuple[bool, ...] = ()) -> Path:
    ly = kdb.Layout()
    ly.dbu = 0.001
    ly.technology_name = pcells.TECHNOLOGY
    top = ly.create_cell(name)
    x = 0
    for i, dsn in enumerate(designs):
        src_ly, src = export.to_layout(dsn)
        box = _boundary(src, src_ly)
        cell = ly.create_cell(f"{dsn.cellname}_{i}")
        cell.copy_tree(src)
        if i < len(mirrored) and mirrored[i]:
            t = kdb.Trans(kdb.Trans.M90, x + box.right, 0)  # mirror about x = 0, then shift
        else:
            t = kdb.Trans(x - box.left, 0)
        top.insert(kdb.CellInstArray(cell.cell_index(), t))
        x += box.width()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path
