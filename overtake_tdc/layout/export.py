"""Export of a laygo2 Design into klayout.db, and so to GDS.

laygo2's own GDS writer (gdspy) drops instance rotation and mirroring and skips paths and
texts, so this writer is our own. It keeps the hierarchy:

* each distinct template instance (laygo2 VirtualInstance) becomes one cell, placed with
  its rotation/mirroring (R0, R90, R180, R270, MX, MY, MXY) and as an array if it is one;
* laygo2 Instances of library ``SG13_dev`` become kit PCell variants (parameters as
  strings, e.g. w='1u'); of library ``sg13g2_stdcell`` a copy of the kit's standard cell,
  read from the kit GDS at build time;
* rectangles (with laygo2's extensions), paths and texts are drawn as they are;
* a pin becomes a shape on the layer's ``pin`` purpose and a label with its net name on
  the layer's ``text`` purpose, where the kit LVS deck reads net names; a pin label of the
  top cell carries its index in the port list the layout declares (declare_ports; the
  GDS property of ports.PORT_ATTR), which LVS compares with the schematic's port order.

All coordinates are nm; the layout's database unit is 1 nm.
"""
from __future__ import annotations

from functools import lru_cache
from pathlib import Path

import klayout.db as kdb
import laygo2.object as lo
import numpy as np

from .. import kit
from . import layers, pcells, ports

STDCELL_LIB = "sg13g2_stdcell"

# laygo2 transform name -> (klayout rotation in quarter turns, mirrored about x first)
_TRANSFORMS = {
    "R0": (0, False), "R90": (1, False), "R180": (2, False), "R270": (3, False),
    "MX": (0, True),  # (x, y) -> (x, -y)
    "MY": (2, True),  # (x, y) -> (-x, y)
    "MXY": (1, True),  # (x, y) -> (y, x)
}


class ExportError(ValueError):
    pass


def declare_ports(dsn: lo.Design, names) -> lo.Design:
    """The cell's ports in the order of its subcircuit line; the export writes it into the GDS
    (each pin label of the top cell: its index). Every pin must be in it, and every port a pin."""
    try:
        dsn.port_order = ports.checked(names)
    except ValueError as e:
        raise ExportError(f"{dsn.cellname}: {e}") from None
    return dsn


def trans(transform: str, xy) -> kdb.Trans:
    try:
        rot, mirror = _TRANSFORMS[str(transform)]
    except KeyError:
        raise ExportError(f"unknown laygo2 transform {transform!r}; known: {sorted(_TRANSFORMS)}") from None
    return kdb.Trans(rot, mirror, int(xy[0]), int(xy[1]))


@lru_cache(maxsize=1)
def _stdcell_layout() -> kdb.Layout:
    ly = kdb.Layout()
    ly.read(str(kit.stdcell_gds()))
    return ly


class _Writer:
    def __init__(self, layout: kdb.Layout, top: kdb.Cell | None = None, order: tuple[str, ...] = ()):
        self.ly = layout
        self.top, self.order = top, order  # the declared port order labels the top cell's pins
        self.pinned: set[str] = set()
        self.cells: dict[str, tuple[object, kdb.Cell]] = {}  # template cell name -> (key, cell)

    def layer(self, layer) -> int:
        ln, dt = layers.gds(layer)
        return self.ly.layer(ln, dt)

    # ---- shapes
    def rect(self, cell: kdb.Cell, r: lo.Rect) -> None:
        (x0, y0), (x1, y1) = np.sort(np.asarray(r.xy), axis=0)
        hx, hy = int(r.hextension or 0), int(r.vextension or 0)
        box = kdb.Box(int(x0) - hx, int(y0) - hy, int(x1) + hx, int(y1) + hy)
        if box.empty() or box.width() == 0 or box.height() == 0:
            raise ExportError(f"rectangle {r.name} on {list(r.layer)} has zero width or height: {box}")
        cell.shapes(self.layer(r.layer)).insert(box)

    def path(self, cell: kdb.Cell, p: lo.Path) -> None:
        pts = [kdb.Point(int(x), int(y)) for x, y in np.asarray(p.xy)]
        ext = int(p.extension or 0)
        cell.shapes(self.layer(p.layer)).insert(kdb.Path(pts, int(p.width), ext, ext))

    def text(self, cell: kdb.Cell, t: lo.Text) -> None:
        xy = np.asarray(t.xy)
        x, y = (xy.mean(axis=0) if xy.ndim == 2 else xy).astype(int)
        cell.shapes(self.layer(t.layer)).insert(kdb.Text(str(t.text), int(x), int(y)))

    def pin(self, cell: kdb.Cell, p: lo.Pin) -> None:
        net = p.netname or p.name
        if not net:
            raise ExportError(f"pin at {np.asarray(p.xy).tolist()} has no net name")
        layer = [str(p.layer[0]), "pin"]
        (x0, y0), (x1, y1) = np.sort(np.asarray(p.xy), axis=0)
        box = kdb.Box(int(x0), int(y0), int(x1), int(y1))
        if box.width() == 0 or box.height() == 0:
            raise ExportError(f"pin {net} is a line, not an area: {box}; give it a width")
        cell.shapes(self.layer(layer)).insert(box)
        ln, dt = layers.text_of(layer)
        c = box.center()
        label = kdb.Text(str(net), c.x, c.y)
        if cell is not self.top or not self.order:
            cell.shapes(self.ly.layer(ln, dt)).insert(label)
            return
        try:
            prop = ports.properties(self.ly, self.order, str(net))
        except ValueError as e:
            raise ExportError(f"{cell.name}: {e}: declare it (declare_ports)") from None
        cell.shapes(self.ly.layer(ln, dt)).insert(label, prop)
        self.pinned.add(str(net))

    # ---- cells
    def instance_cell(self, inst: lo.Instance) -> kdb.Cell:
        if inst.libname == pcells.LIBRARY:
            pcells.load()
            params = dict(inst.params or {})
            c = self.ly.create_cell(inst.cellname, pcells.LIBRARY, params)
            if c is None:
                raise ExportError(f"kit PCell {pcells.LIBRARY}/{inst.cellname} did not build with {params}")
            return c
        if inst.libname == STDCELL_LIB:
            existing = self.ly.cell(inst.cellname)
            if existing is not None:
                return existing
            src = _stdcell_layout().cell(inst.cellname)
            if src is None:
                raise ExportError(f"standard cell {inst.cellname} is not in {kit.stdcell_gds()}")
            c = self.ly.create_cell(inst.cellname)
            c.copy_tree(src)
            return c
        raise ExportError(
            f"instance {inst.name}: library {inst.libname!r} has no layout source here "
            f"(known: {pcells.LIBRARY}, {STDCELL_LIB}; templates arrive as VirtualInstances)"
        )

    def virtual_cell(self, vi: lo.VirtualInstance) -> kdb.Cell:
        key = repr(sorted((vi.params or {}).items()))
        if vi.cellname in self.cells:
            old_key, cell = self.cells[vi.cellname]
            if old_key != key:
                raise ExportError(f"two different templates are both called {vi.cellname}")
            return cell
        cell = self.ly.create_cell(vi.cellname)
        self.cells[vi.cellname] = (key, cell)
        for el in vi.native_elements.values():
            self.element(cell, el)
        return cell

    def place(self, parent: kdb.Cell, inst: lo.Instance, child: kdb.Cell) -> None:
        t = trans(inst.transform, inst.xy)
        shape = None if inst.shape is None else [int(v) for v in np.asarray(inst.shape)]
        if shape is None or shape == [1, 1]:
            parent.insert(kdb.CellInstArray(child.cell_index(), t))
            return
        m = np.array(_mt(inst.transform))
        px, py = (int(v) for v in np.asarray(inst.pitch))
        a = m @ np.array([px, 0])
        b = m @ np.array([0, py])
        parent.insert(kdb.CellInstArray(child.cell_index(), t, kdb.Vector(int(a[0]), int(a[1])),
                                         kdb.Vector(int(b[0]), int(b[1])), shape[0], shape[1]))

    def element(self, cell: kdb.Cell, el) -> None:
        if el is None:
            return
        if isinstance(el, (list, tuple, np.ndarray)):
            for e in el:
                self.element(cell, e)
        elif isinstance(el, lo.VirtualInstance):  # before Instance: it is a subclass
            self.place(cell, el, self.virtual_cell(el))
        elif isinstance(el, lo.Instance):
            self.place(cell, el, self.instance_cell(el))
        elif isinstance(el, lo.Pin):
            self.pin(cell, el)
        elif isinstance(el, lo.Rect):
            self.rect(cell, el)
        elif isinstance(el, lo.Path):
            self.path(cell, el)
        elif isinstance(el, lo.Text):
            self.text(cell, el)
        else:
            raise ExportError(f"cannot export {type(el).__name__} {getattr(el, 'name', '')}")


def _mt(transform: str):
    """laygo2's own transform matrices (laygo2.util.transform.Mt), kept in step with _TRANSFORMS."""
    from laygo2.util.transform import Mt
    return Mt(transform)


def to_layout(dsn: lo.Design) -> tuple[kdb.Layout, kdb.Cell]:
    ly = kdb.Layout()
    ly.dbu = 0.001
    ly.technology_name = pcells.TECHNOLOGY
    top = ly.create_cell(dsn.cellname)
    order = getattr(dsn, "port_order", ())
    w = _Writer(ly, top, order)
    for el in dsn.elements.values():
        w.element(top, el)
    if set(order) - w.pinned:
        raise ExportError(f"{dsn.cellname}: declared port(s) {sorted(set(order) - w.pinned)} have no pin")
    return ly, top


def write_gds(dsn: lo.Design, path: Path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    ly, _ = to_layout(dsn)
    ly.write(str(path))
    return path
