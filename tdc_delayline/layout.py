"""Top-level layout of the delay-line TDC (tdc_delayline.sp), cells placed by reference.

Floorplan, bottom to top (one position = one flip-flop width, 14 columns = 7.14 um):

    line A   (upside down)  XS1 | XS2 A1 ... A15 | A16 GA     START, two inverters
    line B                  12 x gload | XS3 B1 ... B15 | B16 GB   START inverted, one
    flip-flops (upside down, inputs on top)  F0 ... F15
    clock tree (Metal3 levels, Metal4 verticals), H-tree from the centre
    clock row               XC1 XC2 at the centre (STOP buffer)
    channel                 flip-flop outputs to the decoder inputs (Metal3 tracks)
    decoder row             therm2bin (kit standard cells)

Position k holds stage k of both lines (A_k, B_k, same x: line A is line B mirrored) and
flip-flop k below them; position 0 holds the last inverters of the START split (sa, sb).
Both tap wires of a position are identical Metal3 verticals from the flip-flop's d/db row
up to line A's output row: each lands on its own line with a Via2, line B's part above its
via is a stub of the same length, so every tap wire of every stage has the same length and
layer. Even positions take d from line A (track 5) and db from line B (track 8), odd ones
the other way round (the netlist's twist); the two tracks are mirror images in the flip-flop.

The STOP buffer drives a binary H-tree: four levels of Metal3 (each segment's middle fed
from the level below by a Metal4 vertical), then a Metal4 riser up the centre line of every
flip-flop to a bar across its two clock tracks; every flip-flop sees the same path.

Power: Metal4 straps at the block ends (vss left, vdd right) that every rail reaches (cells'
Metal1 tap rails, continued by fillers); Metal4 stripes over the line rows' rails (stitched
down in every stage's gap and on the flip-flops' vss tracks); Metal5 stripes over the
flip-flops' other rails and the clock row's, which the tree and the outputs cross on Metal4.

    python -m tdc_delayline.layout
"""
from __future__ import annotations

import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from cells.decoder import layout as dec_layout
from cells.inverter import layout as inv_layout
from cells.srff import layout as ff_layout
from overtake_tdc.layout import channel, flopbank, power
from overtake_tdc.layout.cellrow import GATE, OUT, OUT2, CellRow, xs
from overtake_tdc.layout.grids import COL, ROW
from overtake_tdc.layout.top import MIN_LEN, Top

from . import netlist

HERE = Path(__file__).resolve().parent
NETLIST = netlist.NETLIST
CELL = "tdc_delayline"
PORTS = ("start", "stop", "q0", "q1", "q2", "q3", "ofs", "vdd", "vss")  # .subckt order, checked by LVS
PITCH = 14                 # columns per position = flip-flop width
C0 = 4                     # first column of position -2 (room for the vss strap)
FIRST, LAST = -2, 16       # positions: -2, -1 START split loads, 0 split outputs, 16 load stage
STRAP = 3                  # strap width in columns
SPLIT_LOADS = netlist.SPLIT_LOAD


def col0(p: int) -> int:
    return C0 + PITCH * (p - FIRST)


def centre(k: int) -> int:
    """x of flip-flop k's centre line (a column boundary)."""
    return (col0(k) + PITCH // 2) * COL


@dataclass
class Plan:
    """Coordinates a test or the post-layout script wants to see."""
    width: int = 0
    height: int = 0
    tap_x: dict[str, int] = field(default_factory=dict)
    tap_span: dict[str, tuple[int, int]] = field(default_factory=dict)
    clock_leaf_len: list[int] = field(default_factory=list)
    channel_tracks: int = 0


def cells(top: Top) -> None:
    for c in ("dinv6", "dinv14", "gload_unit"):
        top.add(c, inv_layout.build(c))
    top.add("srff", ff_layout.build())
    top.add("therm2bin", dec_layout.build())


def build() -> tuple[Top, Plan]:
    top = Top(CELL, PORTS)
    cells(top)
    plan = Plan()
    ffr = flopbank.rows(ff_layout.build())
    flopbank.check(top, "srff", ffr)
    dec = dec_layout.build()
    dec_w, dec_h = top.size("therm2bin")
    xdec = C0 * COL
    ncols = max(col0(LAST + 1), -(-(xdec + dec_w) // COL) + 1) + STRAP
    xr = ncols * COL
    plan.width = xr

    # ---- rows, bottom to top
    ydec = ROW  # the decoder's vss rail reaches below its outline
    top.place("therm2bin", xdec, ydec)
    dec_pins = {p.netname: np.sort(np.asarray(p.xy), axis=0) for p in dec.pins.values()}
    nets = []
    for k in range(16):
        (x0, y0), (x1, y1) = dec_pins[f"t{k}"]
        name = "ofs" if k == 0 else f"t{k}"
        nets.append(channel.Net(name, xs(col0(k) + flopbank.Q_TRACK),
                                (xdec + int(x0), xdec + int(x1), ydec + int(y0 + y1) // 2)))
    ntracks = channel.plan(nets)
    plan.channel_tracks = ntracks
    track_row0 = -(-(ydec + dec_h) // ROW) + 1
    track_y = lambda k: (track_row0 + k) * ROW  # noqa: E731
    ck = CellRow(top, (track_row0 + ntracks + 1) * ROW)
    tree_row0 = ck.y1 // ROW  # H-tree level i on row tree_row0 + i
    yff = (tree_row0 + 6) * ROW
    flop_top = yff + ffr.height_rows * ROW
    lb = CellRow(top, flop_top)
    la = CellRow(top, lb.y1, mirrored=True)
    y_start = la.y1 + ROW
    plan.height = y_start + 2 * ROW

    def yf(row: int) -> int:  # flip-flop row (upright numbering) in the block
        return yff + ffr.flipped(row) * ROW

    # ---- flip-flops
    for k in range(16):
        top.place("srff", col0(k) * COL, yff, mirror_x=True)

    # ---- delay lines and START split
    la.put("dinv6", col0(-1) + 2)                      # XS1 start -> sx
    la.put("dinv6", col0(0) + 2)                       # XS2 sx -> sa
    lb.put("dinv6", col0(0) + 2)                       # XS3 start -> sb
    for i in range(SPLIT_LOADS):                       # XSL*: sb loads, left of XS3
        lb.put("gload_unit", col0(FIRST) + 2 * i)
    for p in range(1, LAST + 1):
        la.put("dinv6", col0(p) + 2)
        lb.put("dinv6", col0(p) + 2)
    la.put("gload_unit", col0(LAST) + 11)
    lb.put("gload_unit", col0(LAST) + 11)
    la.chain(col0(-1) + 8, col0(-1) + 10, col0(0) + 2)
    for p in range(0, LAST):
        la.chain(col0(p) + 8, col0(p) + 10, col0(p + 1) + 2)
        lb.chain(col0(p) + 8, col0(p) + 10, col0(p + 1) + 2)
    la.chain(col0(LAST) + 8, col0(LAST) + 10, col0(LAST) + 11)
    lb.chain(col0(LAST) + 8, col0(LAST) + 10, col0(LAST) + 11)
    # sb to its loads: XS3's output rows to a jog left of it, the gate row over the loads
    jog = col0(-1) + 12
    lb.chain(col0(0) + 2, jog, col0(FIRST))
    for i in range(1, SPLIT_LOADS):
        top.via(1, xs(col0(FIRST) + 2 * i), lb.y(GATE), "v", "h")
    for row in (la, lb):
        row.fill(0, ncols - 1)

    # START: Metal3 up from the XS1 and XS3 gate pads to a Metal4 bus above line A
    for row, c in ((la, col0(-1) + 2), (lb, col0(0) + 2)):
        top.stack(xs(c), row.y(GATE), 1, 2, "v", "v")
        top.wire("Metal3", (xs(c), row.y(GATE)), (xs(c), y_start))
        top.via(3, xs(c), y_start, "v", "h")
    x_pin = xs(STRAP + 1)
    top.wire("Metal4", (x_pin, y_start), (xs(col0(0) + 2), y_start))
    top.pin("start", "Metal4", x_pin - 145, y_start - 100, x_pin + 600, y_start + 100)

    # ---- taps: identical Metal3 verticals from the flip-flop's d/db row to line A's output
    y_lo, y_hi = yf(ffr.ga), la.y(OUT2)
    y_b = lb.y(OUT2)
    for k in range(16):
        a_col, b_col = (flopbank.D_TRACK, flopbank.DB_TRACK) if k % 2 == 0 else (flopbank.DB_TRACK, flopbank.D_TRACK)
        names = ("sa", "sb") if k == 0 else (f"a{k}", f"b{k}")
        for net, c, y_via in ((names[0], a_col, y_hi), (names[1], b_col, y_b)):
            x = xs(col0(k) + c)
            top.wire("Metal3", (x, y_lo), (x, y_hi))
            top.via(2, x, y_lo, "h", "v")
            top.via(2, x, y_via, "h", "v")
            top.label(net, "Metal3", x, (lb.y(GATE) + lb.y(OUT2)) // 2)
            plan.tap_x[net] = x
            plan.tap_span[net] = (y_lo, y_hi)

    # ---- STOP buffer and clock tree
    c_root = col0(8)                                   # XC2's middle track sits next to the root
    ck.put("dinv6", c_root - 16)                       # XC1 stop -> cb
    ck.put("dinv14", c_root - 7)                       # XC2 cb -> clk
    ck.chain(c_root - 10, c_root - 8, c_root - 7)
    ck.fill(0, ncols - 1)
    x_stop = xs(STRAP + 1)
    top.wire("Metal2", (x_stop, ck.y(GATE)), (xs(c_root - 16), ck.y(GATE)))
    top.via(1, xs(c_root - 16), ck.y(GATE), "v", "h")
    top.pin("stop", "Metal2", x_stop - 145, ck.y(GATE) - 100, x_stop + 600, ck.y(GATE) + 100)
    plan.clock_leaf_len = _clock_tree(top, ck, tree_row0, yf(ffr.ga + 1), c_root)

    # ---- flip-flop outputs to the decoder
    y_q = yf(ffr.q - 1)
    for n in nets:
        top.via(3, n.x_from, y_q, "v", "v")
    channel.draw(top, nets, {n.name: y_q for n in nets}, track_y)
    ofs = nets[0]
    top.pin("ofs", "Metal4", ofs.x_from - 100, y_q - 1500, ofs.x_from + 100, y_q - 500)
    channel.decoder_output_pins(top, dec_pins, xdec, ydec)

    # ---- power
    _power(top, xr, dec, xdec, ydec, ck, lb, la, yf, ffr)
    top.rect("prBoundary", 0, 0, xr, plan.height)
    return top, plan


def _clock_tree(top: Top, ck: CellRow, row0: int, y_bar: int, c_root: int) -> list[int]:
    """H-tree from XC2's output to the 16 clock bars; returns each leaf's wire length (nm)."""
    y = lambda level: (row0 + level) * ROW  # noqa: E731  level 1 lowest, 4 next to the flip-flops
    # root: XC2 output (its middle track, next to the tree's centre line) up to level 1
    x_root = c_root * COL
    top.stack(xs(c_root), ck.y(OUT), 2, 3, "h", "h")
    top.wire("Metal4", (xs(c_root), ck.y(OUT)), (x_root, ck.y(OUT)))
    top.wire("Metal4", (x_root, ck.y(OUT)), (x_root, y(1)))
    top.label("clk", "Metal4", x_root, ck.y(OUT))
    lengths = np.zeros(16)
    nodes = [(x_root, 0, 16)]  # (x of the node, first flip-flop, count) fed from below
    for level in range(1, 5):
        nxt = []
        for x, first, n in nodes:
            half = n // 2
            xl = centre(first + half // 2) if half == 1 else col0(first + half // 2) * COL
            xr = centre(first + half + half // 2) if half == 1 else col0(first + half + half // 2) * COL
            if level > 1:  # Metal4 up from the level below (long enough for M4.d)
                top.via(3, x, y(level - 1), "h", "v")
                top.wire("Metal4", (x, y(level - 1)), (x, y(level)), cap=(MIN_LEN - ROW) // 2)
            top.via(3, x, y(level), "h", "v")
            top.wire("Metal3", (xl, y(level)), (xr, y(level)))
            if level == 1:
                top.label("clk", "Metal3", x, y(1))
            for f in range(first, first + n):
                lengths[f] += (xr - xl) / 2 + (ROW if level > 1 else 0)
            nxt += [(xl, first, half), (xr, first + half, half)]
        nodes = nxt
    for x, k, _ in nodes:  # risers to the bars over the two clock tracks
        top.via(3, x, y(4), "h", "v")
        top.wire("Metal4", (x, y(4)), (x, y_bar))
        c6, c7 = (xs(col0(k) + t) for t in flopbank.CLK_TRACKS)
        top.wire("Metal4", (c6, y_bar), (c7, y_bar))
        for c in (c6, c7):
            top.via(3, c, y_bar, "v", "h")
        lengths[k] += y_bar - y(4) + (c7 - c6) / 2
    return [int(v) for v in lengths]


def _power(top: Top, xr: int, dec, xdec: int, ydec: int, ck: CellRow, lb: CellRow, la: CellRow, yf, ffr) -> None:
    # each supply pin where its lowest TopMetal1 bus meets the strap (below: _buses)
    pw = power.Power(top, xr, 0, la.y1, STRAP, pin_y={"vss": ck.rail_y("vss"), "vdd": ck.rail_y("vdd")})
    # decoder rails (Metal1, at the bottom and top edge of its cell row)
    dec_w = top.size("therm2bin")[0]
    for p in dec.pins.values():
        if p.netname in ("vss", "vdd"):
            y = ydec + int(np.asarray(p.xy)[:, 1].mean())
            pw.rail(p.netname, y, xdec + COL if p.netname == "vss" else xdec + dec_w - COL)
    # flip-flop rails (upright rows) continued from the row's ends
    first_x, last_x = col0(0) * COL, col0(15) * COL + top.size("srff")[0]
    for r in ffr.vss:
        pw.rail("vss", yf(r), first_x + COL)
    for r in ffr.vdd:
        pw.rail("vdd", yf(r), last_x - COL)
    for row in (ck, lb, la):  # filled rows reach both ends already
        pw.rail("vss", row.rail_y("vss"))
        pw.rail("vdd", row.rail_y("vdd"))
    # Metal4 stripes over the line rows, stitched in every position's gap; the one over the
    # flip-flops' top rail takes their vss tracks too
    stitches = [xs(c) for c in _stitch_cols()]
    y_ff = yf(min(ffr.vss))
    pw.stripe("vss", [y_ff, lb.rail_y("vss")], stitches, stitched=[lb.rail_y("vss")])
    pw.stripe("vdd", [lb.rail_y("vdd"), la.rail_y("vdd")], stitches)
    pw.stripe("vss", [la.rail_y("vss")], stitches)
    for k in range(16):
        for t in flopbank.VSS_TRACKS:
            top.via(3, xs(col0(k) + t), y_ff, "v", "h")
    # Metal5 stripes over the rails the clock tree and the outputs cross on Metal4: the
    # flip-flops' other three rails and the clock row's, stitched between those verticals
    for r in ffr.vss:
        if r != min(ffr.vss):
            pw.stripe5("vss", [yf(r)], [(xs(col0(k) + t), yf(r), 3) for k in range(16) for t in flopbank.VSS_TRACKS])
    for r in ffr.vdd:
        pw.stripe5("vdd", [yf(r)], [(xs(col0(k) + t), yf(r), 2) for k in range(16) for t in flopbank.EDGE_TRACKS])
    cells = [range(c, c + ck.cols_of(key)) for c, key in ck.cells]
    free = [col0(k) + 10 for k in range(16) if not any(col0(k) + 10 in r for r in cells)]
    for net in ("vss", "vdd"):
        pw.stripe5(net, [ck.rail_y(net)], [(xs(c), ck.rail_y(net), 1) for c in free])
    _buses(pw, ck, lb, la, yf, ffr)


def _buses(pw: power.Power, ck: CellRow, lb: CellRow, la: CellRow, yf, ffr) -> None:
    """TopMetal1 buses over every stripe, bottom to top: the clock row's vss; its vdd with the
    flip-flops' lower vdd; the flip-flops' vss with line b's; line b's and a's vdd; line a's
    vss (its Metal5 reaches down below the stripe, where the TopVia1s keep TM1.b from the
    vdd bus). The flip-flops' upper vdd rail lies under the vss bus and keeps its Metal5."""
    h = power.HALF
    y_ff = yf(min(ffr.vss))
    lb_vss = (y_ff + lb.rail_y("vss")) // 2
    lab_vdd = (lb.rail_y("vdd") + la.rail_y("vdd")) // 2
    pw.metal5_over("vss", y_ff - h, lb.rail_y("vss") + h, [lb_vss - 400, lb_vss + 400])
    pw.metal5_over("vdd", lb.rail_y("vdd") - h, la.rail_y("vdd") + h, [lab_vdd - 400, lab_vdd + 400])
    la_vss = la.rail_y("vss")
    la_tv1 = la_vss - h - 1000
    pw.metal5_over("vss", la_tv1 - power.TV1_M5 - 100, la_vss + h, [la_vss])
    ff_vdd = sorted(yf(r) for r in ffr.vdd)
    pw.buses([("vss", [ck.rail_y("vss")]),
              ("vdd", [ck.rail_y("vdd"), ff_vdd[0]]),
              ("vss", [yf(r) for r in ffr.vss if r != min(ffr.vss)] + [lb_vss - 420, lb_vss + 420]),
              ("vdd", [lab_vdd - 420, lab_vdd + 420]),
              ("vss", [la_tv1])], 0, la.y1)


def _stitch_cols() -> list[int]:
    """One column per position in its gap, clear of the cells' own Metal2 rails (position
    -2 is all split loads: the strap's stack serves it; after position 16's load cell the
    first free column is the next position's)."""
    return [col0(p) + 13 for p in range(FIRST + 1, LAST)] + [col0(LAST + 1)]


def main(argv=None) -> int:
    from overtake_tdc.layout import topflow
    return topflow.main_for(build, NETLIST, CELL)


if __name__ == "__main__":
    sys.exit(main())
