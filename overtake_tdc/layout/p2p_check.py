"""The point-to-point resistance check of a TDC's RC-extracted netlist against its gates.

Reads the netlist (path given: the RC extraction writes it), finds the pins and targets from
the block's schematic (p2p_targets), measures (p2p) and holds the figures to the gates of
spec/tdc.yaml (derivation: p2p_bounds):

* clock: from each flip-flop's clock driver (the STOP buffer's output in the delay line, the
  STOP tap's inverter in the Vernier) to every clock-gated device of that flip-flop;
  gate `<block>.clock_spread_ohm` on the spread of the flip-flops' worst resistances;
* supply: from the vdd and vss pins to every stage's source contacts. Gate
  `<block>.stage_supply_spread_ohm` on the spread (largest minus smallest) over the measuring
  stages of each line, on each rail: what varies along a line accumulates into the INL. The
  largest resistance per line and rail is reported with the delay change it predicts (a
  shift of the LSB, by the gate's model), and the INL the model predicts from the line's
  measured resistances; the other stages (input buffers, lead-in, load stages, the START
  split, the STOP buffer: offsets) and the flip-flops are reported only.

    python -m overtake_tdc.layout.p2p_check NETLIST --block tdc_delayline
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import spec
from . import p2p, p2p_bounds, p2p_targets

REPO = Path(__file__).resolve().parents[2]
BLOCKS = ("tdc_delayline", "tdc_vernier")
TAPS = p2p_bounds.N_STAGES
# The measuring stages of each line, by instance name (tdc_*.sp without the X; the group is the
# stage's position k): position k lies between tap k-1 and tap k, k = 1..TAPS, and its delay is
# in every transition from k on. Gated.
LINES = {"tdc_delayline": {"line A": r"A(\d+)", "line B": r"B(\d+)"},
         "tdc_vernier": {"START line": r"S(\d+)[ab]", "STOP line": r"P(\d+)[ab]"}}
# Every other stage delays all transitions alike (an offset) or none: reported only.
OTHERS = {"tdc_delayline": {"line A load stage A16": r"A16", "line B load stage B16": r"B16",
                            "START split XS1..XS3": r"S\d+", "STOP buffer XC1, XC2": r"C\d+"},
          "tdc_vernier": {"START input and lead-in": r"S(I\d+|E\d+[ab])", "START load stage S16": r"S16[ab]",
                          "STOP input and lead-in": r"P(I\d+|E\d+[ab])", "STOP load stage P16": r"P16[ab]"}}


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


def position(block: str, stage: str) -> tuple[str, int] | None:
    """(line, k) of a measuring stage; None for any other stage."""
    for line, pat in LINES[block].items():
        m = re.fullmatch(pat, stage)
        if m and 1 <= int(m.group(1)) <= TAPS:
            return line, int(m.group(1))
    return None


def group_of(block: str, stage: str) -> str:
    """The report group of a stage: its line, or one of OTHERS; a stage of none is an error
    (a renamed instance must not drop out of the check)."""
    pos = position(block, stage)
    if pos:
        return pos[0]
    hits = [g for g, pat in OTHERS[block].items() if re.fullmatch(pat, stage)]
    if len(hits) != 1:
        raise p2p.P2PError(f"{block}: stage {stage} fits {len(hits)} report groups {hits}")
    return hits[0]


def lines(m: Measured, rail: str) -> dict[str, p2p.Groups]:
    """Each line's measuring stages on one rail, position by position; a line missing a
    position is an error."""
    out = {}
    for line in LINES[m.block]:
        at = sorted(((position(m.block, n)[1], n) for n in m.stages[rail].ohm
                     if (position(m.block, n) or ("",))[0] == line))
        have = {k for k, _ in at}
        if have != set(range(1, TAPS + 1)):
            raise p2p.P2PError(f"{m.block} {line}: stages at positions {sorted(have)}, not 1..{TAPS}")
        out[line] = m.stages[rail].subset(f"{rail} to {line} stages", [n for _, n in at])
    return out


def failures(m: Measured) -> list[str]:
    """Every figure against its gate; a disconnected target raises (p2p.Groups.check)."""
    out = m.clock.check(spread_gate=spec.gate(f"{m.block}.clock_spread_ohm"))
    gate = spec.gate(f"{m.block}.stage_supply_spread_ohm")
    for s in p2p_targets.SUPPLIES:
        m.stages[s].check()
        for g in lines(m, s).values():
            out += g.check(spread_gate=gate)
        m.flops[s].check()
    return out


def table(m: Measured) -> str:
    """Markdown rows: target group, count, largest (where), smallest (where), spread (ohm), the
    spread's gate, and for stages the model's figures: the delay change of a stage at the
    largest resistance (LSB; what the line's common resistance does to the LSB) and, for a
    line, the INL it predicts from the measured resistances (LSB)."""
    per_ohm = p2p_bounds.lsb_per_ohm(m.block)
    gate = spec.gate(f"{m.block}.stage_supply_spread_ohm")
    rows = []

    def add(what: str, w: dict[str, float], gate_text="-", rail=None, inl="-"):
        v = np.array(list(w.values()))
        hi, lo = max(w, key=w.get), min(w, key=w.get)
        shift = f"{per_ohm[rail][1] * v.max():.3f}" if rail else "-"
        rows.append(f"| {what} | {len(v)} | {v.max():.3f} ({hi}) | {v.min():.3f} ({lo}) | "
                    f"{v.max() - v.min():.3f} | {gate_text} | {shift} | {inl} |")
    add("clock: driver to each flip-flop's clock gates", m.clock.worst(),
        spec.gate(f"{m.block}.clock_spread_ohm").limit.text())
    for s in p2p_targets.SUPPLIES:
        for line, g in lines(m, s).items():
            w = g.worst()
            by_k: dict[int, float] = {}
            for n, x in w.items():        # a Vernier position: the larger of its two inverters
                k = position(m.block, n)[1]
                by_k[k] = max(by_k.get(k, -np.inf), x)
            inl = p2p_bounds.model_inl_lsb([by_k[k] for k in sorted(by_k)], per_ohm[s][1])
            add(f"{s}: {line} stages 1..{TAPS}", w, gate.limit.text(), s, f"{inl:.4f}")
        w = m.stages[s].worst()
        for other in OTHERS[m.block]:
            part = {k: x for k, x in w.items() if group_of(m.block, k) == other}
            if part:
                add(f"{s}: {other}", part, rail=s)
        add(f"{s}: flip-flops", m.flops[s].worst())
    head = ("| target group | groups | largest (at) | smallest (at) | spread | gate on the spread | "
            "stage delay change at the largest (LSB) | INL by the model (LSB) |\n|---|---|---|---|---|---|---|---|")
    corners = ", ".join(f"{r} at {c}" for r, (c, _) in per_ohm.items())
    return (head + "\n" + "\n".join(rows) + f"\n\nOhm. The model's figures: s x td x I_peak x R in LSB "
            f"(p2p_bounds, the whole peak current held for the whole edge), at the CI corner where "
            f"it is largest ({corners}).")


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
