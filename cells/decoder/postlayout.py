"""Post-layout run of the decoder's own short bench (bench.py, ci form) on the extracted
netlist, beside the same bench on the schematic (not run in CI: minutes per corner).

    python -m cells.decoder.postlayout [--corners ci]
"""
from __future__ import annotations

import argparse
import json
import time
from pathlib import Path

from overtake_tdc import kit, runner
from overtake_tdc.layout import cellflow

from . import bench, layout, model

FIGS = ("errors", "delay_max_s", "cin_max_f", "e_step_mean_j", "cin_f")
COMMITTED = Path(__file__).resolve().parent / "postlayout.json"


def run(corners: str = "ci", form: str = "ci") -> dict:
    t0 = time.monotonic()
    cell = cellflow.check(layout.build(), layout.NETLIST, layout.CELL, stdcells=True, do_drc=False,
                          do_lvs=False, do_png=False)
    cs = kit.corners(corners)
    out = {"devices": cell.pex.devices, "cap_fF": cell.pex.total_cap_f * 1e15, "corners": {}}
    pre = bench.run(cs, form, bench="logic_pre", netlist=model.NETLIST, leak=False, progress=False)
    post = bench.run(cs, form, bench="logic_post", netlist=cell.netlist, leak=False, progress=False)
    for c in cs:
        fp, fq = bench.figures(pre[c.name], c.vdd), bench.figures(post[c.name], c.vdd)
        out["corners"][c.name] = {"pre": {k: fp[k] for k in FIGS}, "post": {k: fq[k] for k in FIGS},
                                  "patterns": fq["patterns"], "first_errors_post": fq["first_errors"]}
    out["seconds"] = time.monotonic() - t0
    text = json.dumps(out, indent=1) + "\n"
    (runner.BUILD / "layout" / layout.CELL / "postlayout.json").write_text(text)
    COMMITTED.write_text(text)   # read by the cross-check tests (this run is not in CI)
    return out


def table(res: dict) -> str:
    lines = ["| corner | words | errors pre / post | worst delay pre / post (ps) | max input C pre / post (fF) "
             "| energy per step pre / post (fJ) |", "|---|---|---|---|---|---|"]
    for name, v in res["corners"].items():
        p, q = v["pre"], v["post"]
        lines.append(f"| {name} | {v['patterns']} | {p['errors']} / {q['errors']} | "
                     f"{p['delay_max_s'] * 1e12:.0f} / {q['delay_max_s'] * 1e12:.0f} | "
                     f"{p['cin_max_f'] * 1e15:.2f} / {q['cin_max_f'] * 1e15:.2f} | "
                     f"{p['e_step_mean_j'] * 1e15:.0f} / {q['e_step_mean_j'] * 1e15:.0f} |")
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", default="ci")
    a = ap.parse_args(argv)
    res = run(a.corners)
    print(table(res))
    print(f"{res['seconds']:.0f} s")


if __name__ == "__main__":
    main()
