"""Layout of the clocked SR flip-flop (srff.sp): three bands of devices, 14 columns wide.

Bands, bottom to top (each band: a tap row, nmos, one gate line, pmos; B is mirrored so
it shares the vdd tap with A and the vss tap with C):

    C  buffers and NOR latch   B1 L1 L2 | L4 L3 B2      (inverter-like n/p pairs)
    B  regenerative pair       R1 P1 MS | MS P2 R2      (P1 = M5/M3, P2 = M6/M4, pairs)
    A  input stage             R3 M1 MT | MT M2 R4      (MT single, centred)

The sense amplifier (bands A and B) is mirror-symmetric about the centre line between
columns 6 and 7: every device of one half has its mirror image (template transform MY)
in the other, and the tail device MT and the long equaliser MS sit on the centre line.
The cross-coupled nets sm/sp cannot both be mirror images where they cross; they take
the same layers and the same lengths (one Metal2 row each, one Metal3 hop, a pad stub).

Routing: Metal1 vertical on the tracks (device strips and straps), Metal2 horizontal on
rows, Metal3 vertical between bands and for crossings, power rails on Metal2 tied across
bands by Metal3. Internal nets carry text labels (s, r among them) so that LVS and the
extracted netlist keep their names; the bench reads v(xff.s), v(xff.r).

    python -m cells.srff.layout
"""
from __future__ import annotations

import sys
from pathlib import Path

import laygo2.object as lo

from overtake_tdc.layout import cdl, draw, export, rules, technology
from overtake_tdc.layout.grids import COL, M1_V1_SIDE, ROW
from overtake_tdc.layout.templates import GATE_LINE, TAP_ROWS

HERE = Path(__file__).resolve().parent
NETLIST = HERE / "srff.sp"
CELL = "srff"
PORTS = ("d", "db", "clk", "q", "qb", "vdd", "vss")  # order of the .subckt line (checked by LVS)
COLS = 14
WIRE = 2 * M1_V1_SIDE  # Metal1 wire width of the r12 grid

# name: (band, first column, mirrored). Sizes come from srff.sp. Bands A and C point up
# (nmos below the gate line, R0; pmos above, MX), band B down (pmos below, nmos above).
PLACE = {
    "MT": ("A", 6, False), "M1": ("A", 4, True), "M2": ("A", 8, False),
    "R3": ("A", 2, False), "R4": ("A", 10, True),
    "R1": ("B", 1, False), "M5": ("B", 3, True), "M3": ("B", 3, True), "MS": ("B", 5, False),
    "M6": ("B", 9, False), "M4": ("B", 9, False), "R2": ("B", 11, True),
    "BN1": ("C", 1, False), "BP1": ("C", 1, False), "LN1": ("C", 3, False), "LP1": ("C", 3, False),
    "LN2": ("C", 5, False), "LP2": ("C", 5, False), "LN4": ("C", 7, True), "LP4": ("C", 7, True),
    "LN3": ("C", 9, True), "LP3": ("C", 9, True), "BN2": ("C", 11, True), "BP2": ("C", 11, True),
}
UP = {"A": True, "B": False, "C": True}

# Strips tied to a rail: (device, pin, rail) with rails vssA, vddAB, vssBC, vddC.
RAIL_STRAPS = [
    ("MT", "S0", "vssA"), ("R3", "S0", "vddAB"), ("R4", "S0", "vddAB"),
    ("R1", "S0", "vddAB"), ("M5", "S0", "vddAB"), ("M6", "S0", "vddAB"), ("R2", "S0", "vddAB"),
    ("BN1", "S0", "vssBC"), ("LN1", "S0", "vssBC"), ("LN2", "S0", "vssBC"), ("LN4", "S0", "vssBC"),
    ("LN3", "S0", "vssBC"), ("BN2", "S0", "vssBC"),
    ("BP1", "S0", "vddC"), ("LP1", "S0", "vddC"), ("LP3", "S0", "vddC"), ("BP2", "S0", "vddC"),
]
# Common drains across a gate line (inverter-like pairs).
PAIR_STRAPS = [("M5", "M3"), ("M6", "M4"), ("BN1", "BP1"), ("LN2", "LP2"), ("LN4", "LP4"), ("BN2", "BP2")]


def sizes() -> dict[str, tuple[str, int, int]]:
    out = {}
    for name, (model, w, l, ng) in cdl.devices(NETLIST, CELL).items():
        if ng != 1:
            raise ValueError(f"{NETLIST}: {name} has ng={ng}; this layout draws single-finger devices")
        out[name] = ("nmos" if "nmos" in model else "pmos", w, l)
    if set(out) != set(PLACE):
        raise ValueError(f"{NETLIST} devices {sorted(out)} differ from the placed ones {sorted(PLACE)}")
    return out


def rows(heights: dict[str, int], kinds: dict[str, str]) -> dict[str, int]:
    """Gate lines and tap rows from the tallest device on each side of each band."""
    def tallest(band, kind):
        return max(h for n, h in heights.items() if PLACE[n][0] == band and kinds[n] == kind)
    r = {"tapA": 0}
    r["GA"] = TAP_ROWS + tallest("A", "nmos")
    r["tapAB"] = r["GA"] + tallest("A", "pmos")
    r["GB"] = r["tapAB"] + TAP_ROWS + tallest("B", "pmos")
    r["tapBC"] = r["GB"] + tallest("B", "nmos")
    r["GC"] = r["tapBC"] + TAP_ROWS + tallest("C", "nmos")
    r["tapC"] = r["GC"] + tallest("C", "pmos")
    r["top"] = r["tapC"] + TAP_ROWS
    half = TAP_ROWS // 2
    r.update(vssA=r["tapA"] + half, vddAB=r["tapAB"] + half, vssBC=r["tapBC"] + half, vddC=r["tapC"] + half)
    return r


def metal2(r: dict[str, int]) -> list[tuple]:
    """Metal2 wires: (net, row, first track, last track, via12 tracks, via23 tracks)."""
    GA, GB, GC = r["GA"], r["GB"], r["GC"]
    return [
        # band A: inputs, clock, x/y up to band B, tail
        ("d", GA, 4, 5, (5,), ()),
        ("db", GA, 8, 9, (8,), ()),
        ("clk", GA, 2, 3, (2,), (3,)),
        ("clk", GA, 6, 7, (6, 7), (6, 7)),
        ("clk", GA, 10, 11, (11,), (10,)),
        ("clk", GA + 2, 1, 12, (), (1, 3, 6, 7, 10, 12)),
        ("x", GA + 1, 3, 4, (3, 4), (4,)),
        ("y", GA + 1, 9, 10, (9, 10), (9,)),
        ("tail", GA - 2, 5, 8, (5, 7, 8), ()),
        # band B: reset clocks, x/y from band A, the crossing sm/sp, both up to band C
        ("clk", GB, 1, 2, (1,), (1,)),
        ("clk", GB, 11, 12, (12,), (12,)),
        ("x", GB + 2, 4, 5, (4,), (4,)),
        ("y", GB + 2, 8, 9, (9,), (9,)),
        ("sp", GB, 4, 5, (4,), (5,)),
        ("sm", GB, 8, 9, (9,), (8,)),
        ("sm", GB - 1, 0, 8, (2, 3), (0, 8)),
        ("sp", GB - 2, 5, 13, (10, 11), (5, 13)),
        # band C: buffers, latch cross-coupling
        ("sm", GC, 0, 1, (1,), (0,)),
        ("s", GC, 2, 3, (2, 3), ()),
        ("q", GC, 4, 5, (5,), (4,)),
        ("q", GC + 1, 4, 7, (7,), (4,)),
        ("q", GC - 2, 7, 9, (7, 9), ()),
        ("qb", GC, 8, 9, (8,), (9,)),
        ("qb", GC - 1, 4, 9, (4, 6), (9,)),
        ("r", GC, 10, 11, (10, 11), ()),
        ("sp", GC, 12, 13, (12,), (13,)),
        ("n1", GC + 2, 4, 5, (4, 5), ()),
        ("n2", GC + 2, 8, 9, (8, 9), ()),
    ]


def metal3(r: dict[str, int]) -> list[tuple]:
    """Metal3 wires: (net, track, first row, last row); their vias are in the Metal2 table,
    except the power spines', which tie the Metal2 rails of the bands together."""
    GA, GB, GC = r["GA"], r["GB"], r["GC"]
    return [
        ("clk", 3, GA, GA + 2), ("clk", 6, GA, GA + 2), ("clk", 7, GA, GA + 2), ("clk", 10, GA, GA + 2),
        ("clk", 1, GA + 2, GB), ("clk", 12, GA + 2, GB),
        ("x", 4, GA + 1, GB + 2), ("y", 9, GA + 1, GB + 2),
        ("sp", 5, GB - 2, GB), ("sm", 8, GB - 2, GB),
        ("sm", 0, GB - 1, GC), ("sp", 13, GB - 2, GC),
        ("q", 4, GC - 1, GC + 1), ("qb", 9, GC - 1, GC + 1),
        ("vss", 2, r["vssA"], r["vssBC"]), ("vss", 11, r["vssA"], r["vssBC"]),
        ("vdd", 6, r["vddAB"], r["vddC"]), ("vdd", 7, r["vddAB"], r["vddC"]),
    ]


def pins(r: dict[str, int]) -> dict[str, tuple[int, int, int]]:
    GA, GC = r["GA"], r["GC"]
    return {"d": (GA, 4, 5), "db": (GA, 8, 9), "clk": (GA + 2, 1, 12), "q": (GC + 1, 4, 7), "qb": (GC - 1, 4, 9)}


def labels(r: dict[str, int]) -> dict[str, tuple[int, int]]:
    """Internal nets named in the layout: (row, track) on their Metal2."""
    GA, GB, GC = r["GA"], r["GB"], r["GC"]
    return {"s": (GC, 2), "r": (GC, 11), "sm": (GB - 1, 1), "sp": (GB - 2, 12), "x": (GA + 1, 3),
            "y": (GA + 1, 10), "tail": (GA - 2, 6), "n1": (GC + 2, 4), "n2": (GC + 2, 9)}


def _transform(kind: str, up: bool, mirrored: bool) -> str:
    """Template transform: gate line toward the band's gate row, mirrored about y on the right."""
    flip_x = (kind == "pmos") == up  # pmos above an 'up' gate line, nmos above a 'down' one
    return {(False, False): "R0", (True, False): "MX", (False, True): "MY", (True, True): "R180"}[(flip_x, mirrored)]


def build() -> lo.Design:
    tech = technology.load()
    t, pg, r12, r23 = tech.templates, tech.grids["placement"], tech.grids["r12"], tech.grids["r23"]
    dsn = export.declare_ports(lo.Design(name=CELL, libname="overtake_tdc"), PORTS)

    size = sizes()
    devs = {}
    for name, (band, col, mirrored) in PLACE.items():
        kind, w, l = size[name]
        tr = _transform(kind, UP[band], mirrored)
        devs[name] = t[kind].generate(name=name, params=dict(w=w, l=l, nf=1), transform=tr)
    r = rows({n: pg.mn.height(d) for n, d in devs.items()}, {n: s[0] for n, s in size.items()})
    gate = {"A": r["GA"], "B": r["GB"], "C": r["GC"]}

    for tap, kind in (("tapA", "ptap"), ("tapAB", "ntap"), ("tapBC", "ptap"), ("tapC", "ntap")):
        dsn.place(t[kind].generate(name=tap, shape=[COLS, 1]), pg, [0, r[tap]])
    for name, d in devs.items():
        band, col, mirrored = PLACE[name]
        kind = size[name][0]
        h, wc = pg.mn.height(d), pg.mn.width(d)
        below = (kind == "nmos") == UP[band]  # the device lies below its gate line
        row = gate[band] - h if below else gate[band]
        if d.transform in ("MX", "R180"):
            row += h  # mirrored about x: the origin is the top edge
        dsn.place(d, pg, [col + wc if mirrored else col, row])
        for p in ("S0", "D0"):
            draw.widen(dsn, d.pins[p], WIRE, draw.y_of(gate[band]))

    # n-wells: one block per band over the pmos side, from the templates' own well edge
    # (NW.c below the pmos Activ) to the n-tap, so wells of unequal devices merge.
    nw = GATE_LINE - rules.rule("NW.c")
    draw.rect(dsn, "NWell", 0, r["GA"] * ROW + nw, COLS * COL, r["tapAB"] * ROW)
    draw.rect(dsn, "NWell", 0, (r["tapAB"] + TAP_ROWS) * ROW, COLS * COL, r["GB"] * ROW - nw)
    draw.rect(dsn, "NWell", 0, r["GC"] * ROW + nw, COLS * COL, r["tapC"] * ROW)

    # MT: second gate contact on its drain track, so the clock reaches the centred gate from
    # both sides of the centre line.
    draw.gate_contact(dsn, 7, r["GA"])

    for dev, pin, rail in RAIL_STRAPS:
        draw.join(dsn, devs[dev].pins[pin], draw.y_of(r[rail]), WIRE)
    for a, b in PAIR_STRAPS:
        pa, pb = devs[a].pins["D0"], devs[b].pins["D0"]
        _, ya0, _, ya1 = draw.strip_box(pa)
        _, yb0, _, yb1 = draw.strip_box(pb)
        draw.join(dsn, pa, yb0 if yb0 > ya1 else yb1, WIRE)
    # M1 and M2 drains up across the gate line to the x/y wires of row GA+1
    for dev in ("M1", "M2"):
        draw.join(dsn, devs[dev].pins["D0"], draw.y_of(r["GA"] + 1), WIRE)
    # MS gate to vdd, down its source track to the rail
    draw.rect(dsn, "Metal1", draw.x_of(5) - WIRE // 2, draw.y_of(r["vddAB"]),
              draw.x_of(5) + WIRE // 2, draw.y_of(r["GB"]))
    # MS source/drain landings joined to the sources of M3 (x) and M4 (y) by Metal1 jogs
    for pin, other in (("S0", 4), ("D0", 9)):
        x0, y0, x1, y1 = draw.strip_box(devs["MS"].pins[pin])
        xo = draw.x_of(other)
        draw.rect(dsn, "Metal1", min(x0, xo), y0, max(x1, xo), y1)

    for rail in ("vssA", "vddAB", "vssBC", "vddC"):
        row, net = r[rail], rail[:3]
        dsn.route(grid=r12, mn=[[0, row], [COLS - 1, row]], via_tag=[True, True])
        for k in range(1, COLS - 1):
            dsn.via(grid=r12, mn=[k, row])
        dsn.pin(name=rail, grid=r12, mn=[[0, row], [COLS - 1, row]], netname=net)
    strips = [(d.pins[p], n) for n, d in devs.items() for p in ("S0", "D0")]
    for net, row, a, b, v12, v23 in metal2(r):
        dsn.route(grid=r12, mn=[[a, row], [b, row]])
        for k in v12:
            dsn.via(grid=r12, mn=[k, row])
            if row not in gate.values():  # gate pads: never joined to a strip
                _reach(dsn, strips, k, row)
        for k in v23:
            dsn.via(grid=r23, mn=[k, row])
    for net, track, a, b in metal3(r):
        dsn.route(grid=r23, mn=[[track, a], [track, b]])
        if net in ("vss", "vdd"):
            for row in (a, b):
                dsn.via(grid=r23, mn=[track, row])
    for net, (row, a, b) in pins(r).items():
        dsn.pin(name=net, grid=r12, mn=[[a, row], [b, row]], netname=net)
    for net, (row, track) in labels(r).items():
        draw.label(dsn, net, "Metal2", draw.x_of(track), draw.y_of(row))
    draw.rect(dsn, "prBoundary", 0, 0, COLS * COL, r["top"] * ROW)
    return dsn


def _reach(dsn: lo.Design, strips, track: int, row: int) -> None:
    """A via12 on a track: if it is off the nearest device strip there (a short device),
    join it to that strip in Metal1."""
    x, y = draw.x_of(track), draw.y_of(row)
    near = [(p, abs(y - (draw.strip_box(p)[1] + draw.strip_box(p)[3]) / 2)) for p, _ in strips
            if draw.strip_box(p)[0] <= x <= draw.strip_box(p)[2]]
    if not near:
        return
    pin = min(near, key=lambda v: v[1])[0]
    _, y0, _, y1 = draw.strip_box(pin)
    if min(abs(y - y0), abs(y - y1)) < 2 * ROW:  # a strip of this band, not of the next
        draw.join(dsn, pin, y, WIRE)


def main(argv=None) -> int:
    from overtake_tdc.layout import cellflow
    r = cellflow.check(build(), NETLIST, CELL)
    print(r.summary())
    return 0 if r.clean else 1


if __name__ == "__main__":
    sys.exit(main())
