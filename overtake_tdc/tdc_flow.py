"""Characterise one TDC design: every bench of the specification at a scope, figures stored
under build/results/<block>/ for the checker, and the data its datasheet is written from.

Short form (scope 'ci'): composite transfer at typical + extremes, 20 Monte Carlo seeds at
typical, power, conversion time and jitter at the same corners, and the literal bisection at
typical as the check of the composite form. Long form ('full'): all 45 corners, 200 seeds at
typical and at the slowest extreme, literal bisection at typical and the extremes.
"""
from __future__ import annotations

import time
from dataclasses import dataclass

import numpy as np

from . import kit, results, runner
from . import tdc_bench as tb

MC_SEED0 = 1
JITTER_NT = 2e-12     # trnoise step: 1/(4 NT) = 125 GHz, above any edge's band


@dataclass
class Scope:
    name: str
    corners: tuple
    mc_corners: tuple
    mc_samples: int
    literal_corners: tuple
    jitter_periods: int


SCOPES = {
    "ci": Scope("ci", kit.corners("ci"), kit.corners("typical"), 20, kit.corners("typical"), 12),
    "full": Scope("full", kit.corners("full"), kit.corners("tt_1p20_27,ss_1p08_120"), 200,
                  kit.corners("ci"), 40),
}


def _flop_offsets(corners):
    from cells.srff import bench as srff   # the flop's own benches: cached runs are shared
    return srff.offsets(corners)


def _flop_sigma(c, samples):
    from cells.srff import bench as srff
    return srff.offset_sigma(c, samples)


def _noise_psd(corners):
    from cells.inverter import noise
    return {c.name: {cell: noise.noise_psd(c, cell)["s_i"] for cell in ("dinv6", "dinv14")} for c in corners}


def transfer(d: tb.Design, corners) -> dict:
    """Composite transfer figures per corner (one transient each)."""
    phi = _flop_offsets(corners)
    res = runner.run([tb.taps_job(d, c) for c in corners])
    out = {}
    for c, r in zip(corners, res):
        x, ck = tb.tap_times(r)
        t = tb.composite_transitions(x, ck, phi[c.name])
        figs = tb.figures(t, ofs_transition_s=(x - ck + phi[c.name])[0])
        figs["phi_ps"] = phi[c.name] * 1e12
        out[c.name] = figs
    return out


def monte_carlo(d: tb.Design, c, samples: int) -> list[dict]:
    phi = _flop_offsets([c])[c.name]
    sig = _flop_sigma(c, min(samples, 200))
    seeds = range(MC_SEED0, MC_SEED0 + samples)
    res = runner.run([tb.taps_job(d, c, bench="taps_mc", seed=s) for s in seeds])
    out = []
    for s, r in zip(seeds, res):
        x, ck = tb.tap_times(r)
        # each flop's own threshold mismatch: independent devices, the flop's measured sigma
        dphi = np.random.default_rng(s).normal(0.0, sig, tb.N_CODES)
        f = tb.figures(tb.composite_transitions(x, ck, phi + dphi))
        f["seed"] = s
        out.append(f)
    return out


def power_and_conversion(d: tb.Design, corners, lsb: dict[str, float]) -> dict:
    jobs, conv = [], []
    for c in corners:
        mid = d.span[0] + 0.5 * (d.span[1] - d.span[0])
        jobs.append(tb.power_job(d, c, mid))
        lo, hi = d.span
        for a, b in ((lo, hi), (hi, lo)):
            conv.append((c, tb.conversion_job(d, c, a, b)))
    pres = runner.run(jobs)
    cres = runner.run([j for _, j in conv])
    out = {c.name: {"power_uw": -r["idut"] * c.vdd * 1e6} for c, r in zip(corners, pres)}
    for (c, _), r in zip(conv, cres):
        t = tb.conversion_time(r, c.vdd) * 1e9
        out[c.name]["conversion_ns"] = max(out[c.name].get("conversion_ns", 0.0), t)
    return out


def jitter(d: tb.Design, corners, periods: int) -> dict:
    psd = _noise_psd(corners)
    res = runner.run([tb.taps_job(d, c, bench="jitter", periods=periods, noise_s_i=psd[c.name],
                                  nt=JITTER_NT, period=tb.JITTER_PERIOD) for c in corners])
    out = {}
    for c, r in zip(corners, res):
        ts = np.array([tb.composite_transitions(*tb.tap_times(r, p), 0.0) for p in range(periods)])
        sig = ts.std(axis=0, ddof=1)
        out[c.name] = {"jitter_rms_ps": float(sig[-1] * 1e12), "jitter_first_ps": float(sig[0] * 1e12),
                       "periods": periods}
    return out


def literal_check(d: tb.Design, c, composite: dict, tol: float = 0.2e-12) -> dict:
    """Literal bisection of all 15 transitions; agreement with the composite form in LSB."""
    lit = tb.literal_transitions(d, c, tol, *d.span)
    figs = tb.figures(lit["transitions_s"])
    comp = np.array(composite["transitions_ps"])
    diff = (np.array(lit["transitions_s"]) * 1e12 - comp)
    # the composite's absolute offset depends on the flop threshold taken from the cell
    # bench; LSB and linearity depend on differences only: compare after removing the mean
    rel = (diff - diff.mean()) / figs["lsb_ps"]
    return {"literal": figs, "runs": lit["runs"], "reversals": lit["reversals"],
            "mean_shift_ps": float(diff.mean()), "max_rel_diff_lsb": float(np.max(np.abs(rel))),
            "tol_ps": tol * 1e12}


def characterise(d: tb.Design, scope: str = "ci", literal: bool = True) -> dict:
    sc = SCOPES[scope]
    t0 = time.monotonic()
    data = {"scope": scope, "transfer": transfer(d, sc.corners)}
    lsb = {n: f["lsb_ps"] for n, f in data["transfer"].items()}
    pc = power_and_conversion(d, sc.corners, lsb)
    jit = jitter(d, kit.corners("ci"), sc.jitter_periods)
    for name, f in data["transfer"].items():
        results.write(d.block, "transfer", name, f)
        results.write(d.block, "power", name, {"power_uw": pc[name]["power_uw"]})
        results.write(d.block, "conversion", name, {"conversion_ns": pc[name]["conversion_ns"]})
    for name, j in jit.items():
        results.write(d.block, "jitter", name, j)
    data["power_conversion"], data["jitter"] = pc, jit
    data["mc"] = {}
    for c in sc.mc_corners:
        samples = monte_carlo(d, c, sc.mc_samples)
        results.write_mc(d.block, "transfer", c.name, samples, MC_SEED0)
        data["mc"][c.name] = samples
    if literal:
        data["literal"] = {c.name: literal_check(d, c, data["transfer"][c.name]) for c in sc.literal_corners}
    data["wall_s"] = time.monotonic() - t0
    return data
