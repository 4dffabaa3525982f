"""Net capacitance by hand from the drawn geometry: the second way to get the extracted
(Magic) capacitances printed on the layout pages.

Independent of Magic in everything but the GDS: the nets are traced by KLayout's own
connectivity (the drawn layers and cuts, no LVS deck), and the capacitance comes from the
kit's dielectric stack (libs.tech/parasitics/itf/sg13g2_typ.itf: heights, thicknesses and
permittivities, not Magic's coefficient tables) through textbook formulas, per net:

* plate: the part of a conductor over (under) another net's conductor with nothing between
  them, eps / d with the stack's dielectrics in series over the gap; the part over nothing,
  the same to the silicon surface (substrate, or n-well where drawn);
* fringe: every edge that faces no conductor of its own layer within SIDE_REACH_UM sends
  eps * 1.40 (T/H)^0.222 per length (Sakurai and Tamaru, IEEE TED 30(2), 1983: the edge term
  of their single-line formula; T thickness, H height over the plate it lands on) down to the
  nearest conductor under it, or the substrate; an edge of a net above lands on this net the
  same way;
* side: facing edges of two nets on one layer, s apart (s < SIDE_REACH_UM, nothing between),
  eps * (T / s + K(k') / K(k)) per length: the sidewalls' parallel plate, and the fringe
  between their top and bottom faces as between two coplanar strips of the layer's minimum
  width W (conformal map, k = s / (s + 2W), K the complete elliptic integral).

Conductors: gate poly off the channels (the channel is the device's), Metal1 ... Metal5, TopMetal1;
source/drain diffusion only as the plate that metal above sees (its junction capacitance is
in the device model, as in Magic's netlist, which carries it as AD/PD).

The figures follow Magic's convention: the substrate is the net `vss`, the n-well `vdd`
(both tied by taps), so the sum over all pairs compares with Magic's total.

    python -m overtake_tdc.layout.handcap X.gds [--top CELL] [--net a1 ...]
"""
from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import klayout.db as kdb

from .. import kit
from .layers import TEXT, _NUMBERS

EPS0_AF_PER_UM = 8.854          # vacuum permittivity, aF/um
SIDE_REACH_UM = 1.0             # an edge with a conductor of its layer nearer than this couples
                                # sideways to it instead of fringing down (about two pitches)
SUBSTRATE, NWELL = "vss", "vdd"  # what the silicon surface is tied to, outside and inside NWell
CONDUCTORS = ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
CUTS = {("Activ", "Metal1"): "Cont", ("GatPoly", "Metal1"): "Cont", ("Metal1", "Metal2"): "Via1",
        ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3", ("Metal4", "Metal5"): "Via4",
        ("Metal5", "TopMetal1"): "TopVia1"}
GROUND = ""                     # partner name of the silicon surface before it is mapped


class StackError(ValueError):
    pass


@dataclass(frozen=True, eq=False)
class Stack:
    """Heights (um above the silicon surface) and the dielectric profile of the kit's ITF."""
    bottom: dict[str, float]             # conductor -> z of its bottom
    thickness: dict[str, float]
    wmin: dict[str, float]               # minimum width (um)
    dielectrics: tuple[tuple[float, float, float], ...]   # (z0, z1, er), bottom up

    def top(self, layer: str | None) -> float:
        return 0.0 if layer is None else self.bottom[layer] + self.thickness[layer]

    def er_at(self, z: float) -> float:
        for z0, z1, er in self.dielectrics:
            if z0 <= z < z1:
                return er
        raise StackError(f"no dielectric at z = {z:.3f} um in the kit's stack")

    def series(self, z0: float, z1: float) -> float:
        """Integral of dz / er from z0 to z1 (um): a plate's effective thickness."""
        cuts = sorted({z0, z1, *(z for d in self.dielectrics for z in d[:2] if z0 < z < z1)})
        return sum((b - a) / self.er_at((a + b) / 2) for a, b in zip(cuts, cuts[1:]))

    @lru_cache(maxsize=None)
    def plate(self, upper: str, lower: str | None) -> float:
        """aF/um2 between the bottom of `upper` and the top of `lower` (None: the silicon)."""
        return EPS0_AF_PER_UM / self.series(self.top(lower), self.bottom[upper])

    @lru_cache(maxsize=None)
    def fringe(self, layer: str, lower: str | None) -> float:
        """aF/um of free edge of `layer` onto the plate `lower` under it (None: the silicon)."""
        h = self.bottom[layer] - self.top(lower)
        er = h / self.series(self.top(lower), self.bottom[layer])      # the gap's mean
        return EPS0_AF_PER_UM * er * 1.40 * (self.thickness[layer] / h) ** 0.222

    @lru_cache(maxsize=None)
    def side(self, layer: str, space_um: float) -> float:
        """aF/um between facing edges of two wires on one layer, `space_um` apart."""
        er = self.er_at(self.bottom[layer] + self.thickness[layer] / 2)
        k = space_um / (space_um + 2 * self.wmin[layer])
        strips = _ellip_k(math.sqrt(1 - k * k)) / _ellip_k(k)
        return EPS0_AF_PER_UM * er * (self.thickness[layer] / space_um + strips)


def _ellip_k(k: float) -> float:
    """Complete elliptic integral of the first kind, modulus k (arithmetic-geometric mean)."""
    a, b = 1.0, math.sqrt(1 - k * k)
    while abs(a - b) > 1e-12 * a:
        a, b = (a + b) / 2, math.sqrt(a * b)
    return math.pi / (2 * a)


_ITF_LINE = re.compile(r"^\s*(DIELECTRIC|CONDUCTOR)\s+(\S+)\s*\{([^}]*)\}", re.M)


def itf_path() -> Path:
    p = kit.kit_dir() / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"
    if not p.is_file():
        raise StackError(f"no layer stack at {p}: the hand capacitance needs the kit's ITF file "
                         f"(PDK_ROOT must point at a kit with libs.tech/parasitics/itf)")
    return p


@lru_cache(maxsize=None)
def stack(path: Path | None = None) -> Stack:
    """The ITF lists the stack top down; a conductor sits on the dielectric listed below it
    and is embedded in the one above. Heights count from the top of the lowest dielectric
    (the trench under the field oxide): the silicon surface."""
    path = Path(path or itf_path())
    rows, seen = [], set()
    for kind, name, body in _ITF_LINE.findall(path.read_text()):
        if (kind, name) in seen:          # the kit's file lists oxTopMetal2 twice
            continue
        seen.add((kind, name))
        kv = dict(re.findall(r"(\w+)\s*=\s*([^\s}]+)", body))
        try:
            rows.append((kind, name, float(kv["THICKNESS"]), float(kv.get("ER", "nan")),
                         float(kv.get("WMIN", "nan"))))
        except (KeyError, ValueError):
            raise StackError(f"{path}: {kind} {name} has no THICKNESS (or a bad ER)") from None
    if not rows or rows[-1][0] != "DIELECTRIC":
        raise StackError(f"{path}: no stack ending in a DIELECTRIC (is it an ITF file?)")
    z, bottom, thick, wmin, diel = 0.0, {}, {}, {}, []
    for kind, name, t, er, w in reversed(rows[:-1]):
        if kind == "DIELECTRIC":
            diel.append((z, z + t, er))
            z += t
        else:
            bottom[name], thick[name], wmin[name] = z, t, w
    missing = [c for c in CONDUCTORS if c not in bottom]
    if missing:
        raise StackError(f"{path}: no conductor {missing} in the stack")
    return Stack(bottom, thick, wmin, tuple(diel))


# ------------------------------------------------------------------------------ geometry
@dataclass
class Conductors:
    """The traced conductors of one flat layout, each shape carrying its net (property
    'net') in a layout of its own, so a window around a net is a quick search: per
    conductor its polygons, and its free edges (those facing no other net's conductor of
    the layer within SIDE_REACH_UM: they fringe down; the others couple sideways)."""
    dbu: float
    ly: kdb.Layout
    cell: kdb.Cell
    layer: dict[str, int]                          # conductor -> layer index in ly
    edge_layer: dict[str, int]                     # conductor -> its free edges' layer index
    nets: dict[str, dict[str, kdb.Region]]         # net -> conductor -> region
    nwell: kdb.Region

    def window(self, box: kdb.Box):
        """Within `box`, per conductor: net -> region, all nets' region, net -> free edges."""
        by_net, union, free = {}, {}, {}
        for name, li in self.layer.items():
            groups: dict[str, list] = {}
            it = self.cell.begin_shapes_rec_touching(li, box)
            it.enable_properties()
            for i in it.each():
                groups.setdefault(i.shape().property("net"), []).append(i.shape().polygon)
            by_net[name] = {n: kdb.Region(ps) for n, ps in groups.items()}
            union[name] = kdb.Region([p for ps in groups.values() for p in ps])
            edges: dict[str, list] = {}
            it = self.cell.begin_shapes_rec_touching(self.edge_layer[name], box)
            it.enable_properties()
            for i in it.each():
                edges.setdefault(i.shape().property("net"), []).append(i.shape().edge)
            free[name] = {n: kdb.Edges(es) for n, es in edges.items()}
        return by_net, union, free


def trace(gds: Path, top: str | None = None) -> Conductors:
    """The conductors of `top` flattened (the flat GDS Magic reads works as it is)."""
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top) if top else ly.top_cell()
    if cell is None:
        raise StackError(f"{gds} has no cell {top!r}")
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, cell, []))
    raw = {n: l2n.make_polygon_layer(ly.layer(_NUMBERS[n], 0), n)
           for n in set(CONDUCTORS) | set(CUTS.values())}
    sd = raw["Activ"] - raw["GatPoly"]                 # the channels split source from drain
    l2n.register(sd, "sd")
    cond = {**{m: raw[m] for m in CONDUCTORS}, "Activ": sd}
    for r in cond.values():
        l2n.connect(r)
    for (lo, hi), cut in CUTS.items():
        l2n.connect(raw[cut])
        l2n.connect(cond[lo], raw[cut])
        l2n.connect(raw[cut], cond[hi])
    for m in CONDUCTORS[2:]:
        l2n.connect(cond[m], l2n.make_text_layer(ly.layer(_NUMBERS[m], TEXT), f"{m}_text"))
    l2n.extract_netlist()
    tmp = kdb.Layout()
    tmp.dbu = ly.dbu
    tcell = tmp.create_cell("nets")
    tl = {name: tmp.layer(i + 1, 0) for i, name in enumerate(CONDUCTORS)}
    l2n.build_all_nets(l2n.const_cell_mapping_into(tmp, tcell), tmp, {tl[n]: cond[n] for n in CONDUCTORS},
                       None, "net", kdb.LayoutToNetlist.BNH_Flatten, None, None)
    flat = {n: kdb.Region(cell.begin_shapes_rec(ly.layer(_NUMBERS[n], 0))) for n in ("GatPoly", "Activ", "NWell")}
    gate = flat["GatPoly"] & flat["Activ"]             # the devices' own, not wire
    out = kdb.Layout()
    out.dbu = ly.dbu
    ocell = out.create_cell("nets")
    layer = {name: out.layer(i + 1, 0) for i, name in enumerate(CONDUCTORS)}
    edge_layer = {name: out.layer(i + 1, 1) for i, name in enumerate(CONDUCTORS)}
    reach = round(SIDE_REACH_UM / ly.dbu)
    nets: dict[str, dict[str, kdb.Region]] = {}
    for name in CONDUCTORS:
        it = tcell.begin_shapes_rec(tl[name])
        it.enable_properties()
        groups: dict[str, list] = {}
        for i in it.each():
            groups.setdefault(i.shape().property("net"), []).append(i.shape().polygon)
        tagged = kdb.Region()
        for net, ps in groups.items():
            r = kdb.Region(ps).merged()
            if name == "GatPoly":
                r -= gate
            if r.is_empty():
                continue
            nets.setdefault(net, {})[name] = r
            pid = out.properties_id({"net": net})
            for p in r.each():
                ocell.shapes(layer[name]).insert(kdb.PolygonWithProperties(p, pid))
                tagged.insert(kdb.PolygonWithProperties(p, {"net": net}))
        facing = tagged.space_check(reach, False, kdb.Region.Projection, None, None, None, True,
                                    kdb.Region.NoOppositeFilter, kdb.Region.NoRectFilter, False,
                                    kdb.Region.DifferentPropertiesConstraint).edges()
        scratch = out.layer(100 + len(CONDUCTORS), 0)
        ocell.shapes(scratch).insert(facing)
        for net, layers_ in nets.items():
            if name in layers_:
                pid = out.properties_id({"net": net})
                r = layers_[name]
                near = kdb.Edges(ocell.begin_shapes_rec_touching(scratch, r.bbox()))
                for e in (r.edges() - near).each():
                    ocell.shapes(edge_layer[name]).insert(kdb.EdgeWithProperties(e, pid))
        ocell.clear(scratch)
    return Conductors(ly.dbu, out, ocell, layer, edge_layer, nets, flat["NWell"].merged())


# ------------------------------------------------------------------------------ capacitance
SUB_KEY, WELL_KEY = "(substrate)", "(n-well)"


def _add(out: dict[str, float], partner: str, af: float) -> None:
    if af > 0:
        out[partner] = out.get(partner, 0.0) + af


def _ground(out, c: Conductors, shapes, per_unit: float) -> None:
    """Onto the silicon: n-well where drawn, else substrate (aF; area or edge length)."""
    if isinstance(shapes, kdb.Region):
        um = c.dbu * c.dbu
        total, inside = shapes.area() * um, (shapes & c.nwell).area() * um
    else:
        total, inside = shapes.length() * c.dbu, shapes.inside_part(c.nwell).length() * c.dbu
    _add(out, WELL_KEY, inside * per_unit)
    _add(out, SUB_KEY, (total - inside) * per_unit)


def _meets(a, b) -> bool:
    return a.bbox().overlaps(b.bbox())


def net_caps(c: Conductors, net: str, st: Stack | None = None) -> dict[str, float]:
    """Capacitance (aF) of one net to every other net and to the silicon (SUB_KEY, WELL_KEY)."""
    st = st or stack()
    own = c.nets.get(net)
    if own is None:
        raise KeyError(f"no net {net!r} in the layout (labelled nets: "
                       f"{sorted(n for n in c.nets if not n.startswith('$'))[:20]} ...)")
    dbu, um2 = c.dbu, c.dbu * c.dbu
    reach = round(SIDE_REACH_UM / dbu)
    box = kdb.Box()
    for r in own.values():
        box += r.bbox()
    by_net, union, free = c.window(box.enlarged(reach, reach))
    others = {name: {n: g for n, g in by_net[name].items() if n != net} for name in CONDUCTORS}
    out: dict[str, float] = {}
    for i, layer in enumerate(CONDUCTORS):
        r = own.get(layer)
        if r is None:
            continue
        if layer != "Activ":
            # plate and fringe down, nearest conductor first; what is left lands on the silicon
            left, edges = r, free[layer].get(net, kdb.Edges())
            for lo in CONDUCTORS[:i][::-1]:
                if left.is_empty() and edges.is_empty():
                    break
                for n, g in others[lo].items():
                    if _meets(left, g):
                        _add(out, n, (left & g).area() * um2 * st.plate(layer, lo))
                    if _meets(edges, g):
                        _add(out, n, edges.inside_part(g).length() * dbu * st.fringe(layer, lo))
                if _meets(left, union[lo]):
                    left = left - union[lo]
                if _meets(edges, union[lo]):
                    edges = edges.outside_part(union[lo])
            _ground(out, c, left, st.plate(layer, None))
            _ground(out, c, edges, st.fringe(layer, None))
            # side to side: each facing edge pair, given to the net owning the far edge
            pairs = list(r.separation_check(union[layer] - r, reach, False, kdb.Region.Projection,
                                            None, None, None, True).each())
            at: dict[tuple[int, int], list] = {}
            for ep in pairs:
                m = ep.second.bbox().center()
                at.setdefault((m.x, m.y), []).append(ep)
            probes = kdb.Region([kdb.Box(x - 1, y - 1, x + 1, y + 1) for x, y in at])
            for n, g in others[layer].items():
                if not at or not _meets(probes, g):
                    continue
                for p in probes.interacting(g).each():
                    m = p.bbox().center()
                    for ep in at.pop((m.x, m.y), []):
                        s = ep.distance() * dbu
                        _add(out, n, min(ep.first.length(), ep.second.length()) * dbu * st.side(layer, s))
        # from above: plates and free edges of the nets over this one, nothing between
        up = r
        for hi in CONDUCTORS[i + 1:]:
            if layer == "Activ" and hi == "GatPoly":
                continue           # poly on diffusion is a gate: the device's
            for n, g in others[hi].items():
                if _meets(up, g):
                    _add(out, n, (up & g).area() * um2 * st.plate(hi, layer))
                e = free[hi].get(n)
                if e is not None and _meets(up, e):
                    _add(out, n, e.inside_part(up).length() * dbu * st.fringe(hi, layer))
            if _meets(up, union[hi]):
                up = up - union[hi]
            if up.is_empty():
                break
    return out


@dataclass
class NetCaps:
    """Capacitances by hand (F) per net and partner; the silicon counts as vss (vdd in the
    n-well), Magic's convention, so a sum over every net compares with Magic's total."""
    pairs: dict[str, dict[str, float]] = field(default_factory=dict)

    def cap_on(self, net: str) -> float:
        return sum(v for k, v in self.pairs.get(net, {}).items() if k != net)

    def between(self, a: str, b: str) -> float:
        return self.pairs.get(a, {}).get(b, 0.0)

    @property
    def total_cap_f(self) -> float:
        """Every pair once (meaningful when every net was estimated)."""
        return 0.5 * sum(self.cap_on(n) for n in self.pairs)


def estimate(gds: Path | Conductors, top: str | None = None, nets: list[str] | None = None,
             st: Stack | None = None) -> NetCaps:
    """The given nets of `top` (of a GDS, or already traced), or all of them: then vss and
    vdd also get the silicon's side of every other net's plates and fringes, and the total
    is complete."""
    c = gds if isinstance(gds, Conductors) else trace(gds, top)
    st = st or stack()
    ground = {SUB_KEY: SUBSTRATE, WELL_KEY: NWELL}
    raw = {n: net_caps(c, n, st) for n in (nets or list(c.nets))}
    res = NetCaps()
    for n, parts in raw.items():
        p = res.pairs.setdefault(n, {})
        for k, v in parts.items():
            p[ground.get(k, k)] = p.get(ground.get(k, k), 0.0) + v * 1e-18
    if nets is None:
        for n, parts in raw.items():
            for key, g in ground.items():
                if key in parts and g != n:
                    side = res.pairs.setdefault(g, {})
                    side[n] = side.get(n, 0.0) + parts[key] * 1e-18
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds", type=Path, help="a flat layout (Magic's flat.gds of the extraction)")
    ap.add_argument("--top")
    ap.add_argument("--net", nargs="*", default=None)
    ap.add_argument("--pex", type=Path, help="Magic's netlist of the same layout: its total is stored beside")
    ap.add_argument("--json", type=Path, help="write the long-form count (total, labelled nets) here")
    a = ap.parse_args(argv)
    caps = estimate(a.gds, a.top, a.net)
    if a.net is None:
        print(f"total {caps.total_cap_f * 1e15:.2f} fF")
    for n in (a.net or []):
        print(f"{n}: {caps.cap_on(n) * 1e15:.3f} fF")
    if a.json:
        import json
        from . import pex
        out = {"made_by": "python -m overtake_tdc.layout.handcap " + " ".join(argv or sys.argv[1:]),
               "hand_total_fF": caps.total_cap_f * 1e15,
               "nets_fF": {n: caps.cap_on(n) * 1e15 for n in sorted(caps.pairs) if not n.startswith("$")}}
        if a.pex:
            _, _, c = pex.parse_netlist(a.pex, a.top)
            out["magic_total_fF"] = sum(x for *_, x in c) * 1e15
        a.json.write_text(json.dumps(out, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
