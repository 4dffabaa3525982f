"""A TDC's figures on its C-only and its RC extracted view, by the composite taps bench
(overtake_tdc/tdc_postlayout.py compare(), the same bench on both): LSB, offset, max |DNL|,
max |INL| and ngspice CPU per run, and the capacitance each view holds. Writes
build/layout/<block>/postlayout_rc.json and prints the table of docs/postlayout-rc.md.

    python -m overtake_tdc.postlayout_rc tdc_delayline [--corners typical] [--solver klu|default|both]

`--solver both` runs the RC view with ngspice's default solver and with KLU and prints the
largest difference of any tap or clock time between the two (the KLU check).
"""
from __future__ import annotations

import argparse
import importlib
import json
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from pathlib import Path

from . import deck, runner
from . import tdc_postlayout as tp
from .layout import pex_rc, topflow

SOLVERS = {"default": deck.TIMING_OPTIONS, "klu": tp.KLU}


def extract(block: str):
    """Draw the block and extract both views (no DRC/LVS: the layout flow's own run checks those)."""
    layout = importlib.import_module(f"{block}.layout")
    top, plan = layout.build()
    return topflow.check(top, layout.NETLIST, layout.CELL, do_drc=False, do_lvs=False, do_png=False,
                         probes=getattr(plan, "probes", None))


# KLU's operating point on the RC views passes through dynamic gmin stepping with
# singular-matrix warnings (which the runner refuses) and then completes: its runs are read
# all the same and marked (docs/postlayout-rc.md: KLU against the default solver)
KLU_WARNINGS = r"singular matrix"


def views_of(block: str, reuse: bool) -> tuple[Path, Path, dict]:
    """(C-only view, RC view, capacitance/size summary): extracted now, or with `reuse` the
    ones the last layout flow left in build/layout/<block>/."""
    if reuse:
        d = runner.BUILD / "layout" / block
        c, rc = d / f"{block}_pex.sp", d / f"{block}_pex_rc.sp"
        raw = pex_rc.read_raw(d / "pex_rc" / f"{block}_magic_rc.spice", block)
        info = {"c_only": pex_rc.caps_by_net(c, block)[0] * 1e15, "rc_view": pex_rc.caps_by_net(rc, block)[0] * 1e15,
                "magic_rc_raw": sum(v for _, _, v in raw.caps) * 1e15, "resistors": len(raw.resistors)}
        return c, rc, info
    cell = extract(block)
    return cell.netlist, cell.rc_netlist, {
        "c_only": cell.pex.total_cap_f * 1e15, "rc_view": cell.rc.total_cap_f * 1e15,
        "magic_rc_raw": cell.rc.raw_total_f * 1e15, "resistors": cell.rc.resistors}


def run(block: str, corners: str = "typical", solvers=("klu",), reuse: bool = False) -> dict:
    bench = importlib.import_module(f"{block}.bench")
    c_view, rc_view, info = views_of(block, reuse)
    pre = bench.design()
    out = {"block": block, "corners": {}, "views": info}
    views = [("c", c_view, deck.TIMING_OPTIONS)] + [(f"rc_{s}", rc_view, SOLVERS[s]) for s in solvers]
    done = {"c": tp.compare(pre, c_view, corners, view="c")}   # the schematic's runs too
    with ThreadPoolExecutor(max_workers=len(solvers)) as pool:   # the RC runs side by side
        futures = {tag: pool.submit(tp.compare, pre, netlist, corners, "rc", options,
                                    KLU_WARNINGS if tag == "rc_klu" else None)
                   for tag, netlist, options in views[1:]}
        done.update({tag: f.result() for tag, f in futures.items()})
    for tag, _, _ in views:
        for c, v in done[tag]["corners"].items():
            row = out["corners"].setdefault(c, {})
            row.setdefault("schematic", v["pre"])
            row[tag] = v["post"]
    if len(solvers) == 2:
        for c, row in out["corners"].items():
            a, b = (row[f"rc_{s}"] for s in solvers)
            row["solver_max_diff_ps"] = float(max(np.max(np.abs(np.subtract(a[k], b[k]))) for k in ("x_ps", "c_ps")))
    return out


def table(res: dict) -> str:
    lines = ["| corner | view | LSB (ps) | offset (ps) | max abs DNL (LSB) | max abs INL (LSB) | ngspice CPU per run (s) |",
             "|---|---|---|---|---|---|---|"]
    names = {"schematic": "schematic", "c": "C-only", "rc_klu": "RC (KLU)", "rc_default": "RC (default solver)"}
    for c, row in res["corners"].items():
        for tag, v in row.items():
            if tag in names:
                cpu = "refused by the runner" if v.get("refused") else f"{v['cpu_s']:.0f}"
                lines.append(f"| {c} | {names[tag]} | {v['lsb_ps']:.2f} | {v['offset_ps']:.2f} | "
                             f"{v['dnl_max_lsb']:.3f} | {v['inl_max_lsb']:.3f} | {cpu} |")
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("block", choices=("tdc_delayline", "tdc_vernier"))
    ap.add_argument("--corners", default="typical")
    ap.add_argument("--solver", choices=("klu", "default", "both"), default="klu")
    ap.add_argument("--reuse", action="store_true", help="the views the last layout flow left in build/layout/<block>/")
    a = ap.parse_args(argv)
    solvers = ("default", "klu") if a.solver == "both" else (a.solver,)
    res = run(a.block, a.corners, solvers, a.reuse)
    path = runner.BUILD / "layout" / a.block / "postlayout_rc.json"
    path.write_text(json.dumps(res, indent=1) + "\n")
    print(table(res))
    print("views: " + ", ".join(f"{k} {v:.1f}" for k, v in res["views"].items()))
    for c, row in res["corners"].items():
        if "solver_max_diff_ps" in row:
            print(f"{c}: largest tap/clock time difference, default solver vs KLU: {row['solver_max_diff_ps']:.4f} ps")
    print(f"-> {path}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
