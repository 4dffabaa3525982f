"""Benches of the clocked SR flip-flop (srff.sp).

Each deck runs two clock cycles (2 ns period): the first leaves a known previous decision
(`prev`), the second samples complementary inputs d/db that cross `lead` seconds before the
clock edge (negative: after it). Inputs and clock reach the flop through two delay-line
inverters each, so the edges have the slopes of the TDC. The decision is read twice -- just
after the edge and just before the next one -- and a mid-rail level or a late change is an
error, never a code (kit-notes).

Benches: decision threshold and offset (bisection), its Monte Carlo sigma, state dependence
(threshold after a 0 vs after a 1), clock-to-decision delay against input lead and the
metastability time constant it gives.
"""
from __future__ import annotations

import argparse
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from overtake_tdc import deck, kit, runner, staircase

HERE = Path(__file__).resolve().parent
CELLS = HERE.parent
BLOCK = "srff"
NETLIST = HERE / "srff.sp"   # a bench may be pointed at an extracted netlist instead
T_CLK = 2.5e-9         # source time of the measured (second) clock edge
PERIOD = 2e-9
LEAD_RANGE = 40e-12    # search +-40 ps around the clock edge
T_EARLY = 0.6e-9       # first read, after the edge (clock still high)
T_LATE = 1.9e-9        # second read, just before the next edge (clock low since 1 ns)
TSTEP = "5p"           # print step; the time-step control (reltol 1e-4, trtol 1) sets accuracy


class FlopError(RuntimeError):
    """The flip-flop gave no clean decision (mid-rail or changed after the first read)."""


BODY = """
Vdd vdd 0 {{vdd}}
Vck ck0 0 pulse(0 {{vdd}} {t1} 20p 20p {thigh} {period})
Xc1 ck0 ck1 vdd 0 dinv6
Xc2 ck1 clk vdd 0 dinv6
Vd d0 0 pwl({pwl_d})
Vdb db0 0 pwl({pwl_db})
Xd1 d0 d1 vdd 0 dinv6
Xd2 d1 d vdd 0 dinv6
Xe1 db0 db1 vdd 0 dinv6
Xe2 db1 db vdd 0 dinv6
XFF d db clk q qb vdd 0 srff
* the decoder input and wire the outputs drive in the TDC
Xlq q nq vdd 0 dinv_unit
Xlqb qb nqb vdd 0 dinv_unit
"""

CONTROL = """
tran {tstep} {tstop}
meas tran tclk when v(clk)={half} rise=2
meas tran tx when v(d)=v(db) rise=1
meas tran q_early find v(q) at={t_early}
meas tran s_early find v(xff.s) at={t_early}
meas tran r_early find v(xff.r) at={t_early}
meas tran q_late find v(q) at={t_late}
meas tran qb_late find v(qb) at={t_late}
meas tran tdec when v(xff.s)={half} rise=1 from={t_from}
meas tran tdec_r when v(xff.r)={half} rise=1 from={t_from}
"""
MEASURES = ("tclk", "tx", "q_early", "s_early", "r_early", "q_late", "qb_late")
OPTIONAL = ("tdec", "tdec_r")


def _pwl(points) -> str:
    return " ".join(f"{t:.6e} {v}" for t, v in points)


def deck_text(c: kit.Corner, lead: float, prev: int, mismatch: bool = False, seed: int | None = None,
              netlist: Path = NETLIST) -> str:
    """d rises (db falls) at the source `lead` s before the second clock edge; in the first
    cycle d is steady at `prev` so the flop starts from that decision."""
    v = c.vdd
    t_event = T_CLK - lead
    t1 = T_CLK - PERIOD
    r = 20e-12
    if prev:
        d = [(0, v), (t1 + 0.5e-9, v), (t1 + 0.5e-9 + r, 0), (t_event, 0), (t_event + r, v)]
    else:
        d = [(0, 0), (t_event, 0), (t_event + r, v)]
    db = [(t, v - x) for t, x in d]
    body = (deck.include(CELLS / "inverter" / "inverter.sp") + deck.include(netlist)
            + BODY.format(t1=t1, thigh=PERIOD / 2 - r, period=PERIOD, pwl_d=_pwl(d), pwl_db=_pwl(db)))
    cmds = CONTROL.format(tstep=TSTEP, tstop=T_CLK + T_LATE + 0.05e-9, half=v / 2, t_early=T_CLK + T_EARLY,
                          t_late=T_CLK + T_LATE, t_from=T_CLK - 0.2e-9)
    return deck.build(c, body, cmds, title=f"srff lead={lead * 1e12:.3f}ps prev={prev}",
                      mismatch=mismatch, seed=seed)


def job(c: kit.Corner, lead: float, prev: int, bench: str, seed: int | None = None,
        netlist: Path = NETLIST) -> runner.Job:
    tag = f"prev{prev}_lead{lead * 1e12:+.4f}ps" + (f"_s{seed}" if seed is not None else "")
    return runner.Job(BLOCK, bench, c.name, deck_text(c, lead, prev, seed is not None, seed, netlist),
                      MEASURES, point=tag, optional=OPTIONAL)


def decision(r: runner.Result, vdd: float) -> int:
    """0/1 from the read just before the next edge, which must be clean. Near the threshold
    the sense amplifier may still be undecided at the early read (both of its buffered outputs
    low): slow, but legitimate. What is an error is a decision already taken at the early read
    (one output high) that the held output later contradicts -- the late change the
    kit-notes warn of -- or any mid-rail level at the late read."""
    l, lb = r["q_late"], r["qb_late"]
    for name, x in (("q before the next edge", l), ("qb before the next edge", lb)):
        if 0.2 * vdd < x < 0.8 * vdd:
            raise FlopError(f"{r.job.deck_path}: {name} at mid-rail ({x:.3f} V)")
    if (l > vdd / 2) == (lb > vdd / 2):
        raise FlopError(f"{r.job.deck_path}: q and qb equal ({l:.2f}, {lb:.2f} V)")
    code = int(l > vdd / 2)
    s_hi, r_hi = r["s_early"] > 0.8 * vdd, r["r_early"] > 0.8 * vdd
    if (s_hi and r_hi) or (s_hi and code == 0) or (r_hi and code == 1):
        raise FlopError(f"{r.job.deck_path}: decision changed after the edge (s {r['s_early']:.2f}, "
                        f"r {r['r_early']:.2f} V early; q {l:.2f} V late)")
    return code


@dataclass
class Threshold:
    corner: str
    prev: int
    seed: int | None
    lead_ps: float          # source lead at the threshold
    offset_ps: float        # lead of the d/db crossing before the clock edge at the flop pins
    bracket_ps: float


def thresholds(c: kit.Corner, prevs=(0,), seeds=(None,), tol: float = 0.02e-12,
               bench: str = "threshold", netlist: Path = NETLIST) -> list[Threshold]:
    """Decision threshold by bisection for each previous state and Monte Carlo seed."""
    stairs = []
    for prev in prevs:
        for seed in seeds:
            stairs.append(staircase.Staircase(
                key=f"{prev}_{seed}", levels=(1,), lo=-LEAD_RANGE, hi=LEAD_RANGE,
                make_job=lambda x, p=prev, s=seed: job(c, x, p, bench, s, netlist),
                read=lambda r: decision(r, c.vdd)))
    staircase.solve(stairs, tol, coarse=2)
    out = []
    for s, (prev, seed) in zip(stairs, [(p, sd) for p in prevs for sd in seeds]):
        a, b = s.bracket(1)
        res = runner.run([job(c, a, prev, bench, seed, netlist), job(c, b, prev, bench, seed, netlist)],
                         progress=False)
        offset = np.mean([r["tclk"] - r["tx"] for r in res])
        out.append(Threshold(c.name, prev, seed, 0.5 * (a + b) * 1e12, float(offset) * 1e12, (b - a) * 1e12))
    return out


def clk_to_decision(c: kit.Corner, thr_lead: float, offsets_ps=(0.01, 0.03, 0.1, 0.3, 1, 3, 10, 30),
                    bench: str = "clk_to_q", netlist: Path = NETLIST) -> list[dict]:
    """Clock-to-decision delay for leads above and below the threshold (both signs)."""
    leads = [thr_lead + s * o * 1e-12 for o in offsets_ps for s in (+1, -1)]
    res = runner.run([job(c, x, 0 if x > thr_lead else 1, bench, netlist=netlist) for x in leads],
                     progress=False)
    rows = []
    for x, r in zip(leads, res):
        code = decision(r, c.vdd)
        t = r.values.get("tdec" if code else "tdec_r")
        if t is None:
            raise FlopError(f"{r.job.deck_path}: no decision edge found")
        rows.append({"dlead_ps": (x - thr_lead) * 1e12, "code": code,
                     "clk_to_dec_ps": (t - r["tclk"]) * 1e12})
    return rows


def metastability(rows: list[dict], budget_s: float = 1e-9) -> dict:
    """tau from the log-linear part of delay vs |input lead - threshold|, and the window of
    leads whose decision would take longer than `budget_s`."""
    d = np.array([abs(r["dlead_ps"]) for r in rows]) * 1e-12
    t = np.array([r["clk_to_dec_ps"] for r in rows]) * 1e-12
    small = d <= 1.01e-12      # regeneration-dominated region
    slope, icpt = np.polyfit(np.log(d[small]), t[small], 1)
    tau = -slope
    window = 2 * float(np.exp((budget_s - icpt) / slope))
    return {"tau_ps": tau * 1e12, "window_fs_at_budget": window * 1e15,
            "nominal_ps": float(t[~small].min() * 1e12)}
