"""Post-layout check of the Vernier TDC (not run in CI: minutes).

Draws the layout, extracts it with Magic (coupling capacitances), then runs the composite
"taps" bench on the schematic and on the extracted netlist at typical, ss_1p08_120 and
ff_1p32_m40 and compares LSB, DNL, INL and offset (overtake_tdc/tdc_postlayout.py). Results
go to build/layout/tdc_vernier/postlayout.json.

    TDC_JOBS=4 python -m tdc_vernier.postlayout [--corners ...]
"""
from __future__ import annotations

import argparse
import json

from overtake_tdc import tdc_postlayout
from overtake_tdc.layout import topflow

from . import bench, layout


def run(corners: str = tdc_postlayout.CORNERS) -> dict:
    top, plan = layout.build()
    cell = topflow.check(top, layout.NETLIST, layout.CELL, do_drc=False, do_lvs=False, do_png=False)
    out = tdc_postlayout.compare(bench.design(), cell.netlist, corners)
    out["pex"] = {"devices": cell.pex.devices, "caps": len(cell.pex.caps), "total_fF": cell.pex.total_cap_f * 1e15,
                  "clocks_fF": {n: cell.pex.cap_on(n) * 1e15 for n in plan.clock_len},
                  "taps_fF": {n: cell.pex.cap_on(n) * 1e15 for n in plan.tap_x}}
    (cell.gds.parent / "postlayout.json").write_text(json.dumps(out, indent=1))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", default=tdc_postlayout.CORNERS)
    a = ap.parse_args(argv)
    res = run(a.corners)
    print(tdc_postlayout.table(res, common_clock=False))
    print(f"{res['seconds']:.0f} s")


if __name__ == "__main__":
    main()
