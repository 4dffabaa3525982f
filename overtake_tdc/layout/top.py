"""A block assembled from finished cells: the cells placed by reference (one GDS cell each,
instanced as often as needed) and the block's own wiring drawn in nm with klayout.db.

Cells come in as laygo2 Designs (exported once each by export.to_layout, hierarchy and kit
PCell variants kept). The wiring helpers know the metal stack up to Metal5: a wire is a
rectangle on the centre line with its end caps, a via gets pads that are long along the wire
they sit on (the end-cap enclosure, 50 nm) and narrow across it (5/10 nm), so a via lands on a
minimum-width wire without widening it. Lone via stacks get pads of minimum area.

    top = Top("blk", ports=("a", "y", "vdd", "vss"))   # the block's port order (ports.py)
    top.add("dinv6", inv_layout.build("dinv6"))
    top.place("dinv6", x, y, mirror_x=True)
    top.wire("Metal3", (x, y0), (x, y1))
    top.via(2, x, y0, "h", "v")        # Via2: Metal2 horizontal below, Metal3 vertical above
    top.write(path)
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb
import laygo2.object as lo

from . import export, layers, pcells, ports
from .rules import AREAS
from .rules import rule as R

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
CUTS = {1: "Via1", 2: "Via2", 3: "Via3", 4: "Via4"}
CUT = 190                      # V1.a = V2.a = V3.a = V4.a (main rules)
WIDTH = {"Metal1": 210, "Metal2": 200, "Metal3": 200, "Metal4": 200, "Metal5": 200}  # Metal1 holds a Via1 pad
SIDE = {("Metal1", 1): 10, ("Metal2", 1): 5, ("Metal2", 2): 5, ("Metal3", 2): 5, ("Metal3", 3): 5,
        ("Metal4", 3): 5, ("Metal4", 4): 5, ("Metal5", 4): 5}  # V1.c, M2.c, V2.c, M3.c, V3.c, M4.c, V4.c, M5.c
END = 50                       # V1.c1, M2.c1, V2.c1, M3.c1, V3.c1, M4.c1, V4.c1, M5.c1 (extra rules)
CAP = CUT // 2 + END           # 145: wire end beyond a via centre
MIN_LEN = -(-AREAS["M2.d"] // 200)  # 720: shortest 200 nm wide Metal2..5 piece (M2.d = ... = M5.d = 0.144 um2)
MIN_LEN += -MIN_LEN % (2 * R("grid"))


def _checked(name: str, names) -> tuple[str, ...]:
    try:
        return ports.checked(names)
    except ValueError as e:
        raise ValueError(f"Top {name}: {e}") from None


class Top:
    def __init__(self, name: str, ports: tuple[str, ...] | list[str]):
        """ports: the block's ports in the order of its subcircuit line, declared once by the
        block's layout module; each pin label carries its index into the GDS (ports.py)."""
        self.ly = kdb.Layout()
        self.ly.dbu = 0.001
        self.ly.technology_name = pcells.TECHNOLOGY
        self.name = name
        self.ports = _checked(name, ports)
        self.pinned: set[str] = set()
        self.cell = self.ly.create_cell(name)
        self.cells: dict[str, kdb.Cell] = {}

    # ---------------------------------------------------------------- cells
    def add(self, key: str, dsn: lo.Design) -> kdb.Cell:
        """The cell of a laygo2 Design, exported once and copied into this layout as `key`."""
        if key not in self.cells:
            src_ly, src = export.to_layout(dsn)
            cell = self.ly.create_cell(key)
            cell.copy_tree(src)
            self.cells[key] = cell
        return self.cells[key]

    def boundary(self, key: str) -> kdb.Box:
        cell = self.cells[key]
        li = self.ly.find_layer(*layers.gds(["prBoundary", "drawing"]))
        box = cell.bbox_per_layer(li) if li is not None else kdb.Box()
        if box.empty():
            raise ValueError(f"cell {key} has no prBoundary")
        return box

    def size(self, key: str) -> tuple[int, int]:
        b = self.boundary(key)
        return b.width(), b.height()

    def place(self, key: str, x: int, y: int, mirror_x: bool = False, mirror_y: bool = False) -> kdb.Trans:
        """Place `key` with its outline's lower-left corner at (x, y); mirror_x flips it
        upside down (about a horizontal axis), mirror_y left to right."""
        rot, mirror = {(False, False): (0, False), (True, False): (0, True),
                       (False, True): (2, True), (True, True): (2, False)}[(mirror_x, mirror_y)]
        t = kdb.Trans(rot, mirror, 0, 0)
        b = t * self.boundary(key)
        t = kdb.Trans(rot, mirror, x - b.left, y - b.bottom)
        self.cell.insert(kdb.CellInstArray(self.cells[key].cell_index(), t))
        return t

    # ---------------------------------------------------------------- shapes
    def layer(self, name: str, purpose: str = "drawing") -> int:
        return self.ly.layer(*layers.gds([name, purpose]))

    def rect(self, layer: str, x0: int, y0: int, x1: int, y1: int, purpose: str = "drawing") -> None:
        box = kdb.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        if box.width() <= 0 or box.height() <= 0:
            raise ValueError(f"empty {layer} rectangle {box}")
        self.cell.shapes(self.layer(layer, purpose)).insert(box)

    def wire(self, layer: str, a: tuple[int, int], b: tuple[int, int], width: int | None = None,
             cap: int = CAP) -> None:
        """Straight horizontal or vertical wire from a to b, `cap` nm beyond both ends."""
        w = (width or WIDTH[layer]) // 2
        (x0, y0), (x1, y1) = sorted([a, b])
        if y0 == y1:
            self.rect(layer, x0 - cap, y0 - w, x1 + cap, y0 + w)
        elif x0 == x1:
            self.rect(layer, x0 - w, y0 - cap, x0 + w, y1 + cap)
        else:
            raise ValueError(f"{layer} wire {a} -> {b} is not straight")

    def via(self, level: int, x: int, y: int, lower: str = "h", upper: str = "v") -> None:
        """Via `level` (1: Metal1-Metal2 ... 4: Metal4-Metal5) at (x, y); `lower`/`upper` is
        the direction ('h', 'v') of the wire each pad sits on."""
        h = CUT // 2
        self.rect(CUTS[level], x - h, y - h, x + h, y + h)
        for metal, d in ((METALS[level - 1], lower), (METALS[level], upper)):
            s = h + SIDE[(metal, level)]
            e = h + END
            if d == "h":
                self.rect(metal, x - e, y - s, x + e, y + s)
            else:
                self.rect(metal, x - s, y - e, x + s, y + e)

    def stack(self, x: int, y: int, lo_level: int, hi_level: int, lower: str = "h", upper: str = "v") -> None:
        """Vias from Metal<lo_level> up to Metal<hi_level + 1> at one point; the metals in
        between get pads of minimum area (Metal2 horizontal, Metal3 and Metal4 vertical)."""
        inner = {"Metal2": "h", "Metal3": "v", "Metal4": "v"}
        for level in range(lo_level, hi_level + 1):
            lo_d = lower if level == lo_level else inner[METALS[level - 1]]
            up_d = upper if level == hi_level else inner[METALS[level]]
            self.via(level, x, y, lo_d, up_d)
        for level in range(lo_level + 1, hi_level + 1):
            metal = METALS[level - 1]
            half = MIN_LEN // 2
            if metal == "Metal2":
                self.rect(metal, x - half, y - 100, x + half, y + 100)
            else:
                self.rect(metal, x - 100, y - half, x + 100, y + half)

    def label(self, net: str, layer: str, x: int, y: int) -> None:
        """A net name without a pin: names an internal net for LVS and the extracted view."""
        self.cell.shapes(self.ly.layer(*layers.text_of([layer, "text"]))).insert(kdb.Text(net, x, y))

    def pin(self, net: str, layer: str, x0: int, y0: int, x1: int, y1: int) -> None:
        """A port: shape on the pin purpose over drawn metal, and its label with its index in
        the declared port list."""
        try:
            prop = ports.properties(self.ly, self.ports, net)
        except ValueError as e:
            raise ValueError(f"{self.name}: {e}: add it to the ports of Top({self.name!r}, ...)") from None
        self.rect(layer, x0, y0, x1, y1)
        self.rect(layer, x0, y0, x1, y1, purpose="pin")
        text = kdb.Text(net, (x0 + x1) // 2, (y0 + y1) // 2)
        self.cell.shapes(self.ly.layer(*layers.text_of([layer, "text"]))).insert(text, prop)
        self.pinned.add(net)

    def write(self, path: Path) -> Path:
        missing = [p for p in self.ports if p not in self.pinned]
        if missing:
            raise ValueError(f"{self.name}: declared port(s) {missing} have no pin")
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.ly.write(str(path))
        return path
