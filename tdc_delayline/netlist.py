"""Netlist of the inverter delay-line TDC (writes tdc_delayline.sp and its variants).

Two complementary 15-stage lines of `dinv6` (line A carries START, line B its complement), a
load stage after each so the last tap is loaded like the others, 16 SR flip-flops clocked by
STOP -- flop 0 on the line inputs (offset), flop k on the taps after stage k, inputs twisted
on alternate stages so that every q reads 1 once the START edge has passed -- and the
bubble-tolerant decoder.

    python -m tdc_delayline.netlist        # rewrites tdc_delayline.sp

Variant (built under build/ by the benches, never committed): `dummy=True` puts one more
inverter in front of both lines (the thesis's sec. 5.1.6).
"""
from __future__ import annotations

from pathlib import Path

from overtake_tdc import tdc

HERE = Path(__file__).resolve().parent
NETLIST = HERE / "tdc_delayline.sp"
STAGES = 15
CELL = "dinv6"


def line_inputs(dummy: bool = False) -> tuple[str, str]:
    return ("a0", "b0") if dummy else ("sa", "sb")


def flop_pairs(dummy: bool = False) -> list[tuple[str, str]]:
    """(d, db) of flop k: even taps d = line A, odd taps d = line B (twisted)."""
    a0, b0 = line_inputs(dummy)
    pairs = []
    for k in range(tdc.N_FLOPS):
        a, b = (a0, b0) if k == 0 else (f"a{k}", f"b{k}")
        pairs.append((a, b) if k % 2 == 0 else (b, a))
    return pairs


def stage_outputs(dummy: bool = False) -> list[tuple[str, str]]:
    """(node, cell) of every delay-stage output: where the jitter bench injects noise."""
    nodes = [("sx", CELL), ("sb", CELL), ("sa", CELL), ("cb", CELL), ("clk", "dinv14")]
    if dummy:
        nodes += [("a0", CELL), ("b0", CELL)]
    return nodes + [(f"{l}{k}", CELL) for l in "ab" for k in range(1, STAGES + 2)]


SPLIT_LOAD = 12   # gload units on the one-inverter branch of the START split (tuned, README)


def netlist(name: str = "tdc_delayline", dummy: bool = False, split_load: int = SPLIT_LOAD) -> str:
    # The two lines must switch together: a tap is read where A and B cross, and only a
    # mid-swing crossing averages the rising and falling stage delays. Branch A inverts
    # twice, branch B once, so B's single inverter is slowed by gate loads to match.
    L = ["* START split: sa = start through two inverters, sb = inverted through one loaded inverter",
         f"XS1 start sx vdd vss {CELL}",
         f"XS2 sx sa vdd vss {CELL}",
         f"XS3 start sb vdd vss {CELL}"]
    L += [f"XSL{i} sb vdd vss gload_unit" for i in range(split_load)]
    a0, b0 = line_inputs(dummy)
    if dummy:
        L += ["* dummy inverters: the first stage of each line sees a line-like input edge",
              f"XDA sb a0 vdd vss {CELL}", f"XDB sa b0 vdd vss {CELL}"]
    L += ["* STOP buffer to the 16 flip-flop clocks",
          f"XC1 stop cb vdd vss {CELL}",
          "XC2 cb clk vdd vss dinv14",
          "* line A (START) and line B (complement), 15 stages + a load stage each"]
    for line, first in (("a", a0), ("b", b0)):
        prev = first
        for k in range(1, STAGES + 2):
            node = f"{line}{k}"
            L.append(f"X{line.upper()}{k} {prev} {node} vdd vss {CELL}")
            prev = node
        L.append(f"XG{line.upper()} {line}{STAGES + 1} vdd vss gload_unit")
    L.append("* flip-flops: even taps (a rises) d=a, odd taps d=b, so q=1 once START passed")
    for k, (d, db) in enumerate(flop_pairs(dummy)):
        L.append(tdc.flop(k, d, db, "clk"))
    L += ["* thermometer-to-binary decoder", tdc.decoder()]
    what = "with a dummy inverter in front of both lines" if dummy else ""
    return tdc.subckt(name, tdc.header(f"Inverter delay-line TDC {what}", "tdc_delayline/netlist.py"), L)


def write(path: Path = NETLIST, **kw) -> Path:
    return tdc.write(path, netlist(**kw))


if __name__ == "__main__":
    print(write())
