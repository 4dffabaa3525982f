"""Netlist of the Vernier TDC (writes tdc_vernier.sp and its variants).

Two lines of 15 non-inverting stages (two `dinv14` each, plus a load stage): the START line
is slowed by `DLOAD` gate-load units on every inverter output (td1), the STOP line is not
(td2); LSB = td1 - td2. Same cell, only a gate load of the same devices differs, so the LSB
follows supply and temperature with the lines. Early-late detector k is the SR flip-flop
clocked by STOP-line tap k, comparing START-line tap k (rising) with the stage's internal,
inverted node (falling): it reads 1 while the START edge still leads. Flop 0 sits before the
first stage (offset). Then the shared decoder.

Variant `iso` (not the committed design): every flip-flop input driven through its own
buffer of two `dinv_unit` (d = not sb_k, db = not s_k, clock = not pb_k), so that no line node sees a flip-flop.
In a Vernier the two edges race down the lines, and a flop that fires while the START edge
is still inside the next stage slows that edge (kickback, state-dependent input and clock
capacitance): the literal curve bows against one measured with the edges apart. The buffers
take that coupling off the lines but add their own mismatch to every transition
(docs/tdc_vernier.md, variant section).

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
ISO_UNITS = 2  # `dinv_unit`s in parallel per isolation buffer of the `iso` variant


def flop_nodes() -> list[tuple[str, str, str]]:
    """Line nodes flop k reads: (START node giving d, giving db, STOP node giving clk). Direct
    connection: s_k, sb_k, p_k. The iso variant buffers (inverts) sb_k, s_k, pb_k instead."""
    return [("s0", "sn", "p0")] + [(f"s{k}", f"sb{k}", f"p{k}") for k in range(1, tdc.N_FLOPS)]


def _iso_nodes() -> list[tuple[str, str, str]]:
    return [("sn", "s0", "pn")] + [(f"sb{k}", f"s{k}", f"pb{k}") for k in range(1, tdc.N_FLOPS)]


def flop_pairs(iso: bool = False) -> list[tuple[str, str]]:
    """(d, db) of flop k: START-line tap k and the inverted node inside stage k (or their buffers)."""
    if iso:
        return [(f"fd{k}", f"fdb{k}") for k in range(tdc.N_FLOPS)]
    return [(d, db) for d, db, _ in flop_nodes()]


def flop_clocks(iso: bool = False) -> list[str]:
    return [f"fck{k}" if iso else ck for k, (_, _, ck) in enumerate(flop_nodes())]


def stage_outputs() -> list[tuple[str, str]]:
    nodes = [("sn", "dinv6"), ("s0", CELL), ("pn", "dinv6"), ("p0", CELL)]
    for k in range(1, STAGES + 2):
        nodes += [(f"sb{k}", CELL), (f"s{k}", CELL), (f"pb{k}", CELL), (f"p{k}", CELL)]
    return nodes   # the iso variant's buffers carry no noise source: it is not run for jitter


def loads(dload=None) -> dict[str, int]:
    """Gate-load units on the START line's inner (sb) and outer (s) node of a stage."""
    d = DLOAD if dload is None else dload
    sb, s = (d, d) if isinstance(d, int) else d
    return {"sb": sb, "s": s}


def netlist(name: str = "tdc_vernier", dload=None, iso: bool = False) -> str:
    n_load = loads(dload)
    L = ["* input buffers: each line starts with an inverted node and a rising tap 0",
         "XSI1 start sn vdd vss dinv6", f"XSI2 sn s0 vdd vss {CELL}",
         "XPI1 stop pn vdd vss dinv6", f"XPI2 pn p0 vdd vss {CELL}"]
    per = (f"{n_load['sb']}" if n_load["sb"] == n_load["s"]
           else f"{n_load['sb']} (sb) / {n_load['s']} (s)")
    L.append(f"* START line (td1): every inverter output carries {per} gate-load units")
    for k in range(1, STAGES + 2):
        L += [f"XS{k}a s{k - 1} sb{k} vdd vss {CELL}", f"XS{k}b sb{k} s{k} vdd vss {CELL}"]
        L += [f"XSL{k}_{n}{i} {n}{k} vdd vss gload_unit" for n in ("sb", "s") for i in range(n_load[n])]
    L.append("* STOP line (td2)")
    for k in range(1, STAGES + 2):
        L += [f"XP{k}a p{k - 1} pb{k} vdd vss {CELL}", f"XP{k}b pb{k} p{k} vdd vss {CELL}"]
    L.append("* the load stage's outputs see a flop-like load, as every other tap does")
    L += [f"XGE{n} {n}{STAGES + 1} vdd vss gload_unit" for n in ("s", "p")]
    L.append("* early-late detectors: clocked by STOP tap k, reading START tap k"
             + (f", each input through {ISO_UNITS} dinv_unit in parallel" if iso else ""))
    for k, ((d, db), ck, (nd, ndb, nck)) in enumerate(zip(flop_pairs(iso), flop_clocks(iso), _iso_nodes())):
        if iso:
            L += [f"XB{t}{k}_{u} {a} {y} vdd vss dinv_unit" for t, a, y in
                  (("D", nd, d), ("B", ndb, db), ("C", nck, ck)) for u in range(ISO_UNITS)]
        L.append(tdc.flop(k, d, db, ck))
    L += ["* thermometer-to-binary decoder", tdc.decoder()]
    return tdc.subckt(name, tdc.header("Vernier TDC, LSB = td1 - td2", "tdc_vernier/netlist.py"), L)


def write(path: Path = NETLIST, **kw) -> Path:
    return tdc.write(path, netlist(**kw))


if __name__ == "__main__":
    print(write())
