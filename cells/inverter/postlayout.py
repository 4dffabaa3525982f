"""Post-layout chain delay of dinv6 and dinv14 (schematic vs extracted), at the ci corners.

Extracts each cell (Magic, coupling capacitances) and runs bench.py's chain on the
schematic netlist and on the extracted one. The chain has no wire between cells, so the
difference is the cells' own parasitics.

    python -m cells.inverter.postlayout [--cells dinv6,dinv14] [--corners ci]
"""
from __future__ import annotations

import argparse
import json
from pathlib import Path

from overtake_tdc import kit, runner
from overtake_tdc.layout import cellflow

from . import bench, layout

COMMITTED = Path(__file__).resolve().parent / "postlayout.json"


def run(cells=("dinv6", "dinv14"), corners: str = "ci") -> dict:
    out = {}
    for cell in cells:
        res = cellflow.check(layout.build(cell), layout.NETLIST, cell, do_drc=False, do_lvs=False, do_png=False)
        cs = kit.corners(corners)
        out[cell] = {"devices": res.pex.devices, "cap_fF": res.pex.total_cap_f * 1e15,
                     "pre": bench.delays(cs, cell, bench.NETLIST, bench="chain_pre"),
                     "post": bench.delays(cs, cell, res.netlist, bench="chain_post")}
    dest = runner.BUILD / "layout" / "inverter_postlayout.json"
    dest.parent.mkdir(parents=True, exist_ok=True)
    text = json.dumps(out, indent=1) + "\n"
    dest.write_text(text)
    COMMITTED.write_text(text)   # read by the cross-check tests (this run is not in CI)
    return out


def table(res: dict) -> str:
    lines = ["| cell | corner | tpHL pre / post (ps) | tpLH pre / post (ps) | post / pre |",
             "|---|---|---|---|---|"]
    for cell, v in res.items():
        for corner, pre in v["pre"].items():
            post = v["post"][corner]
            ratio = (post["tphl"] + post["tplh"]) / (pre["tphl"] + pre["tplh"])
            lines.append(f"| {cell} | {corner} | {pre['tphl']:.2f} / {post['tphl']:.2f} | "
                         f"{pre['tplh']:.2f} / {post['tplh']:.2f} | {ratio:.3f} |")
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cells", default="dinv6,dinv14")
    ap.add_argument("--corners", default="ci")
    a = ap.parse_args(argv)
    print(table(run(tuple(a.cells.split(",")), a.corners)))


if __name__ == "__main__":
    main()
