"""Chain-delay bench of a delay inverter (dinv6, dinv14), on the schematic or an extracted view.

A chain of STAGES copies of the cell, each loaded by the next (fan-out 1, no wire between
cells); delay of one stage in the middle, both edges, and of four stages. `netlist` is the
file that defines the cell: inverter.sp, or an extracted netlist with the same ports.

    python -m cells.inverter.bench [--cell dinv6] [--corners ci] [--netlist X.sp]
"""
from __future__ import annotations

import argparse
from pathlib import Path

from overtake_tdc import deck, kit, runner

HERE = Path(__file__).resolve().parent
NETLIST = HERE / "inverter.sp"
STAGES = 9
MID = 4  # stage MID -> MID+1; node MID is even, so it rises with the input
MEASURES = ("tphl", "tplh", "t4")
# The delay line reads a tap where its two complementary lines cross, one edge rising and one
# falling: a stage's two delays must match at typical (Wp/Wn = 1.4 puts them 1.3 % apart)
EDGE_MATCH = 0.05


def deck_text(c: kit.Corner, cell: str = "dinv6", netlist: Path = NETLIST) -> str:
    stages = "\n".join(f"X{i} n{i} n{i + 1} vdd 0 {cell}" for i in range(STAGES))
    body = (deck.include(netlist) + "Vdd vdd 0 {vdd}\n"
            "Vin n0 0 pulse(0 {vdd} 100p 20p 20p 1n 2n)\n" + stages)
    h = f"{c.vdd / 2:g}"
    cmds = f"""
tran 1p 2.2n
meas tran tphl trig v(n{MID}) val={h} rise=1 targ v(n{MID + 1}) val={h} fall=1
meas tran tplh trig v(n{MID}) val={h} fall=1 targ v(n{MID + 1}) val={h} rise=1
meas tran t4 trig v(n{MID - 2}) val={h} rise=1 targ v(n{MID + 2}) val={h} rise=1
"""
    return deck.build(c, body, cmds, title=f"{cell} chain of {STAGES}")


def jobs(corners, cell: str = "dinv6", netlist: Path = NETLIST, bench: str = "chain") -> list[runner.Job]:
    return [runner.Job(cell, bench, c.name, deck_text(c, cell, netlist), MEASURES) for c in corners]


def delays(corners, cell: str = "dinv6", netlist: Path = NETLIST, bench: str = "chain") -> dict[str, dict]:
    """corner -> {tphl, tplh, t4} in ps."""
    res = runner.run(jobs(corners, cell, netlist, bench), progress=False)
    return {r.job.corner: {k: r[k] * 1e12 for k in MEASURES} for r in res}


def edges_match(d: dict) -> bool:
    """tpHL and tpLH of one corner (`delays`) within EDGE_MATCH of tpHL."""
    return abs(d["tphl"] - d["tplh"]) < EDGE_MATCH * d["tphl"]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", default="dinv6")
    ap.add_argument("--corners", default="ci")
    ap.add_argument("--netlist", type=Path, default=NETLIST)
    a = ap.parse_args(argv)
    for corner, v in delays(kit.corners(a.corners), a.cell, a.netlist).items():
        print(f"{corner:14s} tpHL {v['tphl']:6.2f} ps  tpLH {v['tplh']:6.2f} ps  4 stages {v['t4']:7.2f} ps")


if __name__ == "__main__":
    main()
