"""Benches of the Vernier TDC: the shared TDC benches (overtake_tdc/tdc_bench.py,
tdc_flow.py) on this netlist.

    python -m tdc_vernier.bench [--scope ci|full] [--no-literal] [--variants] [--reference]
    python -m tdc_vernier.bench --jitter-long     # rewrites jitter_long.json (24 noise runs per extreme corner, tdc_flow.cli)
"""
from __future__ import annotations

from pathlib import Path

from overtake_tdc import kit, runner, tdc_bench, tdc_flow

from . import netlist

REFERENCE = Path(__file__).resolve().parent / "reference_tt.json"
JITTER_LONG = Path(__file__).resolve().parent / "jitter_long.json"   # committed long-form jitter
BLOCK = "tdc_vernier"
REFERENCE_TOL = 0.15e-12   # midpoint within 0.007 LSB
# A literal point of this block costs about 180 s CPU at typical (4046 devices, merged view, two periods),
# a bisected curve about 130 points: the long form checks the composite form literally at
# typical only (the committed reference) and relies on the same check of the delay line, whose
# flip-flops and benches are the same, at the extremes.
LITERAL_CORNERS = "typical"
# Monte Carlo and jitter runs: STOP 10 LSB behind the last transition. A flip-flop's kick
# slows the START edge only while the STOP edge is within 7 LSB of it (netlist docstring);
# at typical the taps move by 0.01 LSB in shape against the edges-apart run, at 30 % less CPU
RACE_GUARD_LSB = 10
ISO_DLOAD = 5   # the iso variant's START loads: its buffers load the lines, 5 units keep the LSB near 12 ps


def design(dload=None, iso: bool = False, block: str = BLOCK, lead: int | None = None) -> tdc_bench.Design:
    """The committed netlist, or a variant with other START-line loads (int, or (sb, s)),
    isolated flip-flop inputs and/or another number of lead-in stages (written under build/)."""
    lead = netlist.LEAD if lead is None else lead
    if iso or lead != netlist.LEAD or (dload is not None and netlist.loads(dload) != netlist.loads()):
        tag = ("dload" + "_".join(str(v) for v in netlist.loads(dload).values()) + ("_iso" if iso else "")
               + (f"_lead{lead}" if lead != netlist.LEAD else ""))
        path = netlist.write(runner.BUILD / "netlists" / f"{BLOCK}_{tag}.sp", name=f"{BLOCK}_{tag}",
                             dload=dload, iso=iso, lead=lead)
        name = f"{BLOCK}_{tag}"
    else:
        path, name = netlist.NETLIST, BLOCK
    committed = path == netlist.NETLIST   # only it has a literal reference
    return tdc_bench.Design(block=block, subckt=name, netlist=path, flop_inputs=netlist.flop_pairs(iso, lead),
                            flop_clocks=netlist.flop_clocks(iso, lead), noisy_nodes=netlist.stage_outputs(lead),
                            span=(-60e-12, 400e-12), settle=3.4e-9, literal_tol=REFERENCE_TOL,
                            reference=REFERENCE if committed else None,
                            literal_corners=LITERAL_CORNERS if committed else None,
                            offset_only=netlist.LEAD_INSTANCES if lead else (),
                            race_guard_lsb=RACE_GUARD_LSB)


def iso_variant(data: dict) -> None:
    """The isolated-input variant beside the committed design, both in the composite form (no
    interaction correction: like against like): what the buffers cost in mismatch. The long
    form adds the variant's literal curve at typical: what they buy against the interaction."""
    sc = tdc_flow.SCOPES[data["scope"]]
    d = design(dload=ISO_DLOAD, iso=True, block=f"{BLOCK}_iso")
    c = kit.TYPICAL[0]
    out = {"transfer": tdc_flow.transfer(d, sc.corners),
           "mc": tdc_flow.monte_carlo(d, c, 20 if data["scope"] == "ci" else 50)}
    if data["scope"] == "full":
        out["literal"] = tdc_flow.literal_check(d, c, out["transfer"][c.name])
    n = len(out["mc"])
    out["mc_plain"] = [{k: s["composite"][k] if "composite" in s else s[k] for k in ("dnl_max_lsb", "inl_max_lsb")}
                       for s in data["mc"][c.name][:n]]
    out["dload"], out["dload_committed"] = ISO_DLOAD, netlist.DLOAD
    data["iso"] = out


def lead_variant(data: dict) -> None:
    """What the lead-in buys: the racing-edge transitions (tdc_bench.racing_deck, every
    flip-flop deciding with both edges in the lines, as in a conversion) at typical for the
    committed design and for the same lines without the lead-in."""
    c = kit.TYPICAL[0]
    out = {}
    for lead in (0, netlist.LEAD):
        d = design(lead=lead, block=f"{BLOCK}_lead{lead}")
        # without the lead-in the codes start 8 LSB (about 90 ps) earlier
        lit = tdc_bench.literal_transitions_at(d, [c], d.literal_tol, -160e-12, d.span[1], racing=True)[c.name]
        out[str(lead)] = {"racing": tdc_bench.figures(lit["transitions_s"]), "runs": lit["runs"],
                          "composite": tdc_flow.transfer(d, [c])[c.name]}
    data["lead"] = {"committed": netlist.LEAD, "corner": c.name, "variants": out}


def variants(data: dict) -> None:
    iso_variant(data)
    lead_variant(data)


DATASHEET = ("Vernier TDC",
             f"A START line and a STOP line of non-inverting stages of two `{netlist.CELL}` (14 units) "
             f"each: {netlist.LEAD} lead-in stages, each with a dummy early-late flip-flop, then the "
             f"offset flip-flop, {netlist.STAGES} measuring stages and a load stage; the START line's inverter "
             f"outputs carry {netlist.DLOAD} gate-load units (td1), so LSB = td1 - td2; the same SR "
             "flip-flop as early-late detector, clocked by the STOP line; the same decoder. Netlist "
             "`tdc_vernier/tdc_vernier.sp` (generated by `tdc_vernier/netlist.py`), benches "
             "`tdc_vernier/bench.py` on the shared `overtake_tdc/tdc_bench.py`.")


def main(argv=None):
    tdc_flow.cli(design, argv, __doc__, variants, DATASHEET)


if __name__ == "__main__":
    main()
