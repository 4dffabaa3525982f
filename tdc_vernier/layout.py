"""Top-level layout of the Vernier TDC (tdc_vernier.sp), cells placed by reference.

Floorplan, bottom to top (one position = one stage = two dinv14, 30 columns = 15.3 um):

    START loads (upside down)  7 gload on sb_k | 7 gload on s_k       td1 = td2 + LSB
    START line                 XSka (s_k-1 -> sb_k) | XSkb (sb_k -> s_k)
    early-late flip-flops      F_k centred under stage k (rotated 180 degrees: inputs on top)
    STOP line                  XPka (p_k-1 -> pb_k) | XPkb (pb_k -> p_k)
    channel                    flip-flop outputs to the decoder inputs (Metal3 tracks)
    decoder row                therm2bin (kit standard cells)

Stage k of both lines sits at the same x, so each flip-flop reads START tap k (d = s_k,
db = sb_k) right above it and is clocked by STOP tap k right below it. The START line's
gate loads lie directly above the inverter whose output they load; the Metal3 wire that
joins them to that output carries on down to the flip-flop input, so the two tap wires of a
stage (sb_k over XSka's drain, s_k over XSkb's) are identical verticals from the loads' bus
to the flip-flop's input row, mirror images in the flip-flop. Position 0 holds the input
buffers (XSI1/XSI2, XPI1/XPI2) and flip-flop 0 (offset); position 16 the load stage.

STOP tap k reaches its flip-flop's clock by a Metal4 riser up the flip-flop's centre line
to a bar across its two clock tracks -- the same path for every stage. Inverter to inverter
inside a line: Metal2 on the gate row from the driver's last drain track to the next pad.

Power: Metal4 straps at both ends (vss left, vdd right) reached by every rail; Metal4
stripes over the START rows' rails, stitched in every stage; Metal5 stripes over the STOP
row's and the flip-flops' other rails (the risers and outputs cross those on Metal4).

    python -m tdc_vernier.layout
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
from overtake_tdc.layout.cellrow import GATE, OUT2, CellRow, xs
from overtake_tdc.layout.grids import COL, ROW
from overtake_tdc.layout.top import Top

from . import netlist

HERE = Path(__file__).resolve().parent
NETLIST = netlist.NETLIST
CELL = "tdc_vernier"
PORTS = ("start", "stop", "q0", "q1", "q2", "q3", "ofs", "vdd", "vss")  # .subckt order, checked by LVS
PITCH = 30                 # columns per stage: two dinv14
C0 = 4                     # first column of position 0 (room for the vss strap)
STAGES = netlist.STAGES + 1  # 15 stages and the load stage
LEAD = netlist.LEAD          # lead-in stages (with dummy flip-flops) before flip-flop 0
NPOS = LEAD + STAGES         # positions 1..NPOS hold a stage of each line, position 0 the input buffers
NFF = LEAD + 16              # flip-flops at positions 0..NFF-1: LEAD dummies, then F0..F15
FF_COL = 8                 # flip-flop's first column inside its position (centred)
SB_COL, S_COL = 13, 16     # tap columns: XSka's and XSkb's drain tracks next to the centre
LOADS = netlist.DLOAD
STRAP = 3


def node(line: str, p: int) -> str:
    """Net of a line at position p: tap ('s', 'p') or the inverted node before it ('sn', 'pn')."""
    k = p - LEAD
    return netlist._inner(line[0], k, LEAD) if line.endswith("n") else netlist._tap(line, k, LEAD)


def col0(p: int) -> int:
    return C0 + PITCH * p


def ff_track(t: int) -> int:
    """Column (in its position) of flip-flop track t: the cell is rotated by 180 degrees."""
    return FF_COL + (13 - t)


@dataclass
class Plan:
    width: int = 0
    height: int = 0
    tap_x: dict[str, int] = field(default_factory=dict)
    tap_span: dict[str, tuple[int, int]] = field(default_factory=dict)
    clock_len: dict[str, int] = field(default_factory=dict)
    channel_tracks: int = 0


def jumper(top: Top, row: CellRow, from_col: int, to_col: int) -> None:
    """Driver output (its drain strap at from_col) to the next gate pad, Metal2 on the gate row."""
    for c in (from_col, to_col):
        top.via(1, xs(c), row.y(GATE), "v", "h")
    top.wire("Metal2", (xs(from_col), row.y(GATE)), (xs(to_col), row.y(GATE)))


def build() -> tuple[Top, Plan]:
    top = Top(CELL, PORTS)
    for c in ("dinv6", "dinv14", "gload_unit"):
        top.add(c, inv_layout.build(c))
    top.add("srff", ff_layout.build())
    top.add("therm2bin", dec_layout.build())
    ffr = flopbank.rows(ff_layout.build())
    flopbank.check(top, "srff", ffr)
    dec = dec_layout.build()
    dec_w, dec_h = top.size("therm2bin")
    ncols = col0(NPOS + 1) + 2 + 1 + STRAP
    xr = ncols * COL
    plan = Plan(width=xr)

    # ---- decoder under the flip-flops' outputs, and the channel above it
    dec_pins = {p.netname: np.sort(np.asarray(p.xy), axis=0) for p in dec.pins.values()}
    q_x = [xs(col0(LEAD + k) + ff_track(flopbank.Q_TRACK)) for k in range(16)]
    t_mid = np.mean([dec_pins[f"t{k}"][:, 0].mean() for k in range(16)])
    xdec = int(np.clip(np.mean(q_x) - t_mid, (STRAP + 1) * COL, xr - (STRAP + 1) * COL - dec_w))
    xdec -= xdec % COL
    ydec = ROW
    top.place("therm2bin", xdec, ydec)
    nets = []
    for k in range(16):
        (x0, y0), (x1, y1) = dec_pins[f"t{k}"]
        nets.append(channel.Net("ofs" if k == 0 else f"t{k}", q_x[k],
                                (xdec + int(x0), xdec + int(x1), ydec + int(y0 + y1) // 2)))
    plan.channel_tracks = channel.plan(nets)
    track_row0 = -(-(ydec + dec_h) // ROW) + 1
    stop = CellRow(top, (track_row0 + plan.channel_tracks + 1) * ROW)
    yff = stop.y1
    start = CellRow(top, yff + ffr.height_rows * ROW)
    loads = CellRow(top, start.y1, mirrored=True)
    plan.height = loads.y1

    def yf(row: int) -> int:
        return yff + ffr.flipped(row) * ROW

    # ---- lines
    for row, (first, second) in ((start, ("XSI1", "XSI2")), (stop, ("XPI1", "XPI2"))):
        row.put("dinv6", col0(0) + 7)                 # input inverter: pin -> sn / pn
        row.put("dinv14", col0(0) + 15)               # sn -> s0 / pn -> p0
        jumper(top, row, col0(0) + 12, col0(0) + 15)
        jumper(top, row, col0(0) + 28, col0(1))
        for p in range(1, NPOS + 1):
            row.put("dinv14", col0(p))                # a: k-1 -> bk
            row.put("dinv14", col0(p) + 15)           # b: bk -> k
            jumper(top, row, col0(p) + 13, col0(p) + 15)
            if row is stop:                           # name the STOP line's inner node (pb_k)
                top.label(node("pn", p), "Metal2", xs(col0(p) + 14), row.y(GATE))
            if p < NPOS:
                jumper(top, row, col0(p) + 28, col0(p + 1))
    stop.put("gload_unit", col0(NPOS + 1))            # XGEp on p16
    jumper(top, stop, col0(NPOS) + 28, col0(NPOS + 1))
    for p in range(1, NPOS + 1):                      # XSL: the START line's gate loads
        for i in range(LOADS):
            loads.put("gload_unit", col0(p) + 2 * i)
            loads.put("gload_unit", col0(p) + 15 + 2 * i)
    loads.put("gload_unit", col0(NPOS) + 29)          # XGEs on s16
    for p in range(1, NPOS + 1):
        last = col0(p) + 15 + 2 * LOADS + (0 if p == NPOS else -2)
        for c0, c1 in ((col0(p), col0(p) + SB_COL), (col0(p) + 15, last)):
            top.wire("Metal2", (xs(c0), loads.y(GATE)), (xs(c1), loads.y(GATE)))
        for i in range(LOADS):
            for c in (col0(p) + 2 * i, col0(p) + 15 + 2 * i):
                top.via(1, xs(c), loads.y(GATE), "v", "h")
    top.via(1, xs(col0(NPOS) + 29), loads.y(GATE), "v", "h")
    for row in (stop, start, loads):
        row.fill(0, ncols - 1)
    for row, net in ((start, "start"), (stop, "stop")):
        x_pin = xs(STRAP + 1)
        top.wire("Metal2", (x_pin, row.y(GATE)), (xs(col0(0) + 7), row.y(GATE)))
        top.via(1, xs(col0(0) + 7), row.y(GATE), "v", "h")
        top.pin(net, "Metal2", x_pin - 145, row.y(GATE) - 100, x_pin + 600, row.y(GATE) + 100)

    # ---- flip-flops and START taps: identical Metal3 from the loads' bus to the d/db row
    y_lo, y_hi = yf(ffr.ga), loads.y(GATE)
    for p in range(NPOS + 1):
        if p < NFF:
            top.place("srff", (col0(p) + FF_COL) * COL, yff, mirror_x=True, mirror_y=True)
        for name, c in zip((node("sn", p), node("s", p)), (SB_COL, S_COL)):
            x = xs(col0(p) + c)
            lo_ = y_lo if p < NFF else start.y(GATE)
            top.wire("Metal3", (x, lo_), (x, y_hi))
            top.via(2, x, start.y(OUT2), "h", "v")
            if p > 0:
                top.via(2, x, y_hi, "h", "v")
            if p < NFF:
                top.via(2, x, y_lo, "h", "v")
                top.label(name, "Metal3", x, (start.y(GATE) + start.y(OUT2)) // 2)
                plan.tap_x[name] = x
                plan.tap_span[name] = (lo_, y_hi)
    if ff_track(flopbank.D_TRACK) != S_COL or ff_track(flopbank.DB_TRACK) != SB_COL:
        raise AssertionError("flip-flop d/db tracks are not under the START taps")

    # ---- STOP taps to the clock bars: Metal4 up each flip-flop's centre line
    y_bar = yf(ffr.ga + 1)
    for p in range(NFF):
        c6, c7 = sorted(xs(col0(p) + ff_track(t)) for t in flopbank.CLK_TRACKS)
        x_c = (c6 + c7) // 2
        x_out = xs(col0(p) + 15)                      # STOP tap k: XPkb's first track
        top.stack(x_out, stop.y(OUT2), 2, 3, "h", "h")
        top.wire("Metal4", (x_out, stop.y(OUT2)), (x_c, stop.y(OUT2)))
        top.wire("Metal4", (x_c, stop.y(OUT2)), (x_c, y_bar))
        top.wire("Metal4", (c6, y_bar), (c7, y_bar))
        for c in (c6, c7):
            top.via(3, c, y_bar, "v", "h")
        top.label(node("p", p), "Metal4", x_c, (stop.y1 + y_bar) // 2)
        plan.clock_len[node("p", p)] = (y_bar - stop.y(OUT2)) + (x_out - x_c) + (c7 - c6)

    # ---- flip-flop outputs to the decoder
    y_q = yf(ffr.q - 1)
    for n in nets:
        top.via(3, n.x_from, y_q, "v", "v")
    channel.draw(top, nets, {n.name: y_q for n in nets}, lambda k: (track_row0 + k) * ROW)
    top.pin("ofs", "Metal4", nets[0].x_from - 100, stop.y0 + 500, nets[0].x_from + 100, stop.y0 + 1500)
    channel.decoder_output_pins(top, dec_pins, xdec, ydec)

    _power(top, xr, dec, xdec, ydec, stop, start, loads, yf, ffr)
    top.rect("prBoundary", 0, 0, xr, plan.height)
    return top, plan


def _power(top: Top, xr: int, dec, xdec: int, ydec: int, stop: CellRow, start: CellRow, loads: CellRow,
           yf, ffr) -> None:
    # each supply pin where its lowest TopMetal1 bus meets the strap (below: _buses)
    pw = power.Power(top, xr, 0, loads.y1, STRAP,
                     pin_y={"vss": stop.rail_y("vss"), "vdd": (stop.rail_y("vdd") + yf(max(ffr.vdd))) // 2})
    dec_w = top.size("therm2bin")[0]
    for p in dec.pins.values():
        if p.netname in ("vss", "vdd"):
            y = ydec + int(np.asarray(p.xy)[:, 1].mean())
            pw.rail(p.netname, y, xdec + COL if p.netname == "vss" else xdec + dec_w - COL)
    # flip-flop rails: bridged across the gaps between flip-flops, out to the straps
    first_x = (col0(0) + FF_COL) * COL
    last_x = (col0(NFF - 1) + FF_COL) * COL + top.size("srff")[0]
    for r in ffr.vss:
        top.rect("Metal1", first_x, yf(r) - 150, last_x, yf(r) + 150)
        pw.rail("vss", yf(r), first_x + COL)
    for r in ffr.vdd:
        top.rect("Metal1", first_x, yf(r) - 150, last_x, yf(r) + 150)
        pw.rail("vdd", yf(r), last_x - COL)
    for row in (stop, start, loads):
        pw.rail("vss", row.rail_y("vss"))
        pw.rail("vdd", row.rail_y("vdd"))
    # stripes over the START rows, stitched on the cells' Metal2 rails (tracks 7 and 22 of a
    # stage are rail vias of an inverter below and of a gate load above)
    both = [xs(col0(p) + c) for p in range(1, NPOS + 1) for c in (7, 22)]
    first = [xs(col0(0) + c) for c in (7, 22)]          # position 0: no loads above
    y_ff = yf(min(ffr.vss))
    pw.stripe("vss", [y_ff, start.rail_y("vss")], first + both, lo_level=2, stitched=[start.rail_y("vss")])
    pw.stripe("vdd", [start.rail_y("vdd"), loads.rail_y("vdd")], both, lo_level=2)
    for x in first:
        top.stack(x, start.rail_y("vdd"), 2, 3, "h", "v")
    pw.stripe("vss", [loads.rail_y("vss")], both, lo_level=2)
    for p in range(NFF):
        for t in flopbank.VSS_TRACKS:
            top.via(3, xs(col0(p) + ff_track(t)), y_ff, "v", "h")
    # Metal5 stripes over the rails the risers and outputs cross on Metal4: the flip-flops'
    # other three rails and the STOP row's (its vdd rail and the flip-flops' bottom one share a
    # stripe), stitched between those verticals
    def ff_stitch(r, tracks, level):
        return [(xs(col0(p) + ff_track(t)), yf(r), level) for p in range(NFF) for t in tracks]
    stop_cols = [col0(p) + c for p in range(NPOS + 1) for c in (7, 22)]
    bottom_vdd = yf(max(ffr.vdd))
    for r in ffr.vss:
        if r != min(ffr.vss):
            pw.stripe5("vss", [yf(r)], ff_stitch(r, flopbank.VSS_TRACKS, 3))
    pw.stripe5("vdd", [yf(min(ffr.vdd))], ff_stitch(min(ffr.vdd), flopbank.EDGE_TRACKS, 2))
    pw.stripe5("vdd", [stop.rail_y("vdd"), bottom_vdd], ff_stitch(max(ffr.vdd), flopbank.EDGE_TRACKS, 2)
               + [(xs(c), stop.rail_y("vdd"), 2) for c in stop_cols])
    pw.stripe5("vss", [stop.rail_y("vss")], [(xs(c), stop.rail_y("vss"), 2) for c in stop_cols])
    _buses(pw, stop, start, loads, yf, ffr)


def _buses(pw: power.Power, stop: CellRow, start: CellRow, loads: CellRow, yf, ffr) -> None:
    """TopMetal1 buses over every stripe, bottom to top: STOP vss; STOP and flip-flop vdd;
    the flip-flops' vss with the START row's; the START and loads vdd; the loads' vss (its
    Metal5 reaches down below the stripe, where the TopVia1s keep TM1.b from the vdd bus)."""
    h = power.HALF
    y_ff = yf(min(ffr.vss))
    stop_vdd = (stop.rail_y("vdd") + yf(max(ffr.vdd))) // 2          # the shared stripe's centre
    start_vss = (y_ff + start.rail_y("vss")) // 2
    start_vdd = (start.rail_y("vdd") + loads.rail_y("vdd")) // 2
    pw.metal5_over("vss", y_ff - h, start.rail_y("vss") + h, [start_vss - 400, start_vss + 400])
    pw.metal5_over("vdd", start.rail_y("vdd") - h, loads.rail_y("vdd") + h, [start_vdd - 400, start_vdd + 400])
    loads_vss = loads.rail_y("vss")
    loads_tv1 = loads_vss - h - 1000
    pw.metal5_over("vss", loads_tv1 - power.TV1_M5 - 100, loads_vss + h, [loads_vss])
    pw.buses([("vss", [stop.rail_y("vss")]),
              ("vdd", [stop_vdd - 420, stop_vdd + 420]),
              ("vss", [yf(r) for r in ffr.vss if r != min(ffr.vss)] + [start_vss - 420, start_vss + 420]),
              ("vdd", [start_vdd - 420, start_vdd + 420]),
              ("vss", [loads_tv1])], 0, loads.y1)


def main(argv=None) -> int:
    from overtake_tdc.layout import topflow
    return topflow.main_for(build, NETLIST, CELL)


if __name__ == "__main__":
    sys.exit(main())
