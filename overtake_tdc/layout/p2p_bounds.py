"""The bounds of the point-to-point resistance check, derived from the design (spec/tdc.yaml
gates `tdc_*.clock_spread_ohm`, `tdc_*.stage_supply_spread_ohm`), and the bench that measures
the stage's supply sensitivity and peak current they rest on.

Budget: wire resistance may cost each TDC at most FRACTION = 0.02 LSB through the clock and
0.02 LSB through the supply, at the TDC's smallest LSB (the DNL and INL limits are 0.25 LSB;
the first milestone's mismatch model takes 0.167 LSB of the DNL at the 99th percentile for the
Vernier, docs/milestone1.md; the C-only extracted view holds the wires' capacitance already).

* **Clock spread** (`clock_spread_ohm`): a flip-flop whose clock path has dR more resistance
  than another's is clocked later by at most dR x C, C the load that resistance charges. For
  the delay line's H-tree any segment may carry the difference: C is the whole clock net (16
  flip-flops' clock inputs and the tree's wire); for the Vernier each flip-flop has its own
  riser from its STOP tap: C is one flip-flop's clock input and that tap net's wire. So
  dR <= FRACTION x LSB_min / C.
* **Stage supply spread** (`stage_supply_spread_ohm`): a stage whose source contacts sit R
  from the supply pin sees its supply move by at most I_peak x R while it switches (its whole
  peak current held for the whole edge: the conservative current model) and its delay grows
  by s x td x I_peak x R, with s the relative delay change per volt of its own supply (the
  bench below: one stage of a fan-out-1 chain on its own supply, 50 mV lower vdd or higher
  vss) and td the stage's delay in the TDC (the delay line: tap to tap; the Vernier: half the
  START line's position delay, its slower inverter: of a position's two inverters one carries
  the measured edge on each rail). What every stage of a line sees alike moves every stage's
  delay alike: the LSB, not the DNL or INL (the RC view's simulation judges it against the LSB
  row; the check reports the largest resistance and the delay change it predicts as a
  cross-check). DNL and INL see how R varies from stage to stage along a line, and the
  transitions of both TDCs are running sums of stage delays: a ramp along a line accumulates.
  For a linear ramp of spread dR over a line's N = 15 measuring stages the INL peaks at
  ACCUMULATION = (N - 1)/8 = 1.75 times the delay change dR makes at the end of the ramp
  (`accumulation()`: the project's endpoint-fit INL of such a ramp, in numpy; the DNL peaks
  at 0.46 times it; the continuous estimate N/8 is 1.875; a step at mid-line of the same
  spread gives 3.43). So dR <= FRACTION x LSB / (s x td x I_peak) / ACCUMULATION, the smallest
  over the CI corners and both rails.

Numbers (`python -m overtake_tdc.layout.p2p_bounds` runs the bench and prints them; the stored
inputs are SENSITIVITY and BOUND_INPUTS below; LSB and td from the committed post-layout runs
tdc_*/postlayout.json; the flip-flop's clock input from the kit probe sizing/device_params.csv):

    clock spread, delay line: 0.02 x 18.983 ps / (16 x 15.84 fF + 145.9 fF wire) = 0.951 -> 0.95 ohm
    clock spread, Vernier:    0.02 x 6.772 ps / (15.84 fF + 18.13 fF wire)        = 3.987 -> 3.9 ohm
    stage supply spread, delay line (dinv6, ff_1p32_m40, vss):
        0.02 x 18.983 ps / (1.989 /V x 21.26 ps x 2.470 mA) / 1.75 = 3.636 / 1.75  = 2.078 -> 2.0 ohm
    stage supply spread, Vernier (dinv14, ff_1p32_m40, vss):
        0.02 x 6.772 ps / (1.989 /V x 24.20 ps x 5.763 mA) / 1.75  = 0.4883 / 1.75 = 0.2790 -> 0.27 ohm

The other corners and the vdd rail give larger bounds (docs/p2p-resistance.md has the table).
"""
from __future__ import annotations

import argparse
import csv
import json
import sys
from pathlib import Path

import numpy as np

from .. import deck, kit, measure, runner, tdc
from . import p2p_targets

REPO = Path(__file__).resolve().parents[2]
FRACTION = 0.02        # LSB of DNL that each of clock skew and supply drop may cost
DV = 0.05              # V: the supply step of the sensitivity bench
STAGES, MID = 9, 4     # chain of the sensitivity bench; stage MID on its own supply
CELL_OF = {"tdc_delayline": "dinv6", "tdc_vernier": "dinv14"}
N_STAGES = 15          # measuring stages of a line: tap 0 to tap 15, the 15 transitions of 16 codes

# Inputs as measured (docs/p2p-resistance.md names the runs): the clock nets' wire capacitance
# from the C-only extraction (pex.extract) of the layouts at commit 7c5783b (clk; of the Vernier's
# STOP tap nets lp0, p0, p5, p15 the largest, p5), and the sensitivity bench (`python -m overtake_tdc.layout.p2p_bounds`):
# cell -> corner -> (s_vdd, s_vss in 1/V, peak current from vdd, into vss in A). The gates in
# spec/tdc.yaml are `gates()` of these, rounded down to two significant digits.
BOUND_INPUTS = {
    "tdc_delayline": {"clock_wire_fF": 145.926, "flops_on_net": 16},
    "tdc_vernier": {"clock_wire_fF": 18.131, "flops_on_net": 1},
}
SENSITIVITY = {
    "dinv6": {
        "tt_1p20_27": (2.2094, 2.2606, 1.3230e-03, 1.4678e-03),
        "ss_1p08_120": (2.5827, 2.5747, 7.4528e-04, 8.0873e-04),
        "ff_1p32_m40": (1.9234, 1.9887, 2.2537e-03, 2.4699e-03),
        "sf_1p08_m40": (2.5691, 2.8785, 1.1031e-03, 1.0128e-03),
        "fs_1p08_m40": (2.8818, 2.6879, 9.0949e-04, 1.1178e-03),
    },
    "dinv14": {
        "tt_1p20_27": (2.2094, 2.2606, 3.0871e-03, 3.4248e-03),
        "ss_1p08_120": (2.5827, 2.5747, 1.7390e-03, 1.8870e-03),
        "ff_1p32_m40": (1.9234, 1.9887, 5.2586e-03, 5.7631e-03),
        "sf_1p08_m40": (2.5691, 2.8785, 2.5740e-03, 2.3631e-03),
        "fs_1p08_m40": (2.8818, 2.6879, 2.1221e-03, 2.6081e-03),
    },
}


def stored_sensitivity(cell: str) -> dict[str, dict]:
    return {c: dict(zip(("s_vdd", "s_vss", "i_vdd", "i_vss"), v)) for c, v in SENSITIVITY[cell].items()}


def gates() -> dict[str, float]:
    """The gate values the stored inputs give (spec/tdc.yaml holds these)."""
    out = {}
    for block, cell in CELL_OF.items():
        d = derive(block, stored_sensitivity(cell), **BOUND_INPUTS[block])
        out[f"{block}.clock_spread_ohm"] = round_down(d["clock_spread_ohm"])
        out[f"{block}.stage_supply_spread_ohm"] = round_down(d["stage_supply_spread_ohm"])
    return out


def skew_bound_ohm(lsb_ps: float, c_fF: float, fraction: float = FRACTION) -> float:
    """Largest resistance difference between two flip-flops' clock paths: dR x C <= fraction x LSB."""
    return fraction * lsb_ps * 1e-12 / (c_fF * 1e-15)


def _positive(*arrays) -> list[np.ndarray]:
    out = [np.asarray(x, float) for x in arrays]
    if any(x.size == 0 or not np.all(np.isfinite(x)) or np.any(x == 0) for x in out):
        raise ValueError(f"a bound needs finite, non-zero inputs: {arrays}")
    return out


def supply_bound_ohm(lsb_ps, td_ps, s_per_v, i_peak_a, fraction: float = FRACTION) -> float:
    """Resistance from a supply pin to one stage that changes its delay by `fraction` LSB, the
    worst of the cases given (arrays over corners and rails): s x td x I_peak x R = fraction x LSB."""
    lsb, td, s, i = _positive(lsb_ps, td_ps, s_per_v, i_peak_a)
    return float(np.min(fraction * np.abs(lsb) / (np.abs(s) * np.abs(td) * np.abs(i))))


def accumulation(profile=None, n: int = N_STAGES) -> float:
    """Peak |INL| (the project's endpoint fit, measure.from_transitions) per unit of stage delay
    spread along a line whose n stages' delay errors follow `profile` (default: a linear ramp):
    the transitions are the running sums of the stage delays. Errors 1e-6 of a stage delay:
    the linear regime. A ramp gives (n - 1)/8, 1.75 for 15 stages."""
    p = np.linspace(0.0, 1.0, n) if profile is None else np.asarray(profile, float)
    if p.shape != (n,) or not np.all(np.isfinite(p)) or np.ptp(p) <= 0:
        raise ValueError(f"a profile of {n} finite stage errors that vary, not {profile!r}")
    e = 1e-6
    fig = measure.from_transitions(np.cumsum(1.0 + e * (p - p.min()) / np.ptp(p)), n_codes=n + 1)
    return fig.inl_max_lsb / e


def spread_bound_ohm(lsb_ps, td_ps, s_per_v, i_peak_a, fraction: float = FRACTION) -> float:
    """Largest spread of the supply resistance over a line's stages: a linear ramp of it keeps
    the INL it accumulates within `fraction` LSB (the per-stage bound over `accumulation()`)."""
    return supply_bound_ohm(lsb_ps, td_ps, s_per_v, i_peak_a, fraction) / accumulation()


def lsb_per_ohm(block: str, sens: dict[str, dict] | None = None) -> dict[str, tuple[str, float]]:
    """rail -> (corner, LSB per ohm): the delay change of one stage per ohm of supply resistance,
    s x td x I_peak / LSB (the same model as the gate), at the CI corner where it is largest."""
    sens = sens or stored_sensitivity(CELL_OF[block])
    lsb, td = lsb_ps(block), stage_delay_ps(block)
    out = {}
    for rail in p2p_targets.SUPPLIES:
        per = {c.name: abs(sens[c.name][f"s_{rail}"] * td[c.name] * sens[c.name][f"i_{rail}"]) / lsb[c.name]
               for c in kit.corners("ci")}
        worst = max(per, key=per.get)
        out[rail] = (worst, per[worst])
    return out


def model_inl_lsb(ohm_by_stage, lsb_per_ohm_: float) -> float:
    """Peak |INL| (LSB) the model predicts from a line's measured resistances, stage 1..N in
    order (a stage's delay moved by lsb_per_ohm_ x R LSB; nominal stages one LSB long: the
    delay line's; a Vernier position's error in its own LSB, the same thing)."""
    r = np.asarray(ohm_by_stage, float)
    if r.ndim != 1 or len(r) < 3 or not np.all(np.isfinite(r)):
        raise ValueError(f"a line's resistances, stage by stage: {ohm_by_stage!r}")
    return measure.from_transitions(np.cumsum(1.0 + lsb_per_ohm_ * r), n_codes=len(r) + 1).inl_max_lsb


def round_down(x: float, digits: int = 2) -> float:
    """A gate value from a derived bound: two significant digits, never above the bound."""
    e = int(np.floor(np.log10(x))) - digits + 1
    return round(float(np.floor(x / 10.0 ** e) * 10.0 ** e), max(0, -e))


# ------------------------------------------------------------------ the kit's gate capacitance
def gate_c_fF(devices, corners) -> float:
    """Gate capacitance of devices [(model, W um)] from the kit probe (cgg_avg per um at W = 1 um),
    the largest over `corners`."""
    rows = list(csv.DictReader(open(REPO / "sizing" / "device_params.csv")))
    best = 0.0
    for c in corners:
        per = {r["dev"]: float(r["cgg_avg"]) * 1e15 for r in rows
               if r["corner"] == c.name and float(r["w_um"]) == 1.0}
        if set(per) != {"n", "p"}:
            raise ValueError(f"sizing/device_params.csv has no W = 1 um row of both devices at {c.name}")
        best = max(best, sum(per["p" if "pmos" in m else "n"] * w for m, w in devices))
    return best


def flop_clock_c_fF(corners) -> float:
    """One flip-flop's clock input: its devices gated by clk (srff.sp), at the kit's largest cgg."""
    sig = p2p_targets.cell_signature(p2p_targets.FLOP, "clk")
    return gate_c_fF([(m, w) for (m, w, _), n in sig.items() for _ in range(n)], corners)


# ------------------------------------------------------------------ the sensitivity bench
def supply_deck(c: kit.Corner, cell: str, dvdd: float = 0.0, dvss: float = 0.0) -> str:
    stages = "\n".join(f"X{i} n{i} n{i + 1} {'vddm vssm' if i == MID else 'vdd 0'} {cell}" for i in range(STAGES))
    body = (deck.include(tdc.CELL_NETLISTS[0]) + "Vdd vdd 0 {vdd}\n"
            f"Vdm vddm 0 {{vdd - {dvdd:g}}}\nVsm vssm 0 {dvss:g}\n"
            "Vin n0 0 pulse(0 {vdd} 100p 20p 20p 1n 2n)\n" + stages)
    h = f"{c.vdd / 2:g}"
    cmds = f"""
tran 1p 2.2n
meas tran tphl trig v(n{MID}) val={h} rise=1 targ v(n{MID + 1}) val={h} fall=1
meas tran tplh trig v(n{MID}) val={h} fall=1 targ v(n{MID + 1}) val={h} rise=1
meas tran idd min i(vdm) from=50p to=2.2n
meas tran iss max i(vsm) from=50p to=2.2n
"""
    return deck.build(c, body, cmds, title=f"{cell} stage on its own supply")


def sensitivity(cell: str, corners) -> dict[str, dict]:
    """corner -> s_vdd, s_vss (relative delay change per volt of the stage's own supply moved
    against it, the worse edge), i_vdd, i_vss (peak current, A)."""
    cases = {"nom": (0.0, 0.0), "vdd": (DV, 0.0), "vss": (0.0, DV)}
    jobs = [runner.Job("p2p_bounds", f"supply_{cell}", c.name, supply_deck(c, cell, *v),
                       ("tphl", "tplh", "idd", "iss"), point=k) for c in corners for k, v in cases.items()]
    res = {(r.job.corner, r.job.point): r for r in runner.run(jobs, progress=False)}
    out = {}
    for c in corners:
        nom = res[(c.name, "nom")]
        td = np.array([nom["tphl"], nom["tplh"]])
        rel = {k: np.max((np.array([res[(c.name, k)]["tphl"], res[(c.name, k)]["tplh"]]) - td) / td) / DV
               for k in ("vdd", "vss")}
        out[c.name] = {"s_vdd": float(rel["vdd"]), "s_vss": float(rel["vss"]),
                       "i_vdd": float(-nom["idd"]), "i_vss": float(nom["iss"]),
                       "tphl_ps": float(nom["tphl"] * 1e12), "tplh_ps": float(nom["tplh"] * 1e12)}
    return out


def stage_delay_ps(block: str) -> dict[str, float]:
    """The stage delay inside the TDC per CI corner (committed post-layout run): the delay
    line's tap-to-tap time, the Vernier START line's position delay over its two inverters;
    the larger of schematic and extracted."""
    d = json.loads((REPO / block / "postlayout.json").read_text())["corners"]
    per = 1 if block == "tdc_delayline" else 2
    return {c: max(float(np.mean(np.diff(v[k]["x_ps"]))) / per for k in ("pre", "post")) for c, v in d.items()}


def lsb_ps(block: str) -> dict[str, float]:
    """The TDC's LSB per CI corner, the smaller of schematic and extracted (postlayout.json)."""
    d = json.loads((REPO / block / "postlayout.json").read_text())["corners"]
    return {c: min(float(v[k]["lsb_ps"]) for k in ("pre", "post")) for c, v in d.items()}


def derive(block: str, sens: dict[str, dict], clock_wire_fF: float, flops_on_net: int) -> dict:
    corners = kit.corners("ci")
    lsb, td = lsb_ps(block), stage_delay_ps(block)
    names = [c.name for c in corners]
    c_ff = flop_clock_c_fF(corners)
    c_clk = flops_on_net * c_ff + clock_wire_fF
    lsb_min = min(lsb[n] for n in names)
    rows = [(lsb[n], td[n], sens[n][f"s_{r}"], sens[n][f"i_{r}"]) for n in names for r in ("vdd", "vss")]
    return {"lsb_min_ps": lsb_min, "flop_clock_c_fF": c_ff, "clock_c_fF": c_clk,
            "clock_spread_ohm": skew_bound_ohm(lsb_min, c_clk),
            "stage_ohm": supply_bound_ohm(*zip(*rows)), "accumulation": accumulation(),
            "stage_supply_spread_ohm": spread_bound_ohm(*zip(*rows)),
            "lsb_ps": lsb, "td_ps": td}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.parse_args(argv)
    corners = kit.corners("ci")
    for block, cell in CELL_OF.items():
        sens = sensitivity(cell, corners)
        print(f"{block} ({cell}): stage on its own supply, fan-out-1 chain, DV = {DV * 1e3:g} mV")
        print("  corner        tpHL/tpLH (ps)  s_vdd (1/V)  s_vss (1/V)  I_pk vdd/vss (mA)  td in TDC (ps)  LSB (ps)")
        d = derive(block, sens, BOUND_INPUTS[block]["clock_wire_fF"], BOUND_INPUTS[block]["flops_on_net"])
        for c in corners:
            s = sens[c.name]
            print(f"  {c.name:13s} {s['tphl_ps']:6.2f}/{s['tplh_ps']:6.2f}  {s['s_vdd']:11.4f}  {s['s_vss']:11.4f}"
                  f"  {s['i_vdd'] * 1e3:7.3f}/{s['i_vss'] * 1e3:7.3f}  {d['td_ps'][c.name]:14.2f}  {d['lsb_ps'][c.name]:8.3f}")
        print(f"  flip-flop clock input {d['flop_clock_c_fF']:.2f} fF; clock load {d['clock_c_fF']:.1f} fF; "
              f"LSB_min {d['lsb_min_ps']:.3f} ps")
        print(f"  clock_spread_ohm bound {d['clock_spread_ohm']:.4f} (gate {round_down(d['clock_spread_ohm'])}); "
              f"one stage {d['stage_ohm']:.4f} ohm / accumulation {d['accumulation']:.4f}: stage_supply_spread_ohm "
              f"bound {d['stage_supply_spread_ohm']:.4f} (gate {round_down(d['stage_supply_spread_ohm'])})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
