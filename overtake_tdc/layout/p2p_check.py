"""The point-to-point resistance check of a TDC's RC-extracted netlist against its gates.

Reads the netlist (path given: the RC extraction writes it), finds the pins and targets from
the block's schematic (p2p_targets), measures (p2p) and holds the figures to the gates of
spec/tdc.yaml (derivation: p2p_bounds):

* clock: from each flip-flop's clock driver (the STOP buffer's output in the delay line, the
  STOP tap's inverter in the Vernier) to every clock-gated device of that flip-flop;
  gate `<block>.clock_spread_ohm` on the spread of the flip-flops' worst resistances;
* supply: from the vdd and vss pins to every stage's source contacts (gate
  `<block>.stage_supply_ohm` on the largest) and to every flip-flop's (reported).

    python -m overtake_tdc.layout.p2p_check NETLIST --block tdc_delayline [--markdown]
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import spec
from . import p2p, p2p_targets

REPO = Path(__file__).resolve().parents[2]
BLOCKS = ("tdc_delayline", "tdc_vernier")
# stage instances by line, for the report (instance names of tdc_*.sp without the X)
LINES = {"tdc_delayline": {"line A": r"A\d+", "line B": r"B\d+", "START split": r"S\d+", "STOP buffer": r"C\d+"},
         "tdc_vernier": {"START line": r"S(E?\d+[ab]|I\d+)", "STOP line": r"P(E?\d+[ab]|I\d+)"}}


def schematic(block: str) -> Path:
    if block not in BLOCKS:
        raise p2p.P2PError(f"no TDC {block!r}; the blocks are {BLOCKS}")
    return REPO / block / f"{block}.sp"


@dataclass
class Measured:
    block: str
    netlist: Path
    clock: p2p.Groups
    stages: dict[str, p2p.Groups]     # supply -> stage groups
    flops: dict[str, p2p.Groups]      # supply -> flip-flop groups


def clock_groups(net: p2p.Network, found: p2p_targets.Found) -> p2p.Groups:
    """Every flip-flop's clock gates from its own driver (one solve per driver)."""
    by_src: dict[tuple, dict[str, list[str]]] = {}
    for name, devs in found.flop_clock.items():
        by_src.setdefault(tuple(found.clock_pin[name]), {})[name] = p2p_targets.clock_nodes(devs)
    ohm, nodes, src = {}, {}, []
    for s, groups in by_src.items():
        g = p2p.Groups.measure(net, "clock", list(s), groups)
        ohm.update(g.ohm)
        nodes.update(g.nodes)
        src += list(s)
    order = list(found.flop_clock)
    return p2p.Groups("clock (driver output to clock gates)", src,
                      {k: ohm[k] for k in order}, {k: nodes[k] for k in order})


def measure(netlist: Path | str, block: str) -> Measured:
    sch = schematic(block)
    rc = p2p.parse(netlist, block)
    net = p2p.Network(rc)
    found = p2p_targets.find(rc, sch, block)
    stages, flops = {}, {}
    for s in p2p_targets.SUPPLIES:
        stages[s] = p2p.Groups.measure(net, f"{s} to stages", s,
                                       {n: p2p_targets.supply_nodes(d, s) for n, d in found.stages.items()})
        flops[s] = p2p.Groups.measure(net, f"{s} to flip-flops", s,
                                      {n: p2p_targets.supply_nodes(d, s) for n, d in found.flops.items()})
    return Measured(block, Path(netlist), clock_groups(net, found), stages, flops)


def failures(m: Measured) -> list[str]:
    """Every figure against its gate; a disconnected target raises (p2p.Groups.check)."""
    out = m.clock.check(spread_gate=spec.gate(f"{m.block}.clock_spread_ohm"))
    for s in p2p_targets.SUPPLIES:
        out += m.stages[s].check(largest_gate=spec.gate(f"{m.block}.stage_supply_ohm"))
        m.flops[s].check()
    return out


def line_of(block: str, stage: str) -> str:
    for line, pat in LINES[block].items():
        if re.fullmatch(pat, stage):
            return line
    return "other"


def table(m: Measured) -> str:
    """Markdown rows: target group, count, largest (where), smallest, spread, in ohm."""
    rows = []

    def add(what: str, w: dict[str, float]):
        v = np.array(list(w.values()))
        at = max(w, key=w.get)
        rows.append(f"| {what} | {len(v)} | {v.max():.3f} ({at}) | {v.min():.3f} | {v.max() - v.min():.3f} |")
    add("clock: driver to each flip-flop's clock gates", m.clock.worst())
    for s in p2p_targets.SUPPLIES:
        w = m.stages[s].worst()
        for line in LINES[m.block]:
            part = {k: x for k, x in w.items() if line_of(m.block, k) == line}
            if part:
                add(f"{s}: {line} stages' source contacts", part)
        add(f"{s}: flip-flops' source contacts", m.flops[s].worst())
    head = "| target group | groups | largest (at) | smallest | spread |\n|---|---|---|---|---|"
    return head + "\n" + "\n".join(rows)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist", type=Path)
    ap.add_argument("--block", required=True, choices=BLOCKS)
    a = ap.parse_args(argv)
    m = measure(a.netlist, a.block)
    print(f"{a.block}: {a.netlist} (ohm)")
    print(table(m))
    fails = failures(m)
    for f in fails:
        print("FAIL", f)
    print("PASS" if not fails else f"{len(fails)} FAIL")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
