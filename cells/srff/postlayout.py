"""Post-layout bench of the flip-flop (not run in CI: several minutes).

Extracts the layout (Magic, coupling capacitances), then runs the cell's own benches on the
schematic and on the extracted netlist at the typical corner and the two extremes:
decision threshold (offset) by bisection; clock-to-decision delay 0.1 ... 30 ps either side
of the threshold, and from it (bench.metastability) the regeneration time constant and the
window of input leads still undecided 3 ns after the edge. Also the extracted capacitance
of each net of a matched pair.

    python -m cells.srff.postlayout [--corners tt_1p20_27,ss_1p08_120,ff_1p32_m40] [--tol 0.01]
"""
from __future__ import annotations

import argparse
import json
import time
from pathlib import Path

from overtake_tdc import kit, runner
from overtake_tdc.layout import cellflow

from . import bench, layout

CORNERS = "tt_1p20_27,ss_1p08_120,ff_1p32_m40"
PAIRS = (("d", "db"), ("x", "y"), ("sm", "sp"), ("s", "r"), ("q", "qb"))
# overdrives either side of the threshold: the smallest well outside the bisection's bracket
# (TOL_PS) and the simulator's noise (bench.TOL, 0.01 ps); 0.01 ps points made tau a fit to
# noise (54.5 ps at tt once, 39.4 ps in the next run)
OVERDRIVE_PS = (0.1, 0.3, 1, 10, 30)
TOL_PS = 0.01
COMMITTED = Path(__file__).resolve().parent / "postlayout.json"


def extract() -> cellflow.CellResult:
    return cellflow.check(layout.build(), layout.NETLIST, layout.CELL, do_drc=False, do_lvs=False, do_png=False)


def measure(c: kit.Corner, netlist, tag: str, tol: float) -> dict:
    thr = bench.thresholds(c, prevs=(0,), tol=tol, bench=f"thr_{tag}", netlist=netlist)[0]
    rows = bench.clk_to_decision(c, thr.lead_ps * 1e-12, offsets_ps=OVERDRIVE_PS, bench=f"c2d_{tag}",
                                 netlist=netlist)
    delay = {f"{r['dlead_ps']:+g}": r["clk_to_dec_ps"] for r in rows}
    return {"offset_ps": thr.offset_ps, "lead_ps": thr.lead_ps, "bracket_ps": thr.bracket_ps, "c2d_ps": delay,
            **bench.metastability(rows)}


def run(corners: str = CORNERS, tol_ps: float = TOL_PS) -> dict:
    t0 = time.monotonic()
    cell = extract()
    out = {"caps_fF": {a: [cell.pex.cap_on(a) * 1e15, cell.pex.cap_on(b) * 1e15] for a, b in PAIRS},
           "total_fF": cell.pex.total_cap_f * 1e15, "corners": {}}
    for c in kit.corners(corners):
        out["corners"][c.name] = {"pre": measure(c, bench.NETLIST, "pre", tol_ps * 1e-12),
                                  "post": measure(c, cell.netlist, "post", tol_ps * 1e-12)}
    out["seconds"] = time.monotonic() - t0
    text = json.dumps(out, indent=1) + "\n"
    (runner.BUILD / "layout" / layout.CELL / "postlayout.json").write_text(text)
    COMMITTED.write_text(text)   # read by the cross-check tests (this run is not in CI)
    return out


def table(res: dict) -> str:
    lines = ["| corner | offset (ps) | clk->decision at -10 / +10 ps (ps) | at -1 / +1 ps (ps) | tau (ps) "
             "| window undecided at 3 ns (fs) |", "|---|---|---|---|---|---|"]
    for name, v in res["corners"].items():
        for tag in ("pre", "post"):
            m = v[tag]
            d = m["c2d_ps"]
            lines.append(f"| {name} {tag} | {m['offset_ps']:.2f} | {d['-10']:.1f} / {d['+10']:.1f} | "
                         f"{d['-1']:.1f} / {d['+1']:.1f} | {m['tau_ps']:.1f} | {m['window_fs_3ns']:.2e} |")
    return "\n".join(lines)


def caps_table(res: dict) -> str:
    lines = ["| net pair | extracted C (fF) | difference |", "|---|---|---|"]
    for (a, b) in PAIRS:
        ca, cb = res["caps_fF"][a]
        lines.append(f"| {a} / {b} | {ca:.2f} / {cb:.2f} | {ca - cb:+.2f} |")
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", default=CORNERS)
    ap.add_argument("--tol", type=float, default=TOL_PS, help="bisection tolerance, ps")
    a = ap.parse_args(argv)
    res = run(a.corners, a.tol)
    print(table(res))
    print()
    print(caps_table(res))
    print(f"\n{res['seconds']:.0f} s")


if __name__ == "__main__":
    main()
