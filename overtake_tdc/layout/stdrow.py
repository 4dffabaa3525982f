"""One row of kit standard cells, placed by reference and routed over the cells.

The cells of a netlist (X instances of sg13g2_* cells) are abutted in one row (their rails
and built-in taps join). Every signal pin gets a Via1 inside its own Metal1 (no Metal1 is
added to a cell) and a vertical Metal2 wire straight up to a routing channel above the
row; in the channel each net runs on one horizontal Metal3 track (left-edge track
assignment). A one-sided channel has no vertical constraints: Metal2 only runs vertically,
Metal3 only horizontally, so nets cross without conflict. All Via1s of the row are at
least one Metal2 pitch apart in x, so the Metal2 wires never meet. Pin and macro geometry
come from the kit LEF; the layout of the cells from the kit GDS (at export time).

Power stays on the cells' Metal1 rails (pins vdd/vss on them at the left end); signal ports
of the netlist are Metal3 pins on their tracks; internal nets are labelled.
"""
from __future__ import annotations

import itertools
import math
import random
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import laygo2.object as lo
import numpy as np

from .. import kit
from . import cdl, draw
from .export import STDCELL_LIB
from .rules import AREAS
from .rules import rule as R

V1 = R("V1.a")
V2 = R("V2.a")
M2W, M3W = R("M2.a"), R("M3.a")
PITCH2 = max(M2W + R("M2.b"), V1 + R("V1.b"))  # 410: Metal2 verticals side by side
PITCH3 = max(M3W + R("M3.b"), V2 + R("V2.b"))  # 410: Metal3 tracks at minimum pitch
# Tracks are used every other pitch: long nets side by side on neighbouring tracks coupled
# up to 15 fF in the decoder (Magic); one empty track between them cut the total 20 %.
TRACK_PITCH = 2 * PITCH3
END2 = V1 // 2 + R("M2.c1")  # Metal2 end cap beyond a Via1 / Via2 centre (145)
END3 = V2 // 2 + R("M3.c1")
M3_MIN = -(-AREAS["M3.d"] // M3W)  # shortest Metal3 wire (720 nm)
ROW_TOP_M1 = 220  # the rails reach 0.22 um past the cell outline (LEF)
CHANNEL_GAP = 410  # from the VDD rail's top to the first track's wire edge


@dataclass
class Macro:
    name: str
    width: int
    height: int
    pins: dict[str, list[tuple[int, int, int, int]]]  # signal pin -> Metal1 rects (nm)
    ports: list[str]  # subcircuit port order of the kit netlist


@dataclass
class Inst:
    name: str
    macro: Macro
    nets: dict[str, str]  # pin -> net
    x: int = 0


@dataclass
class Row:
    name: str
    insts: list[Inst]
    ports: list[str]
    vias: dict[tuple[str, str], tuple[int, int]] = field(default_factory=dict)  # (inst, pin) -> x, y
    tracks: dict[str, int] = field(default_factory=dict)  # net -> track index
    spans: dict[str, tuple[int, int]] = field(default_factory=dict)  # net -> Metal3 x0, x1

    @property
    def width(self) -> int:
        return sum(i.macro.width for i in self.insts)

    def track_y(self, k: int) -> int:
        h = max(i.macro.height for i in self.insts)
        return h + ROW_TOP_M1 + CHANNEL_GAP + M3W // 2 + k * TRACK_PITCH

    @property
    def height(self) -> int:
        return self.track_y(max(self.tracks.values(), default=0)) + M3W // 2 + CHANNEL_GAP


def _um(v: str) -> int:
    return round(float(v) * 1000)


@lru_cache(maxsize=None)
def _lef_text() -> str:
    return (kit.kit_dir() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef").read_text()


@lru_cache(maxsize=None)
def macro(name: str) -> Macro:
    m = re.search(rf"^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}\s*$", _lef_text(), re.M | re.S)
    if not m:
        raise KeyError(f"{name} is not in the kit's standard-cell LEF")
    body = m.group(1)
    w, h = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", body).groups()
    pins = {}
    for pm in re.finditer(r"^\s*PIN (\S+)(.*?)^\s*END \1\s*$", body, re.M | re.S):
        pin, text = pm.groups()
        if re.search(r"USE (POWER|GROUND)", text):
            continue
        rects = re.findall(r"LAYER Metal1 ;((?:\s*RECT[^;]*;)+)", text)
        pins[pin] = [tuple(_um(v) for v in r.split()) for block in rects
                     for r in re.findall(r"RECT\s+([^;]*);", block)]
    ports = _cdl_ports(name)
    return Macro(name, _um(w), _um(h), pins, ports)


def _cdl_ports(name: str) -> list[str]:
    m = re.search(rf"^\.SUBCKT {re.escape(name)}\s+(.*)$", kit.stdcell_cdl().read_text(), re.M | re.I)
    if not m:
        raise KeyError(f"{name} is not in {kit.stdcell_cdl()}")
    return m.group(1).split()


def read(netlist: Path, top: str) -> Row:
    subs = cdl.parse(Path(netlist).read_text())
    insts = []
    for f in subs[top].lines:
        name, nets, ref, params = cdl._split_call(f)
        if params or not ref.startswith("sg13g2_"):
            raise ValueError(f"{top}.{name}: only kit standard cells without parameters go in a row ({ref})")
        m = macro(ref)
        if len(nets) != len(m.ports):
            raise ValueError(f"{top}.{name}: {ref} has ports {m.ports}, called with {nets}")
        insts.append(Inst(name, m, dict(zip(m.ports, nets))))
    return Row(top, insts, subs[top].ports)


# ------------------------------------------------------------------ pin access
def access(rects) -> list[tuple[int, int, int]]:
    """(x lo, x hi, y) ranges of Via1 centres that fit inside one Metal1 rect of a pin with
    V1.c on two sides and V1.c1 on the other two."""
    out = []
    for x0, y0, x1, y1 in rects:
        for ex, ey in ((V1 // 2 + R("V1.c"), V1 // 2 + R("V1.c1")), (V1 // 2 + R("V1.c1"), V1 // 2 + R("V1.c"))):
            if x1 - x0 >= 2 * ex and y1 - y0 >= 2 * ey:
                y = (y0 + y1) // 2
                y -= y % R("grid")
                out.append((x0 + ex, x1 - ex, y))
    return out


@lru_cache(maxsize=None)
def _cell_vias(name: str, entry: int) -> tuple[tuple[tuple[str, int, int], ...], int] | None:
    """Via1s of one cell (pin, x, y relative to the cell) when the last Via1 left of it is
    at x = entry: every choice of pin rect tried, the one whose rightmost via is leftmost
    kept (it leaves the most room to the next cell). None if nothing fits."""
    m = macro(name)
    choices = [[(pin, a) for a in access(rects)] for pin, rects in m.pins.items()]
    if any(not c for c in choices):
        bad = [p for p, r in m.pins.items() if not access(r)]
        raise ValueError(f"{name}.{bad}: no room for a Via1 in its Metal1")
    best = None
    for combo in itertools.product(*choices):
        last, placed = entry, []
        for pin, (lo_, hi, y) in sorted(combo, key=lambda c: c[1][1]):  # earliest deadline first
            x = max(lo_, last + PITCH2)
            x += -x % R("grid")
            if x > hi:
                break
            placed.append((pin, x, y))
            last = x
        else:
            if best is None or last < best[1]:
                best = (tuple(placed), last)
    return best


def assign_vias(row: Row) -> bool:
    """Via1 of every signal pin, left to right, PITCH2 apart. False if the abutted cells
    leave no room."""
    x, last = 0, -10 ** 6
    row.vias.clear()
    for inst in row.insts:
        inst.x = x
        got = _cell_vias(inst.macro.name, max(last - x, -10 ** 6))
        if got is None:
            return False
        for pin, xv, y in got[0]:
            row.vias[(inst.name, pin)] = (x + xv, y)
        if got[0]:
            last = x + got[1]
        x += inst.macro.width
    return True


def nets(row: Row) -> dict[str, list[tuple[str, str]]]:
    out: dict[str, list] = {}
    for inst in row.insts:
        for pin, net in inst.nets.items():
            if pin in inst.macro.pins:
                out.setdefault(net, []).append((inst.name, pin))
    return out


def assign_tracks(row: Row) -> None:
    """Left-edge algorithm: nets by left end, each on the lowest track where it keeps M3.b."""
    row.spans.clear()
    for net, pins in nets(row).items():
        xs = [row.vias[p][0] for p in pins]
        x0, x1 = min(xs) - END3, max(xs) + END3
        if x1 - x0 < M3_MIN:  # a one-pin net or two close pins: lengthen to the minimum area
            grow = -(-(M3_MIN - (x1 - x0)) // 2)
            grow += -grow % R("grid")
            x0, x1 = x0 - grow, x1 + grow
        row.spans[net] = (x0, x1)
    ends: list[int] = []
    row.tracks.clear()
    for net, (x0, x1) in sorted(row.spans.items(), key=lambda kv: kv[1]):
        for k, e in enumerate(ends):
            if e + R("M3.b") <= x0:
                ends[k] = x1
                row.tracks[net] = k
                break
        else:
            ends.append(x1)
            row.tracks[net] = len(ends) - 1


def density(row: Row) -> int:
    return max(row.tracks.values()) + 1


def place(row: Row, tries: int = 15000, seed: int = 1) -> None:
    """Order the cells for short wires and few tracks: simulated annealing over pairwise
    swaps with a fixed seed, so the layout is the same on every run."""
    rng = random.Random(seed)

    def cost():
        if not assign_vias(row):
            return None
        assign_tracks(row)
        return sum(b - a for a, b in row.spans.values()) + TRACK_PITCH * 5 * density(row)

    def swap(i, j):
        row.insts[i], row.insts[j] = row.insts[j], row.insts[i]

    n = len(row.insts)
    cur = cost()
    best, best_order = cur, list(row.insts)
    temp = 20_000.0  # nm of wire: early on, moves that lengthen the wires by this much pass
    for _ in range(tries if n > 1 else 0):
        i, j = rng.randrange(n), rng.randrange(n)
        if i == j:
            continue
        swap(i, j)
        c = cost()
        if c is not None and (cur is None or c <= cur or rng.random() < math.exp((cur - c) / temp)):
            cur = c
            if best is None or c < best:
                best, best_order = c, list(row.insts)
        else:
            swap(i, j)
        temp *= 1 - 9 / tries  # cooled to about 1e-4 of the start
    row.insts[:] = best_order
    if cost() is None:
        raise ValueError(f"{row.name}: no placement leaves room for all Via1s")


# ------------------------------------------------------------------ drawing
def design(row: Row) -> lo.Design:
    dsn = lo.Design(name=row.name, libname="overtake_tdc")
    for inst in row.insts:
        dsn.append(lo.Instance(xy=np.array([inst.x, 0]), libname=STDCELL_LIB, cellname=inst.macro.name,
                               name=inst.name, transform="R0"))
    owner = {p: net for net, ps in nets(row).items() for p in ps}
    for key, (x, y) in row.vias.items():
        net = owner[key]
        yt = row.track_y(row.tracks[net])
        h1, h2 = V1 // 2, V2 // 2
        draw.rect(dsn, "Via1", x - h1, y - h1, x + h1, y + h1)
        draw.rect(dsn, "Metal2", x - M2W // 2, y - END2, x + M2W // 2, yt + END2)
        draw.rect(dsn, "Via2", x - h2, yt - h2, x + h2, yt + h2)
    for net, (x0, x1) in row.spans.items():
        yt = row.track_y(row.tracks[net])
        box = (x0, yt - M3W // 2, x1, yt + M3W // 2)
        draw.rect(dsn, "Metal3", *box)
        if net in row.ports:
            dsn.append(lo.Pin(xy=np.array([[x0, box[1]], [x1, box[3]]]), layer=["Metal3", "pin"],
                              netname=net, name=net))
        else:
            draw.label(dsn, net, "Metal3", (x0 + x1) // 2, yt)
    h = max(i.macro.height for i in row.insts)
    supply = {n.lower(): n for n in row.ports if n.lower() in ("vdd", "vss")}
    first = row.insts[0].nets
    for rail, y in (("VSS", 0), ("VDD", h)):
        net = first[rail]
        dsn.append(lo.Pin(xy=np.array([[0, y - ROW_TOP_M1], [2 * PITCH2, y + ROW_TOP_M1]]),
                          layer=["Metal1", "pin"], netname=supply.get(net.lower(), net), name=f"{rail}_pin"))
    draw.rect(dsn, "prBoundary", 0, 0, row.width, row.height)
    return dsn


def build(netlist: Path, top: str, tries: int = 15000) -> tuple[lo.Design, Row]:
    row = read(netlist, top)
    place(row, tries)
    return design(row), row
