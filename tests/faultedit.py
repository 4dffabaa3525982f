"""Helpers of the layout edit scripts of tests/cases/faults/<design>/*.py (klayout.db only).

Each helper makes one small, legal-looking edit and returns a phrase saying what it did;
lengths are in database units (nm), layers are the kit's (GDS layer, datatype).
"""
from __future__ import annotations

import klayout.db as kdb

ACTIV, GATPOLY, NWELL = (1, 0), (5, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)


def layer(layout: kdb.Layout, ld: tuple[int, int]) -> int:
    return layout.layer(*ld)


def region(layout: kdb.Layout, cell: kdb.Cell, ld: tuple[int, int]) -> kdb.Region:
    """Every shape of a layer in cell and below it, merged, in cell coordinates."""
    r = kdb.Region(cell.begin_shapes_rec(layer(layout, ld)))
    r.merge()
    return r


def nmos_gates(layout: kdb.Layout, cell: kdb.Cell) -> list[kdb.Box]:
    """Gate areas (GatPoly over Activ) outside NWell, sorted bottom to top, left to right."""
    gates = (region(layout, cell, GATPOLY) & region(layout, cell, ACTIV)) - region(layout, cell, NWELL)
    return sorted((p.bbox() for p in gates.each()), key=lambda b: (b.bottom, b.left))


def widen_gate(layout: kdb.Layout, cell: kdb.Cell, gate: kdb.Box, step: int, reach: int) -> str:
    """W of the transistor at `gate` one `step` wider: Activ grows by `step` below the gate
    (and `reach` either side of it into source and drain), and the GatPoly end cap below the
    gate grows by `step` too, so the end cap stays at its length (Gat.c). The gate must have
    its end cap below it (the gate line above)."""
    poly = region(layout, cell, GATPOLY)
    below = poly & kdb.Region(kdb.Box(gate.left, gate.bottom - 1000, gate.right, gate.bottom))
    if below.is_empty() or below.bbox().width() != gate.width():
        raise ValueError(f"no GatPoly end cap below the gate at {gate}")
    cap_end = below.bbox().bottom
    cell.shapes(layer(layout, ACTIV)).insert(
        kdb.Box(gate.left - reach, gate.bottom - step, gate.right + reach, gate.bottom))
    cell.shapes(layer(layout, GATPOLY)).insert(kdb.Box(gate.left, cap_end - step, gate.right, cap_end))
    return (f"Activ under the gate at ({gate.left}, {gate.bottom}) nm grown {step} nm down (W +{step} nm), "
            f"its end cap lengthened by as much")


def private_copy(layout: kdb.Layout, inst: kdb.Instance, suffix: str) -> kdb.Cell:
    """Give one instance its own copy of its cell (named <cell>_<suffix>): an edit of the copy
    changes that instance only."""
    old = layout.cell(inst.cell_index)
    new = old.dup()
    new.name = f"{old.name}_{suffix}"
    inst.cell_index = new.cell_index()
    return new


def instances(cell: kdb.Cell, name: str) -> list[kdb.Instance]:
    """The instances of the cell called `name` placed directly in cell, bottom to top, left to right."""
    found = [i for i in cell.each_inst() if i.cell.name == name]
    return sorted(found, key=lambda i: (i.bbox().bottom, i.bbox().left))


def add_box(layout: kdb.Layout, cell: kdb.Cell, ld: tuple[int, int], box: kdb.Box) -> kdb.Box:
    cell.shapes(layer(layout, ld)).insert(box)
    return box


def labelled(layout: kdb.Layout, cell: kdb.Cell, ld: tuple[int, int], text: str) -> list[kdb.Box]:
    """The shapes of layer ld placed in cell itself that hold a label `text` (on ld's
    datatype 25, the kit's label purpose)."""
    spots = [s.text_pos for s in cell.shapes(layout.layer(ld[0], 25)).each() if s.is_text() and s.text_string == text]
    boxes = [s.bbox() for s in cell.shapes(layer(layout, ld)).each()]
    return [b for b in boxes if any(b.contains(p) for p in spots)]


def vias_on(cell: kdb.Cell, via: str, box: kdb.Box) -> list[kdb.Instance]:
    """Instances of the via cell `via` placed in cell whose centre lies on box."""
    return [i for i in cell.each_inst() if i.cell.name == via and box.contains(i.trans.disp)]


VIAS_OF = {METAL1: ((6, 0), VIA1), METAL2: (VIA1, VIA2), METAL3: (VIA2, (49, 0))}  # Cont, Via1..Via3


def loose_box(layout: kdb.Layout, cell: kdb.Cell, ld: tuple[int, int], box: kdb.Box) -> kdb.Box:
    """Draw box on layer ld in cell after checking that it touches no shape of that layer and
    no via below or above it (it stays its own unconnected net)."""
    probe = kdb.Region(box)
    for other in (ld, *VIAS_OF[ld]):
        hit = region(layout, cell, other) & probe
        if not hit.is_empty():
            raise ValueError(f"{cell.name}: {box} would touch layer {other} at {hit.bbox()}")
    return add_box(layout, cell, ld, box)


def beside_rightmost(layout: kdb.Layout, cell: kdb.Cell, ld: tuple[int, int], gap: int,
                     w: int, h: int) -> kdb.Box:
    """A w x h box `gap` right of the rightmost shape of layer ld, level with that shape's
    lower end (a box that also fits within the shape's height)."""
    polys = list(region(layout, cell, ld).each())
    right = max(p.bbox().right for p in polys)
    edge = min((p.bbox() for p in polys if p.bbox().right == right), key=lambda b: b.bottom)
    if edge.height() < h:
        raise ValueError(f"{cell.name}: the rightmost shape {edge} is lower than {h}")
    return loose_box(layout, cell, ld, kdb.Box(right + gap, edge.bottom, right + gap + w, edge.bottom + h))


def _clear_of(layout: kdb.Layout, cell: kdb.Cell, ld: tuple[int, int], box: kdb.Box, clear: int,
              keep: list[kdb.Box]) -> bool:
    """True when box, grown by `clear`, meets no shape of layer ld other than the polygons that
    hold the `keep` boxes, and box itself meets no via of the layer."""
    window = kdb.Region(box.enlarged(clear, clear))
    near = region(layout, cell, ld) & kdb.Region(box.enlarged(clear + 2000, clear + 2000))
    kept = near.interacting(kdb.Region([kdb.Box(k.center(), k.center()) .enlarged(1, 1) for k in keep])) \
        if keep else kdb.Region()
    if not ((near - kept) & window).is_empty():
        return False
    return all((region(layout, cell, v) & kdb.Region(box)).is_empty() for v in VIAS_OF[ld])


def bridge(layout: kdb.Layout, cell: kdb.Cell, ld: tuple[int, int], left: kdb.Box, right: kdb.Box,
           w: int, clear: int) -> kdb.Box:
    """A horizontal bar w high from the vertical wire `left` to the vertical wire `right`, at the
    lowest height (10 nm steps, from the middle of their common span up) where it keeps `clear`
    from every other shape of the layer and covers no via: it joins just those two wires."""
    lo_, hi = max(left.bottom, right.bottom), min(left.top, right.top)
    for y in range((lo_ + hi) // 2 // 10 * 10, hi - w, 10):
        bar = kdb.Box(left.right, y, right.left, y + w)
        if _clear_of(layout, cell, ld, bar, clear, [left, right]):
            return add_box(layout, cell, ld, bar)
    raise ValueError(f"{cell.name}: no free height for a bar from {left} to {right}")


def beside(layout: kdb.Layout, cell: kdb.Cell, ld: tuple[int, int], wire: kdb.Box, gap: int,
           w: int, h: int, clear: int) -> kdb.Box:
    """A loose w x h box `gap` right of the vertical wire, at the lowest height (10 nm steps,
    from the wire's middle up) where it keeps `clear` from every shape of the layer but the
    wire and covers no via; then drawn (loose_box checks it touches nothing)."""
    for y in range((wire.bottom + wire.top) // 2 // 10 * 10, wire.top - h, 10):
        box = kdb.Box(wire.right + gap, y, wire.right + gap + w, y + h)
        if _clear_of(layout, cell, ld, box, clear, [wire]):
            return loose_box(layout, cell, ld, box)
    raise ValueError(f"{cell.name}: no free place {gap} nm right of {wire}")


def via_shapes(layout: kdb.Layout, cell: kdb.Cell, via_ld: tuple[int, int], box: kdb.Box) -> list[kdb.Shape]:
    """Via shapes drawn in cell itself (not in its subcells) that lie inside box, bottom to top."""
    found = [s for s in cell.shapes(layer(layout, via_ld)).each() if s.bbox().inside(box)]
    return sorted(found, key=lambda s: (s.bbox().bottom, s.bbox().left))


def drops(layout: kdb.Layout, cell: kdb.Cell, track: kdb.Box) -> list[kdb.Box]:
    """The Metal2 shapes drawn in cell that meet a Via2 of the Metal3 track, left to right
    (a routed row's pin drops: Metal2 from a cell pin up to its net's track)."""
    vias = [s.bbox() for s in via_shapes(layout, cell, VIA2, track)]
    m2 = [s.bbox() for s in cell.shapes(layer(layout, METAL2)).each()]
    return sorted((b for b in m2 if any(v.inside(b) for v in vias)), key=lambda b: b.left)
