"""Layouts of the delay-inverter cells of inverter.sp: dinv_unit, dinv6, dinv14, gload_unit.

One row: ptap (vss) at the bottom, the nmos (R0), the shared gate line, the pmos (MX),
ntap (vdd) on top. An inverter of `units` units is ONE multi-finger device per type with
`units` fingers of 1 um / 1.4 um: every finger is its own gate, so every unit is its own
device in extraction (and in mismatch), as inverter.sp wants. The strips alternate
S D S ... S, so an even number of units is symmetric about the cell centre, with sources
(rails) at both ends; the gate is contacted at both ends for the same reason.

    row 13  ntap, Metal1 rail, Metal2 pin vdd (whole width)
    row  7  Metal2 y (drains, both rows 5 and 7: the same current in n and p)
    row  6  gate line: poly contacts on the first and last track, Metal1 pins a
    row  5  Metal2 y (pin)
    row  0  ptap, Metal1 rail, Metal2 pin vss (whole width)

Every cell is 13 rows (5.33 um) high with rails and taps at the same rows, so cells abut
in a row with taps and rails merging; pins lie on the routing grid.

    python -m cells.inverter.layout [dinv6 ...]
"""
from __future__ import annotations

import sys
from pathlib import Path

import laygo2.object as lo
import numpy as np

from overtake_tdc.layout import cdl, draw, export, technology
from overtake_tdc.layout.templates import TAP_ROWS

HERE = Path(__file__).resolve().parent
NETLIST = HERE / "inverter.sp"
UNITS = {"dinv_unit": 1, "dinv6": 6, "dinv14": 14, "gload_unit": 1}
# port order of each cell, carried in the GDS and checked by LVS against the .subckt line
PORTS = {"dinv_unit": ("a", "y", "vdd", "vss"), "dinv6": ("a", "y", "vdd", "vss"),
         "dinv14": ("a", "y", "vdd", "vss"), "gload_unit": ("a", "vdd", "vss")}


def unit_sizes() -> tuple[int, int, int]:
    """(Wn, Wp, L) in nm of the unit, read from inverter.sp (the gate load uses the same)."""
    dev = {m: (w, l) for m, w, l, _ in cdl.devices(NETLIST, "dinv_unit").values()}
    (wn, ln), (wp, lp) = dev["sg13_lv_nmos"], dev["sg13_lv_pmos"]
    if ln != lp:
        raise ValueError(f"{NETLIST}: unit n and p lengths differ ({ln}, {lp} nm)")
    return wn, wp, ln


def build(cell: str) -> lo.Design:
    if cell not in UNITS:
        raise KeyError(f"no layout for {cell!r}; cells: {', '.join(UNITS)}")
    units = UNITS[cell]
    wn, wp, l = unit_sizes()
    tech = technology.load()
    t, pg, r12 = tech.templates, tech.grids["placement"], tech.grids["r12"]
    dsn = export.declare_ports(lo.Design(name=cell, libname="overtake_tdc"), PORTS[cell])
    cols = units + 1
    last = cols - 1

    mn = t["nmos"].generate(name="MN", params=dict(w=wn * units, l=l, nf=units))
    mp = t["pmos"].generate(name="MP", params=dict(w=wp * units, l=l, nf=units), transform="MX")
    gate = TAP_ROWS + pg.mn.height(mn)
    top = gate + pg.mn.height(mp) + TAP_ROWS
    dsn.place(t["ptap"].generate(name="PTAP", shape=[cols, 1]), pg, [0, 0])
    dsn.place(mn, pg, [0, TAP_ROWS])
    dsn.place(mp, pg, [0, gate + pg.mn.height(mp)])  # MX: origin on the top edge
    dsn.place(t["ntap"].generate(name="NTAP", shape=[cols, 1], transform="MX"), pg, [0, top])
    vss, vdd = TAP_ROWS // 2, top - TAP_ROWS // 2

    tied = cell == "gload_unit"  # MOS capacitor: drains on the rails as well
    for k in range(cols):
        n_strip = mn.pins[f"{'S' if k % 2 == 0 else 'D'}{k // 2}"]
        p_strip = mp.pins[f"{'S' if k % 2 == 0 else 'D'}{k // 2}"]
        if k % 2 == 0 or tied:
            dsn.route(grid=r12, mn=[[k, vss], r12.mn.bottom_left(n_strip)])
            dsn.route(grid=r12, mn=[r12.mn.top_left(p_strip), [k, vdd]])
        else:  # drain strap from nmos to pmos, across the gate line
            dsn.route(grid=r12, mn=[r12.mn.top_left(n_strip), r12.mn.bottom_left(p_strip)])

    for row, net in ((vss, "vss"), (vdd, "vdd")):
        dsn.route(grid=r12, mn=[[0, row], [last, row]], via_tag=[True, True])
        for k in range(1, last):
            dsn.via(grid=r12, mn=[k, row])
        dsn.pin(name=net, grid=r12, mn=[[0, row], [last, row]], netname=net)

    if not tied:
        drains = list(range(1, cols, 2))
        for row in (gate - 1, gate + 1):
            # Metal2 from the first to the last track (long enough for M2.d in the unit cell)
            dsn.route(grid=r12, mn=[[0, row], [last, row]])
            for k in drains:
                dsn.via(grid=r12, mn=[k, row])
        dsn.pin(name="y", grid=r12, mn=[[0, gate - 1], [last, gate - 1]], netname="y")

    # Input pin: the gate pad on track 0. With an even number of units the poly bar gets a
    # second contact on the last (source) track, so the gate is driven from both ends and
    # the cell is symmetric; the two pads are joined by the poly bar only -- a Metal2 strap
    # on the gate row would run beside the drain straps and more than triple the a-y
    # (Miller) coupling (0.34 -> 1.88 fF in dinv6, +10 % delay).
    pads = [np.sort(np.asarray(mn.pins["G"].xy), axis=0)]
    if units % 2 == 0:
        draw.gate_contact(dsn, last, gate)
        pads.append(pads[0] + [draw.x_of(last) - draw.x_of(0), 0])
    for i, xy in enumerate(pads):
        dsn.append(lo.Pin(xy=xy, layer=["Metal1", "pin"], netname="a", name=f"a{i}" if i else "a"))
    draw.rect(dsn, "prBoundary", 0, 0, draw.x_of(cols) - draw.x_of(0), draw.y_of(top))
    return dsn


def main(argv=None) -> int:
    from overtake_tdc.layout import cellflow
    cells = (argv if argv is not None else sys.argv[1:]) or list(UNITS)
    ok = True
    for cell in cells:
        r = cellflow.check(build(cell), NETLIST, cell)
        print(r.summary())
        ok &= r.clean
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
