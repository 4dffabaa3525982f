"""Layout of the clocked SR flip-flop (srff.sp): the sense amplifier as one StrongARM stack
per half, the NOR latch in a band of its own above it, 14 columns wide.

Band 1 (sense amplifier; vss tap at the bottom, vdd tap on top), columns 0 ... 13, gate rows
bottom to top (nmos below GB, pmos above it; a device sits above or below its gate row):

    GR  pmos:       R3   R1  .  R2   R4          R1/R2 end to end on M5/M6
    GB  pmos:  D2P  BP2  M5  .  M6   BP1 D1P     n and p of one column share the gate at GB
    GB  nmos:       BN2  M3  .  M4   BN1
    GF  nmos:       F1   .   .  .    F2          footers under the buffers
    GD  nmos:  D2N       .   .  .       D1N      0.15 um: three columns wide (templates.py)
    GA  nmos:            M1  MT M2               gates at the bottom: d/db next to the edge

Band 2 (latch; vss tap at the bottom, vdd tap on top): L3 L4 | L2 L1, n below GC, p above.

The sense amplifier is mirror-symmetric about the centre line between columns 6 and 7: every
device of one half has its mirror image (template transform MY) in the other, the tail MT
sits on the centre line. Each half is one column of devices, MT-M1-M3-M5-R1 from vss to vdd:
x is M1's drain strip continued on track 4 into M3's source strip, sm is M3's drain strip on
track 5 continued across the gate line into M5's and R1's (sp on 8, y on 9 the same). The
cross-coupled gates are contacted on the outer tracks (4 and 9); the drains face each other
three columns apart with nothing between them above MT. Each drain reaches the other half's
gate through one Metal2 row and a Metal3 hop, sm two rows above the gate line and sp two rows
below it: the one wiring the other turned half a turn about the centre. The buffers' gate
contacts abut the cross-coupled pair's in Metal1, so sm/sp carry no wire for them. The x/y
resets R3/R4 sit on the buffers' pmos; x/y reach them on a Metal3 riser each (tracks 3/10).
The clock delay (D1 at the right edge, D2 at the left) feeds the footers' gates on row GF.

Routing: Metal1 vertical on the tracks (device strips and straps), Metal2 horizontal on
rows, Metal3 vertical (the clock spine on the centre tracks 6/7, risers, supply ties),
supply rails on Metal2. Internal nets carry text labels so that LVS and the extracted
netlist keep their names; the bench reads v(xff.s), v(xff.r). Every size comes from
srff.sp: the rows follow the devices' heights, so a wider input pair or tail only moves rows.

Where the TDC layouts land (overtake_tdc/layout/flopbank.py): d/db Metal2 on row GA under
tracks 5/8 (no Metal3 there below GA), the clock Metal3 on tracks 6/7 at GA+1, q Metal3 on
track 4 one row under the q pin, vss Metal3 on tracks 2/11 at both vss rails, no Metal3 on
tracks 0/13 near the vdd rails, no Metal4.

    python -m cells.srff.layout
"""
from __future__ import annotations

import sys
from pathlib import Path

import laygo2.object as lo

from overtake_tdc.layout import cdl, draw, export, rules, technology
from overtake_tdc.layout.grids import COL, M1_V1_SIDE, ROW
from overtake_tdc.layout.templates import GATE_LINE, M1_PAD, TAP_ROWS

HERE = Path(__file__).resolve().parent
NETLIST = HERE / "srff.sp"
CELL = "srff"
PORTS = ("d", "db", "clk", "q", "qb", "vdd", "vss")  # order of the .subckt line (checked by LVS)
COLS = 14
WIRE = 2 * M1_V1_SIDE  # Metal1 wire width of the r12 grid

# name: (first column, mirrored (MY), gate row, side of it). The template's gate contact sits
# on its first track (the second one when mirrored); "above" devices have their gate line at
# their bottom edge. Sizes come from srff.sp.
PLACE = {
    # sense amplifier, left half | right half (mirror images), MT centred
    "M1": (4, True, "GA", "above"), "M2": (8, False, "GA", "above"), "MT": (6, True, "GA", "above"),
    "F1": (2, True, "GF", "above"), "F2": (10, False, "GF", "above"),
    "M3": (4, False, "GB", "below"), "M4": (8, True, "GB", "below"),
    "M5": (4, False, "GB", "above"), "M6": (8, True, "GB", "above"),
    "R1": (4, True, "GR", "below"), "R2": (8, False, "GR", "below"),
    "R3": (2, True, "GR", "below"), "R4": (10, False, "GR", "below"),
    "BN2": (2, True, "GB", "below"), "BP2": (2, True, "GB", "above"),
    "BN1": (10, False, "GB", "below"), "BP1": (10, False, "GB", "above"),
    # clock delay: D1 at the right edge (clk -> ckn), D2 at the left edge (ckn -> clkd)
    "D2N": (0, False, "GD", "below"), "D2P": (0, False, "GB", "above"),
    "D1N": (11, True, "GD", "below"), "D1P": (12, True, "GB", "above"),
    # NOR latch: q half (r, qb in) on the left, qb half on the right
    "LN3": (3, False, "GC", "below"), "LP3": (3, False, "GC", "above"),
    "LN4": (5, False, "GC", "below"), "LP4": (5, False, "GC", "above"),
    "LN2": (7, True, "GC", "below"), "LP2": (7, True, "GC", "above"),
    "LN1": (9, True, "GC", "below"), "LP1": (9, True, "GC", "above"),
}
GATE_ROWS = ("GA", "GD", "GF", "GB", "GR", "GC")

# Strips tied to a rail by Metal1 on their track: (device, track, rail).
RAIL_STRAPS = [
    ("MT", 6, "vssA"), ("D2N", 0, "vssA"), ("D1N", 13, "vssA"),
    ("R1", 4, "vddAB"), ("R2", 9, "vddAB"), ("R3", 2, "vddAB"), ("R4", 11, "vddAB"),
    ("D2P", 0, "vddAB"), ("D1P", 13, "vddAB"),
    ("LN3", 3, "vssBC"), ("LN4", 5, "vssBC"), ("LN2", 8, "vssBC"), ("LN1", 10, "vssBC"),
    ("LP3", 3, "vddC"), ("LP1", 10, "vddC"),
]
# Strips of two devices on one track joined in Metal1: (device, device, track). Across a
# gate line (common drains) or end to end in a column (the stacks).
STRIP_JOINS = [
    ("M1", "M3", 4), ("M2", "M4", 9),            # x, y
    ("M3", "M5", 5), ("M4", "M6", 8),            # sm, sp across GB
    ("M5", "R1", 5), ("M6", "R2", 8),            # sm, sp
    ("M5", "R1", 4), ("M6", "R2", 9),            # vdd
    ("BN2", "BP2", 2), ("BN1", "BP1", 11),       # r, s
    ("LN4", "LP4", 6), ("LN2", "LP2", 7),        # q, qb
]
# A strip continued in Metal1 on its track to a row: (device, track, row name, offset). The
# delay inverters' p and n halves are apart (the n half is three columns wide): their
# outputs meet in Metal1 down the edge tracks.
EXTENSIONS = [("D2P", 1, "GF", 0), ("D2N", 2, "GF", 0), ("D1P", 12, "GF", 0), ("D1N", 11, "GF", 0)]
# Metal1 across from one track to the next at a row (row name, offset, track, track): the
# footer's drain to the stack's x/y strip, the delay inverters' outputs to their n halves.
JOGS = [("GB", -5, 3, 4), ("GB", -5, 9, 10), ("GF", 0, 1, 2), ("GF", 0, 11, 12)]
# Metal1 across between two strips at a height in nm above a gate row: the buffers' pmos
# sources onto the stack's vdd strips.
BARS = [("GB", 555, 3, 4), ("GB", 555, 9, 10)]
# Gate contacts of one net side by side on a gate row, joined in Metal1 (row, track, track):
# the buffers' gates onto the cross-coupled pair's.
PAD_JOINS = [("GB", 3, 4), ("GB", 9, 10)]
# Gate contacts of one net on one track, joined in Metal1 along it: (track, row, row): D2's
# n and p gates (its n half is below the footers; D1's meet on the clock's Metal3).
PAD_RISERS = [(0, "GD", "GB")]


def sizes() -> dict[str, tuple[str, int, int]]:
    out = {}
    for name, (model, w, l, ng) in cdl.devices(NETLIST, CELL).items():
        if ng != 1:
            raise ValueError(f"{NETLIST}: {name} has ng={ng}; this layout draws single-finger devices")
        out[name] = ("nmos" if "nmos" in model else "pmos", w, l)
    if set(out) != set(PLACE):
        raise ValueError(f"{NETLIST} devices {sorted(out)} differ from the placed ones {sorted(PLACE)}")
    return out


def rows(h: dict[str, int]) -> dict[str, int]:
    """Gate lines, tap rows and rails from the device heights (rows)."""
    r = {"tapA": 0, "GA": TAP_ROWS + 1}  # one row between the tap rail and the gate contacts
    # GB: MT under it with a row to spare for the n-well (NW.d), the x strip at least M1 + M3,
    # the footer under the buffer above M1's gate row
    r["GB"] = max(r["GA"] + h["MT"] + 1, r["GA"] + h["M1"] + h["M3"],
                  r["GA"] + max(h["D1N"], h["D2N"]) + 1 + h["F1"] + h["BN2"])
    r["GF"] = r["GB"] - h["BN2"] - h["F1"]
    r["GD"] = r["GF"] - 1  # the delay inverters' n halves, under the footers' gate row
    r["GR"] = r["GB"] + max(h["M5"] + h["R1"], h["BP2"] + h["R3"], h["D2P"])
    r["tapAB"] = r["GR"] + 1
    # the vss tap one row above the vdd tap: the TDC's Metal5 stripes over both rails
    # (+-400 nm, overtake_tdc/layout/power.py) keep their space
    r["tapBC"] = r["tapAB"] + TAP_ROWS + 1
    r["GC"] = r["tapBC"] + TAP_ROWS + max(h[n] for n in ("LN1", "LN2", "LN3", "LN4"))
    r["tapC"] = r["GC"] + max(h[n] for n in ("LP1", "LP2", "LP3", "LP4"))
    r["top"] = r["tapC"] + TAP_ROWS
    half = TAP_ROWS // 2
    r.update(vssA=r["tapA"] + half, vddAB=r["tapAB"] + half, vssBC=r["tapBC"] + half, vddC=r["tapC"] + half)
    return r


def metal2(r: dict[str, int]) -> list[tuple]:
    """Metal2 wires: (net, row, first track, last track, via12 tracks, via23 tracks). A wire
    that only carries a via stack is still two tracks long (Metal2 minimum area)."""
    GA, GD, GF, GB, GR, GC = r["GA"], r["GD"], r["GF"], r["GB"], r["GR"], r["GC"]
    return [
        # inputs and clock on the gate row next to the cell edge, the tail across the stack
        ("d", GA, 4, 5, (5,), ()),
        ("db", GA, 8, 9, (8,), ()),
        ("clk", GA, 6, 7, (7,), (6, 7)),
        ("tail", GA + 2, 5, 8, (5, 7, 8), ()),
        # footers' gates, from D2's output at the left edge
        ("clkd", GF, 1, 10, (1, 3, 10), ()),
        # x / y: footer and stack strips, up to the resets R3 / R4
        ("x", GF + 3, 3, 4, (3,), (3,)),           # F1's strip up the riser (F1-M3: JOGS)
        ("y", GF + 3, 9, 10, (10,), (10,)),
        ("x", GR - 2, 2, 3, (3,), (3,)),
        ("y", GR - 2, 10, 11, (10,), (10,)),
        # the crossing: sp two rows under the gate line to M3/M5's gate (track 4), sm two
        # rows over it to M4/M6's gate (track 9), a Metal3 hop each (with the rows one either
        # side of the gate line the extraction gave sm-sp 0.44 fF, against 0.35)
        ("sp", GB - 2, 4, 8, (8,), (4,)),
        ("sp", GB, 3, 4, (3, 4), (4,)),
        ("sm", GB + 2, 5, 9, (5,), (9,)),
        ("sm", GB, 9, 10, (9, 10), (9,)),
        # buffers' and footers' sources to the vss Metal3, buffers' outputs to their risers
        ("vss", GB - 2, 2, 3, (3,), (2,)),         # a row off the gate contacts (M1.b)
        ("vss", GB - 2, 10, 11, (10,), (11,)),
        ("vss", GF + 3, 1, 2, (2,), (2,)),        # footers' sources
        ("vss", GF + 3, 11, 12, (11,), (11,)),
        ("r", GB + 1, 1, 2, (2,), (1,)),
        ("s", GB + 1, 11, 12, (11,), (12,)),
        # clock delay: clk down the right edge to D1; ckn across under the stack's sm/sp
        # strips (it crosses x, y, sm and sp alike) to D2 at the left edge, two rows off
        # the footers' clkd row (D2's input to output)
        ("clk", GB, 12, 13, (13,), (13,)),
        ("clk", GD, 12, 13, (13,), (13,)),
        ("clk", GB, 0, 1, (), (0,)),               # the drop's mirror image ends here: no via1
        ("ckn", GF + 2, 0, 12, (0, 12), ()),
        ("clk", GR, 0, 13, (3, 5, 8, 10), (0, 6, 7, 13)),
        # latch
        ("q", GC - 1, 3, 4, (4,), (4,)),
        ("qb", GC - 1, 5, 9, (7, 9), (5,)),
        ("r", GC, 1, 3, (3,), (1,)),
        ("qb", GC, 4, 5, (5,), (5,)),
        ("q", GC, 6, 8, (6, 8), ()),
        ("s", GC, 10, 12, (10,), (12,)),
        ("q", GC + 1, 4, 6, (6,), (4,)),
        ("n2", GC + 2, 4, 5, (4, 5), ()),
        ("n1", GC + 2, 8, 9, (8, 9), ()),
    ]


def metal3(r: dict[str, int]) -> list[tuple]:
    """Metal3 wires: (net, track, first row, last row); their vias are in the Metal2 table,
    except the supply wires', which land on the Metal2 rails they end on."""
    GA, GD, GF, GB, GR, GC = r["GA"], r["GD"], r["GF"], r["GB"], r["GR"], r["GC"]
    return [
        ("clk", 6, GA, GR), ("clk", 7, GA, GR),          # spine: TDC clock bar, MT, resets
        # the drop to D1, and its mirror image beside r's riser (s and r, sm and sp see
        # the same clock Metal3)
        ("clk", 13, GD, GR), ("clk", 0, GB, GR),
        ("sp", 4, GB - 2, GB), ("sm", 9, GB, GB + 2),
        ("x", 3, GF + 3, GR - 2), ("y", 10, GF + 3, GR - 2),
        ("r", 1, GB + 1, GC), ("s", 12, GB + 1, GC),
        ("q", 4, GC - 1, GC + 1), ("qb", 5, GC - 1, GC + 1),
        # vss: the footers' and buffers' sources to the bottom rail, and where the TDC lands
        # (flopbank.VSS_TRACKS); the two vss rails meet through the substrate taps here and in
        # metal in the TDC layouts' stripes (a spine beside the x/y risers cost x 0.24 fF)
        ("vss", 2, r["vssA"], GB - 2), ("vss", 11, r["vssA"], GB - 2),
        ("vss", 2, r["vssBC"], r["vssBC"] + 2), ("vss", 11, r["vssBC"], r["vssBC"] + 2),
        ("vdd", 6, r["vddAB"], r["vddC"]), ("vdd", 7, r["vddAB"], r["vddC"]),
    ]


def pins(r: dict[str, int]) -> dict[str, tuple[int, int, int]]:
    GA, GC = r["GA"], r["GC"]
    return {"d": (GA, 4, 5), "db": (GA, 8, 9), "clk": (GA, 6, 7), "q": (GC + 1, 4, 6), "qb": (GC - 1, 5, 9)}


def labels(r: dict[str, int]) -> dict[str, tuple[int, int]]:
    """Internal nets named in the layout: (row, track) on their Metal2."""
    GA, GD, GF, GB, GR, GC = r["GA"], r["GD"], r["GF"], r["GB"], r["GR"], r["GC"]
    return {"s": (GB + 1, 11), "r": (GB + 1, 2), "sm": (GB + 2, 7), "sp": (GB - 2, 6), "x": (GF + 3, 3),
            "y": (GF + 3, 10), "tail": (GA + 2, 6), "clkd": (GF, 6), "ckn": (GF + 2, 6),
            "n1": (GC + 2, 8), "n2": (GC + 2, 4)}


def _transform(side: str, mirrored: bool) -> str:
    """Template transform: a device above its gate line is flipped about x, a mirrored one about y."""
    return {(False, False): "R0", (True, False): "MX", (False, True): "MY", (True, True): "R180"}[
        (side == "above", mirrored)]


def _strip(dev, track: int):
    """The device's source/drain pin on a track."""
    for p in ("S0", "D0"):
        x0, _, x1, _ = draw.strip_box(dev.pins[p])
        if x0 <= draw.x_of(track) <= x1:
            return dev.pins[p]
    raise ValueError(f"{dev.name} has no strip on track {track}")


def build() -> lo.Design:
    tech = technology.load()
    t, pg, r12, r23 = tech.templates, tech.grids["placement"], tech.grids["r12"], tech.grids["r23"]
    dsn = export.declare_ports(lo.Design(name=CELL, libname="overtake_tdc"), PORTS)

    size = sizes()
    devs = {}
    for name, (col, mirrored, gate, side) in PLACE.items():
        kind, w, l = size[name]
        devs[name] = t[kind].generate(name=name, params=dict(w=w, l=l, nf=1), transform=_transform(side, mirrored))
    r = rows({n: pg.mn.height(d) for n, d in devs.items()})

    for tap, kind in (("tapA", "ptap"), ("tapAB", "ntap"), ("tapBC", "ptap"), ("tapC", "ntap")):
        dsn.place(t[kind].generate(name=tap, shape=[COLS, 1]), pg, [0, r[tap]])
    for name, d in devs.items():
        col, mirrored, gate, side = PLACE[name]
        h, wc = pg.mn.height(d), pg.mn.width(d)
        row = r[gate] - h if side == "below" else r[gate]
        if d.transform in ("MX", "R180"):
            row += h  # flipped about x: the origin is the top edge
        dsn.place(d, pg, [col + wc if mirrored else col, row])
        for p in ("S0", "D0"):
            draw.widen(dsn, d.pins[p], WIRE, draw.y_of(r[gate]))

    # n-wells over the pmos side of each band, from the templates' own well edge (NW.c below
    # the pmos Activ) to the n-tap, so wells of unequal devices merge
    nw = GATE_LINE - rules.rule("NW.c")
    draw.rect(dsn, "NWell", 0, r["GB"] * ROW + nw, COLS * COL, r["tapAB"] * ROW)
    draw.rect(dsn, "NWell", 0, r["GC"] * ROW + nw, COLS * COL, r["tapC"] * ROW)

    for dev, track, rail in RAIL_STRAPS:
        draw.join(dsn, _strip(devs[dev], track), draw.y_of(r[rail]), WIRE)
    for a, b, track in STRIP_JOINS:
        pa, pb = _strip(devs[a], track), _strip(devs[b], track)
        _, ya0, _, ya1 = draw.strip_box(pa)
        _, yb0, _, yb1 = draw.strip_box(pb)
        draw.join(dsn, pa, yb0 if yb0 > ya1 else yb1, WIRE)
    for dev, track, row, off in EXTENSIONS:
        draw.join(dsn, _strip(devs[dev], track), draw.y_of(r[row] + off), WIRE)
    for row, off, a, b in JOGS:
        y = draw.y_of(r[row] + off)
        draw.rect(dsn, "Metal1", draw.x_of(a) - WIRE // 2, y - WIRE // 2, draw.x_of(b) + WIRE // 2, y + WIRE // 2)
    for row, dy, a, b in BARS:
        y = draw.y_of(r[row]) + dy
        draw.rect(dsn, "Metal1", draw.x_of(a), y - WIRE // 2, draw.x_of(b), y + WIRE // 2)
    for row, a, b in PAD_JOINS:
        y, m = draw.y_of(r[row]), M1_PAD // 2
        draw.rect(dsn, "Metal1", draw.x_of(a) - m, y - m, draw.x_of(b) + m, y + m)
    for track, lo_, hi in PAD_RISERS:
        x = draw.x_of(track)
        draw.rect(dsn, "Metal1", x - WIRE // 2, draw.y_of(r[lo_]), x + WIRE // 2, draw.y_of(r[hi]))

    for rail in ("vssA", "vddAB", "vssBC", "vddC"):
        row, net = r[rail], rail[:3]
        dsn.route(grid=r12, mn=[[0, row], [COLS - 1, row]], via_tag=[True, True])
        for k in range(1, COLS - 1):
            dsn.via(grid=r12, mn=[k, row])
        dsn.pin(name=rail, grid=r12, mn=[[0, row], [COLS - 1, row]], netname=net)
    gate_rows = {r[g] for g in GATE_ROWS}
    strips = [d.pins[p] for d in devs.values() for p in ("S0", "D0")]
    for net, row, a, b, v12, v23 in metal2(r):
        dsn.route(grid=r12, mn=[[a, row], [b, row]])
        for k in v12:
            dsn.via(grid=r12, mn=[k, row])
            if row not in gate_rows:  # gate pads: never joined to a strip
                _reach(dsn, strips, k, row)
        for k in v23:
            dsn.via(grid=r23, mn=[k, row])
    for net, track, a, b in metal3(r):
        dsn.route(grid=r23, mn=[[track, a], [track, b]])
        for row in (a, b):
            if net in ("vss", "vdd") and row in (r["vssA"], r["vddAB"], r["vssBC"], r["vddC"]):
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
    near = [(p, abs(y - (draw.strip_box(p)[1] + draw.strip_box(p)[3]) / 2)) for p in strips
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
