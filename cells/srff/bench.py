"""Benches of the clocked SR flip-flop (srff.sp).

Each deck runs two clock cycles (2 ns period): the first leaves a known previous decision
(`prev`), the second samples complementary inputs d/db that cross `lead` seconds before the
clock edge (negative: after it). Inputs and clock reach the flop through two delay-line
inverters each, so the edges have the slopes of the TDC. The decision is read twice -- just
after the edge and just before the next one -- and a mid-rail level or a late change is an
error, never a code (the kit notes).

Benches: decision threshold and offset (bisection), its Monte Carlo sigma, state dependence
(threshold after a 0 vs after a 1), clock-to-decision delay against input lead and the
metastability time constant it gives.
"""
from __future__ import annotations

import argparse
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from overtake_tdc import deck, kit, runner, spec, staircase

HERE = Path(__file__).resolve().parent
CELLS = HERE.parent
BLOCK = "srff"
NETLIST = HERE / "srff.sp"   # a bench may be pointed at an extracted netlist instead
PERIOD = 10e-9         # the TDC's 100 MHz: the amplifier has 5 ns (clock high) to decide
T_CLK = 3e-9           # source time of the measured (second) clock edge; the first one, at
                       # 0.5 ns with 1 ns high, only sets the previous decision
LEAD_RANGE = 100e-12   # search +-100 ps around the clock edge (slow corners decide late)
T_EARLY = 0.6e-9       # first read, after the edge (clock still high)
T_LATE = 9.9e-9        # second read, just before the next edge (clock low since 5 ns)
TSTEP = "5p"           # print step; the time-step control (reltol 1e-4, trtol 1) sets accuracy
TMAX = "50p"           # largest internal step: the idle nanoseconds cost little (against
                       # 5p: offsets within 0.01 ps; state dependence moves by ~0.05 ps)


class FlopError(RuntimeError):
    """The flip-flop gave no clean decision (mid-rail or changed after the first read)."""


BODY = """
Vdd vdd 0 {{vdd}}
Vck ck0 0 pwl({pwl_ck})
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
tran {tstep} {tstop} 0 {tmax}
meas tran tclk when v(clk)={half} rise=2
meas tran tx when v(d)=v(db) rise=1
meas tran q_early find v(q) at={t_early}
meas tran q_late find v(q) at={t_late}
meas tran qb_late find v(qb) at={t_late}
meas tran tdec when v(xff.s)={half} rise=1 from={t_from}
meas tran tdec_r when v(xff.r)={half} rise=1 from={t_from}
"""
MEASURES = ("tclk", "tx", "q_early", "q_late", "qb_late")
OPTIONAL = ("tdec", "tdec_r")


def _pwl(points) -> str:
    return " ".join(f"{t:.6e} {v}" for t, v in points)


def deck_text(c: kit.Corner, lead: float, prev: int, mismatch: bool = False, seed: int | None = None,
              netlist: Path = NETLIST) -> str:
    """d rises (db falls) at the source `lead` s before the second clock edge; in the first
    cycle d is steady at `prev` so the flop starts from that decision."""
    v = c.vdd
    t_event = T_CLK - lead
    r = 20e-12
    ck = [(0, 0), (0.5e-9, 0), (0.5e-9 + r, v), (1.5e-9, v), (1.5e-9 + r, 0),
          (T_CLK, 0), (T_CLK + r, v), (T_CLK + PERIOD / 2, v), (T_CLK + PERIOD / 2 + r, 0)]
    if prev:
        d = [(0, v), (1.8e-9, v), (1.8e-9 + r, 0), (t_event, 0), (t_event + r, v)]
    else:
        d = [(0, 0), (t_event, 0), (t_event + r, v)]
    db = [(t, v - x) for t, x in d]
    body = (deck.include(CELLS / "inverter" / "inverter.sp") + deck.include(netlist)
            + BODY.format(pwl_ck=_pwl(ck), pwl_d=_pwl(d), pwl_db=_pwl(db)))
    cmds = CONTROL.format(tstep=TSTEP, tmax=TMAX, tstop=T_CLK + T_LATE + 0.05e-9, half=v / 2, t_early=T_CLK + T_EARLY,
                          t_late=T_CLK + T_LATE, t_from=T_CLK - 0.2e-9)
    return deck.build(c, body, cmds, title=f"srff lead={lead * 1e12:.3f}ps prev={prev}",
                      mismatch=mismatch, seed=seed)


def job(c: kit.Corner, lead: float, prev: int, bench: str, seed: int | None = None,
        netlist: Path = NETLIST) -> runner.Job:
    tag = f"prev{prev}_lead{lead * 1e12:+.4f}ps" + (f"_s{seed}" if seed is not None else "")
    return runner.Job(BLOCK, bench, c.name, deck_text(c, lead, prev, seed is not None, seed, netlist),
                      MEASURES, point=tag, optional=OPTIONAL)


def _row(r: runner.Result, lead: float, centre: float, vdd: float) -> dict:
    """One clock-to-decision point: input lead beyond the threshold, code, decision time."""
    return {"dlead_ps": (lead - centre) * 1e12, "code": decision(r, vdd),
            "clk_to_dec_ps": (amplifier_decision(r)[1] - r["tclk"]) * 1e12}


def decision(r: runner.Result, vdd: float) -> int:
    """0/1 from the read just before the next edge, which must be clean. Near the threshold
    the sense amplifier may still be undecided at the early read (both of its buffered outputs
    low): slow, but legitimate. Errors: a mid-rail level at the late read; an amplifier
    decision that the held output contradicts (a decision lost, or the late change the
    the kit notes warn of)."""
    l, lb = r["q_late"], r["qb_late"]
    for name, x in (("q before the next edge", l), ("qb before the next edge", lb)):
        if 0.2 * vdd < x < 0.8 * vdd:
            raise FlopError(f"{r.job.deck_path}: {name} at mid-rail ({x:.3f} V)")
    if (l > vdd / 2) == (lb > vdd / 2):
        raise FlopError(f"{r.job.deck_path}: q and qb equal ({l:.2f}, {lb:.2f} V)")
    code = int(l > vdd / 2)
    amp = amplifier_decision(r)
    if amp is None:
        raise FlopError(f"{r.job.deck_path}: the amplifier never decided")
    both = "tdec" in r.values and "tdec_r" in r.values
    # Deep in metastability both amplifier outputs may sag past the buffers' threshold
    # before one wins (both s and r pulse); the latch then settles to either code, which
    # is a legitimate outcome so close to the threshold as long as it settles cleanly.
    if not both and amp[0] != code:
        raise FlopError(f"{r.job.deck_path}: the amplifier decided {amp[0]} at "
                        f"{(amp[1] - r['tclk']) * 1e12:.0f} ps but q holds {code}")
    return code


def amplifier_decision(r: runner.Result) -> tuple[int, float] | None:
    """(1 if its d side won else 0, time) of the first buffered amplifier output to rise."""
    ts, tr = r.values.get("tdec"), r.values.get("tdec_r")
    if ts is None and tr is None:
        return None
    if tr is None or (ts is not None and ts < tr):
        return 1, ts
    return 0, tr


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
    staircase.solve(stairs, tol, coarse=8)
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
    return [_row(r, x, thr_lead, c.vdd) for x, r in zip(leads, res)]


def metastability(rows: list[dict], budget_s: float = 3e-9) -> dict:
    """tau from the log-linear part of delay vs |input lead - threshold|, and the window of
    leads whose decision would take longer than `budget_s`. The clock to decision (nominal)
    is the slower of the two decisions (0 and 1) at the largest overdrive: the figure held
    to a maximum. (Until issue 14 it was the faster one, up to 17 % below the slower.)"""
    d = np.array([abs(r["dlead_ps"]) for r in rows]) * 1e-12
    t = np.array([r["clk_to_dec_ps"] for r in rows]) * 1e-12
    small = d <= 1.01e-12      # regeneration-dominated region
    slope, icpt = np.polyfit(np.log(d[small]), t[small], 1)
    tau = -slope
    window = 2 * float(np.exp((budget_s - icpt) / slope))
    big = d >= d.max() * (1 - 1e-9)
    return {"tau_ps": float(tau * 1e12), "window_fs_3ns": window * 1e15,
            "nominal_ps": float(t[big].max() * 1e12), "overdrive_ps": float(d.max() * 1e12)}


# ----------------------------------------------------------------------------- swept bench
# A second bench of the decision threshold, different from the bisection above in how the
# threshold is found and in the input's polarity and history (cells/srff/crosscheck.py; it
# shares the drivers, loads and measured nodes, so it cannot fault those): one transient with
# a train of clock edges; before each edge d toggles at its own lead, rising before one edge and falling
# before the next, so every lead is played with both input polarities (a flop or bench with a
# swapped polarity decides the mirrored case the other way); q is read before the next edge;
# the threshold is read off the literal list of decisions, with no bisection and no staircase.
SWEEP_PERIOD = 3e-9     # 1.5 ns high: the slowest decision near the threshold takes ~0.9 ns;
                        # 1.5 ns low: the precharge time the threshold bench's first cycle gives
SWEEP_T0 = 3e-9         # first sampling edge (source time)
SWEEP_COARSE_PS = tuple(float(x) for x in range(-100, 101, 10))   # the threshold bench's range
SWEEP_FINE_STEP_PS = 1.0


class SweepError(RuntimeError):
    """The swept bench did not give one clean threshold per polarity."""


def sweep_deck(c: kit.Corner, leads_ps, netlist: Path = NETLIST) -> tuple[str, tuple[str, ...], tuple[str, ...]]:
    """Deck, measures and optional measures: each source lead (ps) twice in a row, d rising
    then d falling."""
    v, r, per = c.vdd, 20e-12, SWEEP_PERIOD
    seq = [x * 1e-12 for x in leads_ps for _ in (0, 1)]
    ck, d = [(0, 0)], [(0, 0)]
    for k, lead in enumerate(seq):
        t = SWEEP_T0 + k * per
        ck += [(t, 0), (t + r, v), (t + per / 2, v), (t + per / 2 + r, 0)]
        before, after = (0, v) if k % 2 == 0 else (v, 0)
        d += [(t - lead, before), (t - lead + r, after)]
    db = [(t, v - x) for t, x in d]
    body = (deck.include(CELLS / "inverter" / "inverter.sp") + deck.include(netlist)
            + BODY.format(pwl_ck=_pwl(ck), pwl_d=_pwl(d), pwl_db=_pwl(db)))
    meas, names, optional = [f"tran {TSTEP} {SWEEP_T0 + len(seq) * per:.6e} 0 {TMAX}"], [], []
    for k in range(len(seq)):
        t_edge = SWEEP_T0 + k * per
        t_read = t_edge + per - 0.1e-9
        meas += [f"meas tran tclk{k} when v(clk)={v / 2} rise={k + 1}",
                 f"meas tran tx{k} when v(d)=v(db) cross={k + 1}",
                 f"meas tran q{k} find v(q) at={t_read:.6e}",
                 f"meas tran qb{k} find v(qb) at={t_read:.6e}",
                 # the amplifier's buffered outputs, as the clock-to-decision bench times them
                 f"meas tran ts{k} when v(xff.s)={v / 2} rise=1 from={t_edge - 0.2e-9:.6e} to={t_read:.6e}",
                 f"meas tran tr{k} when v(xff.r)={v / 2} rise=1 from={t_edge - 0.2e-9:.6e} to={t_read:.6e}"]
        names += [f"tclk{k}", f"tx{k}", f"q{k}", f"qb{k}"]
        optional += [f"ts{k}", f"tr{k}"]
    text = deck.build(c, body, "\n".join(meas), title=f"srff swept threshold, {len(seq)} edges")
    return text, tuple(names), tuple(optional)


def sweep_job(c: kit.Corner, leads_ps, point: str, netlist: Path = NETLIST) -> runner.Job:
    text, names, optional = sweep_deck(c, leads_ps, netlist)
    return runner.Job(BLOCK, "sweep", c.name, text, names, point=point, optional=optional)


def sweep_decisions(r: runner.Result, leads_ps, vdd: float) -> list[dict]:
    """Per edge: polarity (+1: d rose), source lead, lead of the d/db crossing before the clock
    at the pins, and whether q took the new value of d. A mid-rail or q = qb read is an error."""
    out = []
    for k in range(2 * len(leads_ps)):
        q, qb = r[f"q{k}"], r[f"qb{k}"]
        for name, x in ((f"q before edge {k + 1}", q), (f"qb before edge {k + 1}", qb)):
            if 0.2 * vdd < x < 0.8 * vdd:
                raise FlopError(f"{r.job.deck_path}: {name} at mid-rail ({x:.3f} V)")
        if (q > vdd / 2) == (qb > vdd / 2):
            raise FlopError(f"{r.job.deck_path}: q and qb equal before edge {k + 1}")
        new = 1 if k % 2 == 0 else 0
        code = int(q > vdd / 2)
        # the amplifier output that rose first this cycle, if any (both may pulse when it
        # hesitates next to the threshold; then the held q is the decision)
        ts, tr = r.values.get(f"ts{k}"), r.values.get(f"tr{k}")
        t_dec = min(x for x in (ts, tr, float("inf")) if x is not None)
        out.append({"polarity": +1 if new else -1, "source_lead_ps": leads_ps[k // 2],
                    "pin_lead_ps": (r[f"tclk{k}"] - r[f"tx{k}"]) * 1e12, "caught": code == new,
                    "code": code, "clk_to_dec_ps": (t_dec - r[f"tclk{k}"]) * 1e12 if t_dec < float("inf") else None})
    return out


def sweep_bracket(points: list[dict], polarity: int, key: str = "pin_lead_ps") -> tuple[float, float]:
    """(largest lead that missed, smallest that caught) for one polarity; the decisions must
    be a clean step (every caught lead above every missed one) with both kinds present."""
    pts = [p for p in points if p["polarity"] == polarity]
    missed = [p[key] for p in pts if not p["caught"]]
    caught = [p[key] for p in pts if p["caught"]]
    what = "d rising" if polarity > 0 else "d falling"
    if not missed or not caught:
        raise SweepError(f"swept threshold, {what}: {len(caught)} of {len(pts)} edges caught the new "
                         f"value; the sweep does not cross the threshold (widen SWEEP_COARSE_PS)")
    if max(missed) >= min(caught):
        raise SweepError(f"swept threshold, {what}: a lead of {max(missed):.2f} ps missed but "
                         f"{min(caught):.2f} ps caught: the decisions are not a clean step")
    return max(missed), min(caught)


def swept_threshold(cs, netlist: Path = NETLIST) -> dict[str, dict]:
    """Per corner: a coarse deck over the threshold bench's whole range (10 ps steps), then a
    fine deck (1 ps steps) across the bracket the coarse one found for either polarity. Both
    decks of all corners go to the runner together, round by round."""
    cs = list(cs)
    coarse = runner.run([sweep_job(c, SWEEP_COARSE_PS, "coarse", netlist) for c in cs], progress=False)
    fine_leads = {}
    for c, r in zip(cs, coarse):
        pts = sweep_decisions(r, SWEEP_COARSE_PS, c.vdd)
        br = [sweep_bracket(pts, s, "source_lead_ps") for s in (+1, -1)]
        lo, hi = min(b[0] for b in br), max(b[1] for b in br)
        n = int(round((hi - lo) / SWEEP_FINE_STEP_PS))
        fine_leads[c.name] = [lo + i * SWEEP_FINE_STEP_PS for i in range(n + 1)]
    fine = runner.run([sweep_job(c, fine_leads[c.name], "fine", netlist) for c in cs], progress=False)
    out = {}
    for c, r, rc in zip(cs, fine, coarse):
        pts = sweep_decisions(r, fine_leads[c.name], c.vdd)
        rising, falling = sweep_bracket(pts, +1), sweep_bracket(pts, -1)
        thr = 0.25 * (sum(rising) + sum(falling))
        every = pts + sweep_decisions(rc, SWEEP_COARSE_PS, c.vdd)
        out[c.name] = {"rising_ps": list(rising), "falling_ps": list(falling), "threshold_ps": thr,
                       "edges": len(every), "cpu_s": float(r.cpu_s + rc.cpu_s),
                       # clock to decision against the overdrive beyond the swept threshold
                       "points": [{"polarity": p["polarity"], "caught": p["caught"], "code": p["code"],
                                   "overdrive_ps": p["pin_lead_ps"] - thr, "clk_to_dec_ps": p["clk_to_dec_ps"]}
                                  for p in sorted(every, key=lambda p: p["pin_lead_ps"])]}
    return out


# ----------------------------------------------------------------------------- characterisation
# The flip-flop's own limits are gates of spec/tdc.yaml (derived in README.md), by figure:
GATES = {"offset_sigma_ps": "srff.offset_sigma_ps", "state_dependence_ps": "srff.state_dependence_ps",
         "nominal_ps": "srff.clk_to_decision_ps", "window_fs_3ns": "srff.window_fs_3ns"}


def gate(figure: str) -> spec.Gate:
    return spec.gate(GATES[figure])


LIMITS = {k: gate(k).value for k in GATES}
TOL = 0.01e-12                      # bisection of thresholds: about the simulator's own noise


def _threshold_stairs(cs, prev, centre, half, seeds=(None,), netlist: Path = NETLIST, bench="threshold"):
    return [staircase.Staircase(
        key=f"{c.name}_{prev}_{sd}", levels=(1,), lo=centre[c.name] - half, hi=centre[c.name] + half,
        make_job=lambda x, c=c, sd=sd: job(c, x, prev, bench, sd, netlist),
        read=lambda r, c=c: decision(r, c.vdd)) for c in cs for sd in seeds]


def _offset(c, st, prev, seed, bench, netlist) -> Threshold:
    """Threshold from a solved staircase; the offset is measured at the flop's pins in the two
    bracketing runs (already simulated: taken from the cache)."""
    a, b = st.bracket(1)
    res = runner.run([job(c, a, prev, bench, seed, netlist), job(c, b, prev, bench, seed, netlist)],
                     progress=False)
    return Threshold(c.name, prev, seed, 0.5 * (a + b) * 1e12,
                     float(np.mean([r["tclk"] - r["tx"] for r in res])) * 1e12, (b - a) * 1e12)


def characterise(corners, mc_corner: kit.Corner, mc_samples: int, netlist: Path = NETLIST,
                 meta_offsets=(0.01, 0.1, 1.0, 30.0), mc_seed0: int = 1) -> dict:
    """Every bench, each stage run for all corners at once (one parallel batch per round):
    threshold, state dependence, clock to decision, metastability; Monte Carlo at mc_corner
    over seeds mc_seed0 .. mc_seed0 + mc_samples - 1."""
    cs = list(corners)
    out = {"corners": {}, "limits": LIMITS}
    zero = {c.name: 0.0 for c in cs}
    stairs0 = _threshold_stairs(cs, 0, zero, LEAD_RANGE, netlist=netlist)
    staircase.solve(stairs0, TOL, coarse=8)
    thr = {c.name: _offset(c, st, 0, None, "threshold", netlist) for c, st in zip(cs, stairs0)}
    centre = {n: t.lead_ps * 1e-12 for n, t in thr.items()}
    stairs1 = _threshold_stairs(cs, 1, centre, 1e-12, netlist=netlist, bench="state")
    staircase.solve(stairs1, TOL)
    leads = [(c, centre[c.name] + sgn * o * 1e-12) for c in cs for o in meta_offsets for sgn in (1, -1)]
    res = runner.run([job(c, x, 0 if x > centre[c.name] else 1, "clk_to_q", netlist=netlist)
                      for c, x in leads])
    for c, st in zip(cs, stairs1):
        rows = [_row(r, x, centre[c.name], c.vdd) for (cc, x), r in zip(leads, res) if cc is c]
        out["corners"][c.name] = {
            "offset_ps": thr[c.name].offset_ps, "threshold_lead_ps": thr[c.name].lead_ps,
            "state_dependence_ps": float(np.mean(st.bracket(1)) * 1e12 - thr[c.name].lead_ps),
            **metastability(rows), "clk_to_dec_rows": rows}
    if mc_samples:
        if mc_corner.name not in centre:
            st = _threshold_stairs([mc_corner], 0, {mc_corner.name: 0.0}, LEAD_RANGE, netlist=netlist)
            staircase.solve(st, TOL, coarse=8)
            centre[mc_corner.name] = st[0].transitions()[1]
        seeds = tuple(range(mc_seed0, mc_seed0 + mc_samples))
        # +-3 ps around the nominal threshold is about 12 offset sigmas
        mc = _threshold_stairs([mc_corner], 0, centre, 3e-12, seeds, netlist, bench="mc")
        staircase.solve(mc, 0.05e-12)
        offs = np.array([_offset(mc_corner, st, 0, sd, "mc", netlist).offset_ps for st, sd in zip(mc, seeds)])
        out["mc"] = {"corner": mc_corner.name, "samples": mc_samples, "seeds": [seeds[0], seeds[-1]],
                     "offset_mean_ps": float(offs.mean()),
                     "offset_sigma_ps": float(offs.std(ddof=1)), "offsets_ps": offs.tolist()}
    return out


def offsets(cs, netlist: Path = NETLIST) -> dict[str, float]:
    """Nominal decision threshold (crossing lead at the pins, s) per corner: what the TDC
    composite benches add to X_k - C_k. Same runs as `characterise`, so cached runs are reused."""
    cs = list(cs)
    stairs = _threshold_stairs(cs, 0, {c.name: 0.0 for c in cs}, LEAD_RANGE, netlist=netlist)
    staircase.solve(stairs, TOL, coarse=8)
    return {c.name: _offset(c, st, 0, None, "threshold", netlist).offset_ps * 1e-12 for c, st in zip(cs, stairs)}


def offset_sigma(c: kit.Corner, samples: int, netlist: Path = NETLIST) -> float:
    """Monte Carlo sigma (s) of the threshold at corner c (seeds 1..samples)."""
    return characterise([], c, samples, netlist)["mc"]["offset_sigma_ps"] * 1e-12
