"""Benches of the Vernier TDC: the shared TDC benches (overtake_tdc/tdc_bench.py,
tdc_flow.py) on this netlist.

    python -m tdc_vernier.bench [--scope ci|full] [--no-literal]
"""
from __future__ import annotations

from pathlib import Path

from overtake_tdc import runner, tdc_bench, tdc_flow

from . import netlist

REFERENCE = Path(__file__).resolve().parent / "reference_tt.json"
BLOCK = "tdc_vernier"
REFERENCE_TOL = 0.15e-12   # midpoint within 0.007 LSB
# A literal point of this block costs about 350 s CPU at typical (2700 devices, two periods),
# a bisected curve about 110 points: the long form checks the composite form literally at
# typical only (the committed reference) and relies on the same check of the delay line, whose
# flip-flops and benches are the same, at the extremes.
LITERAL_CORNERS = "typical"


def design(dload: int | None = None, block: str = BLOCK) -> tdc_bench.Design:
    if dload is not None and dload != netlist.DLOAD:
        path = netlist.write(runner.BUILD / "netlists" / f"{BLOCK}_dload{dload}.sp",
                             name=f"{BLOCK}_dload{dload}", dload=dload)
        name = f"{BLOCK}_dload{dload}"
    else:
        path, name = netlist.NETLIST, BLOCK
    return tdc_bench.Design(block=block, subckt=name, netlist=path, flop_inputs=netlist.flop_pairs(),
                            flop_clocks=netlist.flop_clocks(), noisy_nodes=netlist.stage_outputs(),
                            span=(-80e-12, 320e-12), settle=2.6e-9, literal_tol=REFERENCE_TOL, reference=REFERENCE,
                            literal_corners=LITERAL_CORNERS)


def main(argv=None):
    tdc_flow.cli(design, argv, __doc__)


if __name__ == "__main__":
    main()
