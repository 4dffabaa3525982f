"""Netlist of the Vernier TDC (writes tdc_vernier.sp and its variants).

Two lines of non-inverting stages (two `dinv14` each): the START line is slowed by `DLOAD`
gate-load units on every inverter output (td1), the STOP line is not (td2); LSB = td1 - td2.
Same cell, only a gate load of the same devices differs, so the LSB follows supply and
temperature with the lines. Early-late detector k is the SR flip-flop clocked by STOP-line
tap k, comparing START-line tap k (rising) with the stage's internal, inverted node
(falling): it reads 1 while the START edge still leads. Flop 0 (offset) sits at tap 0, then
15 measuring stages and a load stage. Then the shared decoder.

Lead-in. In a Vernier the two edges race down the lines side by side, and a flip-flop that
fires while the START edge is inside the next stage slows that edge (kickback into the tap it
reads): the START edge is delayed by D(g) at every flip-flop it passes with the STOP edge a
gap g behind, D being non-zero for g up to about 7 LSB (one stage delay plus the flip-flop's
firing time). Transition k sees the gaps 1..k LSB at the flip-flops before it, so without a
lead-in the first seven codes are wider than the rest: a 0.15 LSB INL bow at typical
(docs/tdc_vernier.md). `LEAD` stages before tap 0, each with the same flip-flop on its taps
(outputs unused), give every transition the whole interaction, gaps 1..k+LEAD LSB: the same
total delay for every code, an offset and not a bow. Measured at typical with racing edges
(tdc_bench.racing_deck, bisected; `python -m tdc_vernier.bench --variants`): max abs INL
0.156 LSB with no lead-in, 0.007 LSB with 8.
Their mismatch moves every transition alike (offset only); they cost power and area.

Variant `iso` (not the committed design): every flip-flop input driven through its own
buffer of two `dinv_unit` (d = not sb_k, db = not s_k, clock = not pb_k), so that no line
node sees a measuring flip-flop: the other way to take the coupling off the lines, at the
price of the buffers' own mismatch in every transition (docs/tdc_vernier.md, variant section).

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
LEAD = 8       # lead-in stages with dummy flip-flops before the offset flop (docstring)
# the lead-in's instances: their mismatch delays every tap of a line alike (offset only)
LEAD_INSTANCES = ("XSE", "XSLE", "XPE", "XFL")
ISO_UNITS = 2  # `dinv_unit`s in parallel per isolation buffer of the `iso` variant


def _tap(line: str, k: int, lead: int) -> str:
    """Node name of tap k of a line ('s' START, 'p' STOP, 'sb'/'pb' the inner nodes), k
    counted from the first measuring flop; lead-in taps (k < 0) are 'l'-prefixed from the
    line's input (tap -lead is the input buffer's output)."""
    return f"{line}{k}" if k >= 0 else f"l{line}{k + lead}"


def _inner(line: str, k: int, lead: int) -> str:
    """The inverted node just before tap k: inside stage k, or the input buffer's."""
    return f"{line}n" if k == -lead else _tap(line + "b", k, lead)


def flop_nodes(lead: int = 0) -> list[tuple[str, str, str]]:
    """Line nodes flop k reads: (START node giving d, giving db, STOP node giving clk). Direct
    connection: s_k, sb_k, p_k (flop 0: tap 0 and the inverted node before it)."""
    return [("s" + str(k), _inner("s", k, lead), "p" + str(k)) for k in range(tdc.N_FLOPS)]


def _iso_nodes(lead: int = 0) -> list[tuple[str, str, str]]:
    return [(_inner("s", k, lead), f"s{k}", _inner("p", k, lead)) for k in range(tdc.N_FLOPS)]


def flop_pairs(iso: bool = False, lead: int = 0) -> list[tuple[str, str]]:
    """(d, db) of flop k: START-line tap k and the inverted node inside stage k (or their buffers)."""
    if iso:
        return [(f"fd{k}", f"fdb{k}") for k in range(tdc.N_FLOPS)]
    return [(d, db) for d, db, _ in flop_nodes(lead)]


def flop_clocks(iso: bool = False, lead: int = 0) -> list[str]:
    return [f"fck{k}" if iso else ck for k, (_, _, ck) in enumerate(flop_nodes(lead))]


def stage_outputs(lead: int = 0) -> list[tuple[str, str]]:
    nodes = [("sn", "dinv6"), (_tap("s", -lead, lead), CELL), ("pn", "dinv6"), (_tap("p", -lead, lead), CELL)]
    for k in range(-lead + 1, STAGES + 2):
        nodes += [(_tap(n, k, lead), CELL) for n in ("sb", "s", "pb", "p")]
    return nodes   # the iso variant's buffers carry no noise source: it is not run for jitter


def loads(dload=None) -> dict[str, int]:
    """Gate-load units on the START line's inner (sb) and outer (s) node of a stage."""
    d = DLOAD if dload is None else dload
    sb, s = (d, d) if isinstance(d, int) else d
    return {"sb": sb, "s": s}


def netlist(name: str = "tdc_vernier", dload=None, iso: bool = False, lead: int = LEAD) -> str:
    n_load = loads(dload)
    tp = lambda line, k: _tap(line, k, lead)
    L = ["* input buffers: each line starts with an inverted node and a rising tap" + ("" if lead else " 0"),
         "XSI1 start sn vdd vss dinv6", f"XSI2 sn {tp('s', -lead)} vdd vss {CELL}",
         "XPI1 stop pn vdd vss dinv6", f"XPI2 pn {tp('p', -lead)} vdd vss {CELL}"]
    per = (f"{n_load['sb']}" if n_load["sb"] == n_load["s"]
           else f"{n_load['sb']} (sb) / {n_load['s']} (s)")
    if lead:
        L.append(f"* {lead} lead-in stages (l* nodes) before tap 0, each with a dummy flop (see the docstring)")
    L.append(f"* START line (td1): every inverter output carries {per} gate-load units")
    for k in range(-lead + 1, STAGES + 2):
        i = f"{k}" if k > 0 else f"E{k + lead}"
        L += [f"XS{i}a {tp('s', k - 1)} {tp('sb', k)} vdd vss {CELL}", f"XS{i}b {tp('sb', k)} {tp('s', k)} vdd vss {CELL}"]
        L += [f"XSL{i}_{n}{j} {tp(n, k)} vdd vss gload_unit" for n in ("sb", "s") for j in range(n_load[n])]
    L.append("* STOP line (td2)")
    for k in range(-lead + 1, STAGES + 2):
        i = f"{k}" if k > 0 else f"E{k + lead}"
        L += [f"XP{i}a {tp('p', k - 1)} {tp('pb', k)} vdd vss {CELL}", f"XP{i}b {tp('pb', k)} {tp('p', k)} vdd vss {CELL}"]
    L.append("* the load stage's outputs see a flop-like load, as every other tap does")
    L += [f"XGE{n} {n}{STAGES + 1} vdd vss gload_unit" for n in ("s", "p")]
    if lead:
        L.append("* lead-in dummy flops: the same early-late detector on every lead-in tap, outputs unused")
        L += [f"XFL{j} {tp('s', j - lead)} {_inner('s', j - lead, lead)} {tp('p', j - lead)} lq{j} lqb{j} vdd vss srff"
              for j in range(lead)]
    L.append("* early-late detectors: clocked by STOP tap k, reading START tap k"
             + (f", each input through {ISO_UNITS} dinv_unit in parallel" if iso else ""))
    for k, ((d, db), ck, (nd, ndb, nck)) in enumerate(zip(flop_pairs(iso, lead), flop_clocks(iso, lead),
                                                          _iso_nodes(lead))):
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
