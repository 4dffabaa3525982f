"""laygo2 templates of the SG13G2 technology: MOS devices, taps and vias (nm).

MOS (``nmos``, ``pmos``; params ``w`` total width, ``l`` length, ``nf`` fingers, in nm):
the kit PCell (SG13_dev nmos/pmos, sg13_lv_*) plus what the PCell lacks -- a gate contact.
All gates are tied by a poly bar above the channel, contacted once over column 0. In R0 the
template's top edge is the *gate line*: the gate contact is centred on it, so an nmos (R0)
and a pmos mirrored about x (MX) that abut there share one gate contact (an inverter
input). Two devices whose gates must stay apart must not abut at the gate line.
Columns are COL wide; S/D strips (the PCell's Metal1) lie on the column centres, pins
``S0, D0, S1, ...`` from left, gate pin ``G`` (the Metal1 pad on the gate line).

Taps (``ptap``, ``ntap``): one column of tie to substrate (P+ in pSD) or N-well (N+ in
NWell), with a Metal1 rail centred on the template's middle row (pin ``RAIL``). Place
them as arrays (``shape=[n, 1]``): neighbouring columns merge into one strip.

Vias (``via12``, ``via23``): centred on the origin, as laygo2 routing grids expect.

Every length is a kit rule or is derived from rules here; see rules.py for the sources.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from functools import lru_cache

import klayout.db as kdb
import laygo2.object as lo
import numpy as np

from . import pcells
from .grids import COL, M1_V1_END, M1_V1_SIDE, M2_V1_END, M2_V2_END, M3_V2_END, ROW, TRACK0, V1_HALF
from .rules import AREAS
from .rules import rule as R

L_SUPPORTED = (130,)  # column pitch = PCell S/D pitch only at L = 0.13 um (see grids.COL)
# Longer gates, and fingers narrower than a contact (the PCell widens their Activ at the
# contacts, so the S/D pitch grows): one finger only, the device centred between two tracks
# a whole number of columns apart, each S/D strip joined to its track by a Metal1 landing
# (see _mos_layout).
L_LONG_MAX = 10_000  # model validity (the kit notes)

# Gate contact: Cont in a poly pad (Cnt.d each side) under a Metal1 pad big enough for a
# Via1 with end cap on every side and for the Metal1 minimum area.
POLY_PAD = R("Cnt.a") + 2 * R("Cnt.d")  # 300
M1_PAD = max(R("Cnt.a") + 2 * R("M1.c1"), 2 * M1_V1_END, math.isqrt(AREAS["M1.d"]))  # 300
M1_PAD += -M1_PAD % (2 * R("grid"))
# Gate line above the channel: the Metal1 pad keeps M1.b from the S/D strips' ends (they
# end at the channel edge); then the contact is far enough from Activ (Cnt.e) and the poly
# pad from Activ (Gat.d) as well.
GATE_LINE = R("M1.b") + M1_PAD // 2  # 330
assert GATE_LINE - R("Cnt.a") // 2 >= R("Cnt.e") and GATE_LINE - POLY_PAD // 2 >= R("Gat.d")
# Far end: PCell poly end cap (Gat.c) plus half the poly space, so two devices mirrored
# onto each other there keep Gat.b between their gates.
END_MARGIN = R("Gat.c") + R("Gat.b") // 2  # 270

# Tap: one Cont row, Activ enclosing it (Cnt.c), Metal1 rail of the same height.
TAP_H = R("Cnt.a") + 2 * R("Cnt.c")  # 300
TAP_ROWS = 2  # rail centred on row 1, margins 260 >= NW.e (ntap) and the nmos spacing below
# pSD over the substrate tie: at least pSD.c1 around Activ, tall enough that a single
# column meets the pSD minimum area and width.
_PSD_W = COL + 2 * R("pSD.c1")
PSD_H = max(TAP_H + 2 * R("pSD.c1"), R("pSD.a"), -(-AREAS["pSD.k"] // _PSD_W))
PSD_H += -PSD_H % (2 * R("grid"))


def _grid_ok(*vals: int) -> None:
    for v in vals:
        if v % R("grid"):
            raise ValueError(f"{v} nm is off the {R('grid')} nm grid")


def _box(x0, y0, x1, y1):
    return np.array([[x0, y0], [x1, y1]])


def _rect(layer: str, x0, y0, x1, y1) -> lo.Rect:
    return lo.Rect(xy=_box(x0, y0, x1, y1), layer=[layer, "drawing"])


def _pin(name: str, layer: str, box) -> lo.Pin:
    return lo.Pin(xy=np.asarray(box), layer=[layer, "drawing"], netname=name, name=name)


# ------------------------------------------------------------------------------ PCell
@dataclass(frozen=True)
class PCellGeometry:
    """What the template needs from the kit PCell, measured on an instance of it (nm)."""

    activ: tuple[int, int, int, int]
    gates: tuple[tuple[int, int, int, int], ...]
    sd_strips: tuple[tuple[int, int, int, int], ...]  # Metal1 on source/drain, left to right


@lru_cache(maxsize=None)
def pcell_geometry(kind: str, w: int, l: int, nf: int) -> PCellGeometry:
    """Instantiate the PCell in a scratch layout and read back its Activ, gates and S/D Metal1."""
    lib = pcells.load()
    ly = kdb.Layout()
    ly.dbu = 0.001  # 1 nm, the unit of every template coordinate
    ly.technology_name = pcells.TECHNOLOGY
    cell = ly.create_cell(kind, lib.name(), {"w": pcells.um(w), "l": pcells.um(l), "ng": nf})

    def boxes(layer, dt):
        reg = kdb.Region(cell.begin_shapes_rec(ly.layer(layer, dt))).merged()
        return sorted((b.left, b.bottom, b.right, b.top) for b in (p.bbox() for p in reg.each()))

    activ = boxes(1, 0)
    if len(activ) != 1:
        raise ValueError(f"{kind} PCell: expected one Activ region, found {activ}")
    return PCellGeometry(activ=activ[0], gates=tuple(boxes(5, 0)), sd_strips=tuple(boxes(8, 0)))


def _mos_params(params) -> tuple[int, int, int]:
    p = dict(params or {})
    w, l, nf = int(p.get("w", 0)), int(p.get("l", 130)), int(p.get("nf", 1))
    if l not in L_SUPPORTED and not (nf == 1 and L_SUPPORTED[0] < l <= L_LONG_MAX and l % R("grid") == 0):
        raise ValueError(f"MOS template: l={l} nm, nf={nf} not supported: multi-finger devices only at "
                         f"l={L_SUPPORTED} (the column grid is the PCell's S/D pitch there); longer "
                         f"gates up to {L_LONG_MAX} nm with one finger")
    if nf < 1 or w <= 0 or w % nf or (w // nf) % R("grid"):
        raise ValueError(f"MOS template: w={w} nm, nf={nf}: w/nf must be a whole multiple of "
                         f"{R('grid')} nm")
    if w // nf < R("Act.a"):
        raise ValueError(f"MOS template: finger width {w // nf} nm below Act.a = {R('Act.a')} nm")
    return w, l, nf


def _mos_layout(kind: str, params):
    w, l, nf = _mos_params(params)
    g = pcell_geometry(kind, w, l, nf)
    ax0, ay0, ax1, ay1 = g.activ
    wf = ay1 - ay0
    height = -(-(END_MARGIN + wf + GATE_LINE) // ROW) * ROW  # whole rows
    dy = height - GATE_LINE - ay1  # PCell offset: channel top sits GATE_LINE under the top
    first_sd_x = (g.sd_strips[0][0] + g.sd_strips[0][2]) // 2
    pitch = (g.sd_strips[1][0] + g.sd_strips[1][2]) // 2 - first_sd_x
    if l in L_SUPPORTED and (nf > 1 or pitch == COL):
        span, off = nf, 0
    else:
        # one finger whose S/D pitch is no whole number of columns (a long gate, or a finger
        # narrower than a contact, whose Activ the PCell widens at the contacts): centre the
        # device between track 0 and the first track far enough out, `off` nm from each
        span = -(-pitch // COL)
        off = (span * COL - pitch) // 2
        if (span * COL - pitch) % (2 * R("grid")):
            raise ValueError(f"{kind} l={l}: S/D pitch {pitch} nm cannot be centred on the 5 nm grid")
    dx = TRACK0 + off - first_sd_x  # first S/D strip on (or `off` right of) the first track
    width = (span + 1) * COL
    centres = [(s[0] + s[2]) // 2 + dx for s in g.sd_strips]
    tracks = [TRACK0 + k * COL for k in range(0, span + 1, span // nf)]
    if any(abs(c - t) != off for c, t in zip(centres, tracks)) or len(centres) != len(tracks):
        raise ValueError(f"{kind} PCell S/D strips at {centres}, not on the column grid {tracks}")
    if ax0 + dx < R("Act.b") // 2 or width - (ax1 + dx) < R("Act.b") // 2:
        raise ValueError(f"{kind} Activ leaves less than Act.b/2 to the template edge")
    return dict(w=w, l=l, nf=nf, g=g, dx=dx, dy=dy, width=width, height=height, tracks=tracks, off=off)


def _sd_boxes(m) -> list[tuple[int, int, int, int]]:
    """S/D Metal1 boxes in template coordinates: the PCell strips, or for a long device the
    landing on the track (a Metal1 wire's width, the strip's height) that joins the strip."""
    out = []
    for (x0, y0, x1, y1), t in zip(m["g"].sd_strips, m["tracks"]):
        y0, y1 = y0 + m["dy"], y1 + m["dy"]
        if m["off"]:
            out.append((t - M1_V1_SIDE, y0, t + M1_V1_SIDE, y1))
        else:
            out.append((x0 + m["dx"], y0, x1 + m["dx"], y1))
    return out


def _mos_bbox(kind):
    def bbox(params=None):
        m = _mos_layout(kind, params)
        return _box(0, 0, m["width"], m["height"])
    return bbox


def _mos_pins(kind):
    def pins(params=None):
        m = _mos_layout(kind, params)
        out = {}
        for k, (x0, y0, x1, y1) in enumerate(_sd_boxes(m)):
            name = f"{'S' if k % 2 == 0 else 'D'}{k // 2}"
            out[name] = _pin(name, "Metal1", _box(x0, y0, x1, y1))
        yg = m["height"]
        out["G"] = _pin("G", "Metal1", _box(TRACK0 - M1_PAD // 2, yg - M1_PAD // 2,
                                            TRACK0 + M1_PAD // 2, yg + M1_PAD // 2))
        return out
    return pins


def _mos_generate(kind):
    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        m = _mos_layout(kind, params)
        g, dx, dy, yg = m["g"], m["dx"], m["dy"], m["height"]
        ax0, ay0, ax1, ay1 = g.activ
        el = {}
        # The PCell itself, placed by reference (exported as a kit PCell variant).
        el["pcell"] = lo.Instance(
            xy=np.array([dx, dy]), libname=pcells.LIBRARY, cellname=kind,
            params={"w": pcells.um(m["w"]), "l": pcells.um(m["l"]), "ng": m["nf"]},
        )
        # Gates extended up to a poly bar on the gate line, contacted over column 0.
        for i, (x0, _, x1, _) in enumerate(g.gates):
            el[f"gate{i}"] = _rect("GatPoly", x0 + dx, ay1 + dy, x1 + dx, yg)
        bar_x1 = max(x1 for x0, _, x1, _ in g.gates) + dx
        el["polybar"] = _rect("GatPoly", TRACK0 - POLY_PAD // 2, yg - POLY_PAD // 2, bar_x1, yg + POLY_PAD // 2)
        c = R("Cnt.a") // 2
        el["gcont"] = _rect("Cont", TRACK0 - c, yg - c, TRACK0 + c, yg + c)
        el["gpad"] = _rect("Metal1", TRACK0 - M1_PAD // 2, yg - M1_PAD // 2, TRACK0 + M1_PAD // 2, yg + M1_PAD // 2)
        if m["off"]:
            # the landing reaches across to the PCell's strip, however far off the track it is
            for k, ((sx0, _, sx1, _), (x0, y0, x1, y1)) in enumerate(zip(g.sd_strips, _sd_boxes(m))):
                el[f"landing{k}"] = _rect("Metal1", min(x0, sx0 + dx), y0, max(x1, sx1 + dx), y1)
        if kind == "pmos":
            # N-well filled out to the template's far edge, so it merges with an abutting
            # N-well tap whatever the row rounding left between them (PCell: NW.c around Activ).
            nw = R("NW.c")
            el["nwell"] = _rect("NWell", ax0 + dx - nw, min(0, ay0 + dy - nw), ax1 + dx + nw, ay1 + dy + nw)
        return lo.VirtualInstance(
            xy=np.array([0, 0]), libname="overtake_tdc",
            cellname=f"{kind}_w{m['w']}_l{m['l']}_nf{m['nf']}",
            native_elements=el, shape=shape, pitch=pitch, unit_size=np.array([m["width"], m["height"]]),
            pins=_mos_pins(kind)(params), transform=transform, name=name, params=params,
        )
    return generate


def mos(kind: str) -> lo.UserDefinedTemplate:
    if kind not in ("nmos", "pmos"):
        raise ValueError(kind)
    return lo.UserDefinedTemplate(bbox_func=_mos_bbox(kind), pins_func=_mos_pins(kind),
                                  generate_func=_mos_generate(kind), name=kind)


# ------------------------------------------------------------------------------- taps
def _tap_geometry():
    yc = ROW * TAP_ROWS // 2
    return yc, yc - TAP_H // 2, yc + TAP_H // 2


def _tap_pins(params=None):
    _, y0, y1 = _tap_geometry()
    return {"RAIL": _pin("RAIL", "Metal1", _box(0, y0, COL, y1))}


def _tap_bbox(params=None):
    return _box(0, 0, COL, ROW * TAP_ROWS)


def _tap_generate(kind):
    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        yc, y0, y1 = _tap_geometry()
        c = R("Cnt.a") // 2
        el = {
            "activ": _rect("Activ", 0, y0, COL, y1),
            "cont": _rect("Cont", TRACK0 - c, yc - c, TRACK0 + c, yc + c),
            "rail": _rect("Metal1", 0, y0, COL, y1),
        }
        if kind == "ptap":
            e = R("pSD.c1")
            el["psd"] = _rect("pSD", -e, yc - PSD_H // 2, COL + e, yc + PSD_H // 2)
        else:
            # N-well over the whole template height (>= NW.e around the tie) and NW.e beyond
            # the column ends; neighbouring columns merge.
            el["nwell"] = _rect("NWell", -R("NW.e"), 0, COL + R("NW.e"), ROW * TAP_ROWS)
        return lo.VirtualInstance(
            xy=np.array([0, 0]), libname="overtake_tdc", cellname=kind, native_elements=el,
            shape=shape, pitch=pitch, unit_size=np.array([COL, ROW * TAP_ROWS]),
            pins=_tap_pins(), transform=transform, name=name, params=params,
        )
    return generate


def tap(kind: str) -> lo.UserDefinedTemplate:
    if kind not in ("ptap", "ntap"):
        raise ValueError(kind)
    return lo.UserDefinedTemplate(bbox_func=_tap_bbox, pins_func=_tap_pins,
                                  generate_func=_tap_generate(kind), name=kind)


# ------------------------------------------------------------------------------- vias
def _via(tname: str, cut: str, cut_half: int, lower: tuple, upper: tuple) -> lo.UserDefinedTemplate:
    """lower/upper: (layer, half size x, half size y) of the metal pads around the cut."""
    def bbox(params=None):
        hx = max(lower[1], upper[1])
        hy = max(lower[2], upper[2])
        return _box(-hx, -hy, hx, hy)

    def pins(params=None):
        return {}

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        el = {
            "cut": _rect(cut, -cut_half, -cut_half, cut_half, cut_half),
            "lower": _rect(lower[0], -lower[1], -lower[2], lower[1], lower[2]),
            "upper": _rect(upper[0], -upper[1], -upper[2], upper[1], upper[2]),
        }
        return lo.VirtualInstance(
            xy=np.array([0, 0]), libname="overtake_tdc", cellname=tname, native_elements=el,
            shape=shape, pitch=pitch, unit_size=np.array([0, 0]), pins={}, transform=transform,
            name=name, params=params,
        )

    return lo.UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name=tname)


def vias() -> list[lo.UserDefinedTemplate]:
    m2_side = R("M2.a") // 2  # 100 = Via + M2.c / V2.c (5 nm) on each side
    m3_side = R("M3.a") // 2
    return [
        # Metal1 runs vertically: side enclosure V1.c, end cap V1.c1 along the track.
        _via("via12", "Via1", V1_HALF, ("Metal1", M1_V1_SIDE, M1_V1_END), ("Metal2", M2_V1_END, m2_side)),
        # Metal2 horizontal, Metal3 vertical.
        _via("via23", "Via2", R("V2.a") // 2, ("Metal2", M2_V2_END, m2_side), ("Metal3", m3_side, M3_V2_END)),
    ]


def all_templates() -> list[lo.UserDefinedTemplate]:
    return [mos("nmos"), mos("pmos"), tap("ptap"), tap("ntap"), *vias()]
