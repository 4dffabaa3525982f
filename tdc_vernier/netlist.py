"""Netlist of the Vernier TDC (writes tdc_vernier.sp and its variants).

Two lines of 15 non-inverting stages (two `dinv14` each, plus a load stage): the START line
is slowed by `DLOAD` gate-load units on every inverter output (td1), the STOP line is not
(td2); LSB = td1 - td2. Same cell, only a gate load of the same devices differs, so the LSB
follows supply and temperature with the lines. Early-late detector k is the SR flip-flop
clocked by STOP-line tap k, comparing START-line tap k (rising) with the stage's internal,
inverted node (falling): it reads 1 while the START edge still leads. Flop 0 sits before the
first stage (offset). Then the shared decoder.

    python -m tdc_vernier.netlist        # rewrites tdc_vernier.sp
"""
from __future__ import annotations

from pathlib import Path

from overtake_tdc import tdc

HERE = Path(__file__).resolve().parent
NETLIST = HERE / "tdc_vernier.sp"
STAGES = 15
CELL = "dinv14"
DLOAD = 7      # gate-load units per START-line inverter: LSB about 11 ps at tt (README)


def flop_pairs() -> list[tuple[str, str]]:
    """(d, db) of flop k: START-line tap k and the inverted node inside stage k."""
    return [("s0", "sn")] + [(f"s{k}", f"sb{k}") for k in range(1, tdc.N_FLOPS)]


def flop_clocks() -> list[str]:
    return [f"p{k}" for k in range(tdc.N_FLOPS)]


def stage_outputs() -> list[tuple[str, str]]:
    nodes = [("sn", "dinv6"), ("s0", CELL), ("pn", "dinv6"), ("p0", CELL)]
    for k in range(1, STAGES + 2):
        nodes += [(f"sb{k}", CELL), (f"s{k}", CELL), (f"pb{k}", CELL), (f"p{k}", CELL)]
    return nodes


def netlist(name: str = "tdc_vernier", dload: int = DLOAD) -> str:
    L = ["* input buffers: each line starts with an inverted node and a rising tap 0",
         "XSI1 start sn vdd vss dinv6", f"XSI2 sn s0 vdd vss {CELL}",
         "XPI1 stop pn vdd vss dinv6", f"XPI2 pn p0 vdd vss {CELL}"]
    L.append(f"* START line (td1): every inverter output carries {dload} gate-load units")
    for k in range(1, STAGES + 2):
        L += [f"XS{k}a s{k - 1} sb{k} vdd vss {CELL}", f"XS{k}b sb{k} s{k} vdd vss {CELL}"]
        L += [f"XSL{k}_{n}{i} {n}{k} vdd vss gload_unit" for n in ("sb", "s") for i in range(dload)]
    L.append("* STOP line (td2)")
    for k in range(1, STAGES + 2):
        L += [f"XP{k}a p{k - 1} pb{k} vdd vss {CELL}", f"XP{k}b pb{k} p{k} vdd vss {CELL}"]
    L.append("* the load stage's outputs see a flop-like load, as every other tap does")
    L += [f"XGE{n} {n}{STAGES + 1} vdd vss gload_unit" for n in ("s", "p")]
    L.append("* early-late detectors: clocked by STOP tap k, reading START tap k")
    for k, ((d, db), ck) in enumerate(zip(flop_pairs(), flop_clocks())):
        L.append(tdc.flop(k, d, db, ck))
    L += ["* thermometer-to-binary decoder", tdc.decoder()]
    return tdc.subckt(name, tdc.header("Vernier TDC, LSB = td1 - td2", "tdc_vernier/netlist.py"), L)


def write(path: Path = NETLIST, **kw) -> Path:
    return tdc.write(path, netlist(**kw))


if __name__ == "__main__":
    print(write())
