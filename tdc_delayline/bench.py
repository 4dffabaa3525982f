"""Benches of the delay-line TDC: the shared TDC benches (overtake_tdc/tdc_bench.py,
tdc_flow.py) on this netlist, plus its two variants -- the planted oversized-inverter fault
and the dummy input inverter.

    python -m tdc_delayline.bench [--scope ci|full] [--no-literal]
    python -m tdc_delayline.bench --jitter-long     # rewrites jitter_long.json (24 noise runs per extreme corner)
"""
from __future__ import annotations

import sys
from pathlib import Path

from overtake_tdc import kit, results, runner, tdc_bench, tdc_flow, tdc_jitter

from . import netlist

REFERENCE = Path(__file__).resolve().parent / "reference_tt.json"
JITTER_LONG = Path(__file__).resolve().parent / "jitter_long.json"   # committed long-form jitter
BLOCK = "tdc_delayline"
REFERENCE_TOL = 0.3e-12    # midpoint within 0.006 LSB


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
                            noisy_nodes=netlist.stage_outputs(dummy), span=(-150e-12, 750e-12), settle=1.0e-9, literal_tol=REFERENCE_TOL,
                            reference=None if (dummy or oversize) else REFERENCE)


FAULT = (8, 4)     # stage 8 drawn 4x wide: a real sizing error, not an ideal element


def fault_figures(corner=None) -> dict:
    """Composite transfer of the planted-fault netlist, stored as block `tdc_delayline_fault`
    so the checker can be run on it."""
    c = corner or kit.TYPICAL[0]
    d = design(oversize=FAULT, block=f"{BLOCK}_fault")
    figs = tdc_flow.transfer(d, [c])[c.name]
    results.write(d.block, "transfer", c.name, figs)
    return figs


def dummy_comparison(corners=None) -> dict:
    """Plain line against the variant with a dummy inverter in front of both lines (the
    thesis's sec. 5.1.6): first-stage delay, DNL, INL, offset, power per corner."""
    cs = list(corners or kit.corners("ci"))
    out = {}
    for tag, d in (("plain", design()), ("dummy", design(dummy=True, block=f"{BLOCK}_dummy"))):
        tr = tdc_flow.transfer(d, cs)
        pw = tdc_flow.power_and_conversion(d, cs)
        for c in cs:
            f = tr[c.name]
            out.setdefault(c.name, {})[tag] = {
                "first_stage_ps": f["transitions_ps"][0] - f["ofs_transition_ps"],
                "lsb_ps": f["lsb_ps"], "dnl_max_lsb": f["dnl_max_lsb"], "inl_max_lsb": f["inl_max_lsb"],
                "offset_ps": f["offset_ps"], "power_uw": pw[c.name]["power_uw"]}
    return out


def variants(data: dict) -> None:
    data["fault"] = {"stage": FAULT[0], "factor": FAULT[1], "typical": fault_figures()}
    data["dummy"] = dummy_comparison(kit.corners("ci"))


def jitter_long() -> dict:
    """The long form's jitter (24 runs at every extreme corner), written to JITTER_LONG: the
    figures CI holds its own runs against (tests/test_tdc_jitter.py)."""
    d = design()
    sc = tdc_flow.SCOPES["full"]
    figs = tdc_flow.jitter(d, sc.jitter_corners, sc.jitter_seeds, sc.jitter_nt)
    return tdc_jitter.write_long(JITTER_LONG, figs, tdc_flow.fingerprint(d), sc.jitter_nt)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if "--jitter-long" in argv:   # before the shared command line, which does not know it
        data = jitter_long()
        print(f"wrote {JITTER_LONG} ({', '.join(data['corners'])})")
        return
    tdc_flow.cli(design, argv, __doc__, variants)


if __name__ == "__main__":
    main()
