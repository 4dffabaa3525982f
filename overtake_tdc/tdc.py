"""What both TDCs share at netlist level: the cell library files, the flip-flop bank with its
twisted inputs, the decoder, and the block interface

    .subckt <name> start stop q0 q1 q2 q3 ofs vdd vss

`start` and `stop` are rail-to-rail 100 MHz clocks; the time measured is from the rising
edge of start to the rising edge of stop; q0 is the LSB; ofs is the offset flop's output.
"""
from __future__ import annotations

from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
CELLS = REPO / "cells"
CELL_NETLISTS = (CELLS / "inverter" / "inverter.sp", CELLS / "srff" / "srff.sp",
                 CELLS / "decoder" / "therm2bin.sp")
PINS = "start stop q0 q1 q2 q3 ofs vdd vss"
N_FLOPS = 16


def flop(k: int, d: str, db: str, clk: str) -> str:
    """Flip-flop k; its q is thermometer bit k (bit 0 is the offset flop, net `ofs`)."""
    q = "ofs" if k == 0 else f"t{k}"
    return f"XF{k} {d} {db} {clk} {q} tb{k} vdd vss srff"


def decoder() -> str:
    bits = " ".join(["ofs"] + [f"t{k}" for k in range(1, N_FLOPS)])
    return f"XDEC {bits} q0 q1 q2 q3 vdd vss therm2bin"


def subckt(name: str, comment: str, lines: list[str]) -> str:
    head = "".join(f"* {l}\n" if l else "*\n" for l in comment.strip().splitlines())
    return (f"{head}.subckt {name} {PINS}\n" + "\n".join(lines) + f"\n.ends {name}\n")
