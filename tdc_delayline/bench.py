"""Benches of the delay-line TDC: the shared TDC benches (overtake_tdc/tdc_bench.py,
tdc_flow.py) on this netlist, plus its two variants -- the planted oversized-inverter fault
and the dummy input inverter.

    python -m tdc_delayline.bench [--scope ci|full] [--no-literal]
"""
from __future__ import annotations

import argparse
import json

from overtake_tdc import kit, results, runner, tdc_bench, tdc_flow

from . import netlist

BLOCK = "tdc_delayline"


def design(dummy: bool = False, oversize=None, block: str = BLOCK) -> tdc_bench.Design:
    """The plain netlist is the committed one; variants are written under build/."""
    if dummy or oversize:
        tag = "dummy" if dummy else f"oversize{oversize[0]}x{oversize[1]}"
        path = netlist.write(runner.BUILD / "netlists" / f"{BLOCK}_{tag}.sp", name=f"{BLOCK}_{tag}",
                             dummy=dummy, oversize=oversize)
        name = f"{BLOCK}_{tag}"
    else:
        path, name = netlist.NETLIST, BLOCK
    return tdc_bench.Design(block=block, subckt=name, netlist=path,
                            flop_inputs=netlist.flop_pairs(dummy), flop_clocks=["clk"] * 16,
                            noisy_nodes=netlist.stage_outputs(dummy), span=(-150e-12, 750e-12))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--scope", default="ci", choices=sorted(tdc_flow.SCOPES))
    ap.add_argument("--no-literal", action="store_true")
    a = ap.parse_args(argv)
    data = tdc_flow.characterise(design(), a.scope, literal=not a.no_literal)
    out = results.path(BLOCK, "characterise", a.scope)
    out.write_text(json.dumps(data, indent=1, default=float))
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
