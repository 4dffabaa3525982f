"""Test cell of the layout flow: a plain CMOS inverter drawn with the SG13G2 technology.

Column 0 holds the sources and the shared gate contact, column 1 the drains:

    row 13  ---- ntap (MX), Metal1 rail, Via1, Metal2 pin vdd ----
            pmos (MX), source down to the rail on track 0
    row  6  ==== gate line: shared gate contact, Metal1 pin a ====   | drain strap, Metal1
            nmos (R0)                                             | track 1, pin y
    row  0  ---- ptap, Metal1 rail, Via1, Metal2 pin vss ----

Pins: a, y (Metal1), vdd, vss (Metal2), declared in that order (PORTS). Sizes in nm.
"""
from __future__ import annotations

import argparse
import sys
import time

import laygo2.object as lo
import numpy as np

from .. import deck, kit, runner
from . import drc, export, lvs, pex, technology
from .templates import TAP_ROWS

CELL = "inverter"
PORTS = ("a", "y", "vdd", "vss")


def build(wn: int = 1000, wp: int = 1400, l: int = 130, name: str = CELL) -> tuple[lo.Design, dict]:
    """The inverter as a laygo2 Design, and its named parts (for tests that plant faults)."""
    tech = technology.load()
    t, g = tech.templates, tech.grids
    pg, r12 = g["placement"], g["r12"]
    dsn = export.declare_ports(lo.Design(name=name, libname="overtake_tdc"), PORTS)
    cols = 2

    ptap = t["ptap"].generate(name="PTAP", shape=[cols, 1])
    mn = t["nmos"].generate(name="MN0", params=dict(w=wn, l=l, nf=1))
    mp = t["pmos"].generate(name="MP0", params=dict(w=wp, l=l, nf=1), transform="MX")
    ntap = t["ntap"].generate(name="NTAP", shape=[cols, 1], transform="MX")

    rows_n = pg.mn.height(mn)
    rows_p = pg.mn.height(mp)
    gate_row = TAP_ROWS + rows_n
    top_row = gate_row + rows_p + TAP_ROWS
    dsn.place(ptap, pg, [0, 0])
    dsn.place(mn, pg, [0, TAP_ROWS])
    dsn.place(mp, pg, [0, gate_row + rows_p])  # MX: the origin is the top edge
    dsn.place(ntap, pg, [0, top_row])

    vss_row, vdd_row = TAP_ROWS // 2, top_row - TAP_ROWS // 2
    parts = {"ptap": ptap, "nmos": mn, "pmos": mp, "ntap": ntap, "gate_row": gate_row}
    # Sources to the rails on track 0 (the gate pad sits on track 0 too, between them).
    parts["vss_strap"] = dsn.route(grid=r12, mn=[[0, vss_row], r12.mn.bottom_left(mn.pins["S0"])])
    parts["vdd_strap"] = dsn.route(grid=r12, mn=[r12.mn.top_left(mp.pins["S0"]), [0, vdd_row]])
    # Drain strap on track 1, across the gate line (clear of the pad on track 0).
    parts["y_strap"] = dsn.route(grid=r12, mn=[r12.mn.top_left(mn.pins["D0"]), r12.mn.bottom_left(mp.pins["D0"])])
    # Rails up to Metal2 for the supply pins.
    parts["vss_m2"] = dsn.route(grid=r12, mn=[[0, vss_row], [cols - 1, vss_row]], via_tag=[True, True])
    parts["vdd_m2"] = dsn.route(grid=r12, mn=[[0, vdd_row], [cols - 1, vdd_row]], via_tag=[True, True])

    dsn.pin(name="vss", grid=r12, mn=[[0, vss_row], [cols - 1, vss_row]], netname="vss")
    dsn.pin(name="vdd", grid=r12, mn=[[0, vdd_row], [cols - 1, vdd_row]], netname="vdd")
    dsn.pin(name="y", grid=r12, mn=[[1, gate_row - 1], [1, gate_row + 1]], netname="y")
    # Input: the gate pad itself (a point on the grid, so the pin takes the pad's area).
    pad = mn.pins["G"]
    dsn.append(lo.Pin(xy=np.sort(np.asarray(pad.xy), axis=0), layer=["Metal1", "pin"], netname="a", name="a"))
    return dsn, parts


def cdl(wn: int = 1000, wp: int = 1400, l: int = 130, name: str = CELL) -> str:
    """The schematic the layout is checked against (W/L in the kit's CDL style)."""
    return (
        f".SUBCKT {name} a y vdd vss\n"
        f"MN0 y a vss vss sg13_lv_nmos W={wn / 1000:g}u L={l / 1000:g}u ng=1 m=1\n"
        f"MP0 y a vdd vdd sg13_lv_pmos W={wp / 1000:g}u L={l / 1000:g}u ng=1 m=1\n"
        f".ENDS\n"
    )


# ------------------------------------------------------------------ post-layout bench
BENCH_MEASURES = ("tphl", "tplh", "y_a_low", "y_a_high")


def bench_deck(subckt_text: str, ports: list[str], corner: kit.Corner, name: str = CELL) -> str:
    """Three copies in a row (driver, cell under test, FO1 load); delay a -> y of the middle one."""
    def inst(tag, a, y):
        conn = {"a": a, "y": y, "vdd": "vdd", "vss": "0"}
        return f"X{tag} " + " ".join(conn[p] for p in ports) + f" {name}"

    body = "\n".join([
        subckt_text.strip(),
        "Vdd vdd 0 {vdd}",
        "Vin in 0 pulse(0 {vdd} 100p 20p 20p 1n 2n)",
        inst("drv", "in", "a"), inst("dut", "a", "y"), inst("load", "y", "z"),
    ])
    half = f"{corner.vdd / 2:g}"
    cmds = f"""
tran 1p 2.2n
meas tran tphl trig v(a) val={half} rise=1 targ v(y) val={half} fall=1
meas tran tplh trig v(a) val={half} fall=1 targ v(y) val={half} rise=1
meas tran y_a_low find v(y) at=1n
meas tran y_a_high find v(y) at=2n
"""
    return deck.build(corner, body, cmds, title=f"{name} post-layout transient")


def schematic_subckt(cdl_text: str) -> str:
    """The CDL as an ngspice subcircuit: kit devices are subcircuits, so M becomes X."""
    out = []
    for line in cdl_text.splitlines():
        if line[:1].upper() == "M":
            fields = [f for f in line.split() if not f.lower().startswith("m=")]
            out.append("X" + " ".join(fields))
        else:
            out.append(line)
    return "\n".join(out)


def flow(wn: int = 1000, wp: int = 1400, corner: str = "tt_1p20_27") -> dict:
    """Draw, export, DRC, LVS, extract and simulate the inverter; returns what it measured."""
    out = {}
    d = runner.BUILD / "layout" / CELL
    d.mkdir(parents=True, exist_ok=True)
    t0 = time.monotonic()
    dsn, _ = build(wn, wp)
    gds = export.write_gds(dsn, d / f"{CELL}.gds")
    cdl_path = d / f"{CELL}.cdl"
    cdl_path.write_text(cdl(wn, wp))
    out["draw_s"] = time.monotonic() - t0
    out["drc"] = drc.run(gds, CELL)
    out["lvs"] = lvs.run(gds, cdl_path, CELL)
    out["pex"] = p = pex.extract(gds, CELL)
    c = kit.corner(corner)
    t0 = time.monotonic()
    out["post"] = pex.simulate(d / "sim_post", bench_deck(p.netlist.read_text(), p.ports, c), BENCH_MEASURES)
    out["pre"] = pex.simulate(d / "sim_pre", bench_deck(schematic_subckt(cdl_path.read_text()),
                                                          ["a", "y", "vdd", "vss"], c), BENCH_MEASURES)
    out["sim_s"] = time.monotonic() - t0
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="inverter through the whole layout flow")
    ap.add_argument("--corner", default="tt_1p20_27")
    a = ap.parse_args(argv)
    r = flow(corner=a.corner)
    print(f"draw + export: {r['draw_s']:.1f} s")
    print(r["drc"].summary())
    print(r["lvs"].summary())
    print(r["pex"].summary())
    for tag in ("pre", "post"):
        v = r[tag]
        print(f"{tag}-layout @ {a.corner}: tpHL {v['tphl'] * 1e12:.2f} ps, tpLH {v['tplh'] * 1e12:.2f} ps, "
              f"y = {v['y_a_low']:.3f} V with a low, {v['y_a_high']:.3f} V with a high")
    print(f"simulations: {r['sim_s']:.1f} s")
    ok = r["drc"].clean and r["lvs"].match
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
