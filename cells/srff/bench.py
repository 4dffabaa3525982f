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
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from overtake_tdc import deck, kit, runner, spec, staircase

HERE = Path(__file__).resolve().parent
CELLS = HERE.parent
INVERTERS = CELLS / "inverter" / "inverter.sp"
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


# The amplifier's two regeneration nodes, as named inside srff.sp: v(REGEN[0]) - v(REGEN[1]) > 0
# means d won (the sm node falls when d wins). The one place a renamed node is changed.
REGEN = ("sp", "sm")


class FlopError(RuntimeError):
    """The flip-flop gave no clean decision (mid-rail or changed after the first read)."""


SOURCES = """
Vdd vdd 0 {{vdd}}
Vck ck0 0 pwl({pwl_ck})
Xc1 ck0 ck1 vdd 0 dinv6
Xc2 ck1 clk vdd 0 dinv6
Vd d0 0 pwl({pwl_d})
Vdb db0 0 pwl({pwl_db})
"""
BODY = SOURCES + """Xd1 d0 d1 vdd 0 dinv6
Xd2 d1 d vdd 0 dinv6
Xe1 db0 db1 vdd 0 dinv6
Xe2 db1 db vdd 0 dinv6
XFF d db clk q qb vdd 0 srff
* the decoder input and wire the outputs drive in the TDC
Xlq q nq vdd 0 dinv_unit
Xlqb qb nqb vdd 0 dinv_unit
"""
# the regeneration nodes' difference, a vector of the control block (no element is added to
# the circuit, so the threshold decks the TDC flows share keep their time steps)
REGEN_LET = f"let regen = v(xff.{REGEN[0]}) - v(xff.{REGEN[1]})"


def matched_inverters() -> str:
    """The inverter library with mismatch off on every device (the kit's instance parameter
    mm_ok=0): the drivers and loads of a Monte Carlo deck. The flip-flop's threshold sigma is
    the flip-flop's own; the clock and data drivers' mismatch belongs to the line and the clock
    distribution, whose Monte Carlo (the TDCs') holds it. With it, the drivers alone gave
    0.28 ps at ss_1p08_120 (cells/srff/README.md, redesign study)."""
    text, n = re.subn(r"^(X\S+ .* sg13_lv_[np]mos .*)$", r"\1 mm_ok=0", INVERTERS.read_text(), flags=re.M)
    if n == 0:
        raise FlopError(f"{INVERTERS}: no sg13_lv device line found to switch mismatch off; "
                        f"the inverter library's format changed: update bench.matched_inverters")
    return f"* {INVERTERS.name}, every device with mismatch off (mm_ok=0)\n" + text + "\n"


def body(pwl_ck: str, pwl_d: str, pwl_db: str, netlist: Path, matched_drivers: bool = False) -> str:
    """Drivers, flop, loads and the regeneration probe of every transient bench; with
    matched_drivers (Monte Carlo decks) the drivers and loads carry no mismatch."""
    drivers = matched_inverters() if matched_drivers else deck.include(INVERTERS)
    return drivers + deck.include(netlist) + BODY.format(pwl_ck=pwl_ck, pwl_d=pwl_d, pwl_db=pwl_db)

CONTROL = """
tran {tstep} {tstop} 0 {tmax}
""" + REGEN_LET + """
meas tran tclk when v(clk)={half} rise=2
meas tran tx when v(d)=v(db) rise=1
meas tran q_early find v(q) at={t_early}
meas tran q_late find v(q) at={t_late}
meas tran qb_late find v(qb) at={t_late}
meas tran tdec when v(xff.s)={half} rise=1 from={t_from}
meas tran tdec_r when v(xff.r)={half} rise=1 from={t_from}
meas tran treg_d when regen={half} rise=1 from={t_from}
meas tran treg_db when regen=-{half} fall=1 from={t_from}
"""
MEASURES = ("tclk", "tx", "q_early", "q_late", "qb_late")
OPTIONAL = ("tdec", "tdec_r", "treg_d", "treg_db")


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
    text = body(_pwl(ck), _pwl(d), _pwl(db), netlist, matched_drivers=mismatch)
    cmds = CONTROL.format(tstep=TSTEP, tmax=TMAX, tstop=T_CLK + T_LATE + 0.05e-9, half=v / 2, t_early=T_CLK + T_EARLY,
                          t_late=T_CLK + T_LATE, t_from=T_CLK - 0.2e-9)
    return deck.build(c, text, cmds, title=f"srff lead={lead * 1e12:.3f}ps prev={prev}",
                      mismatch=mismatch, seed=seed)


def job(c: kit.Corner, lead: float, prev: int, bench: str, seed: int | None = None,
        netlist: Path = NETLIST) -> runner.Job:
    tag = f"prev{prev}_lead{lead * 1e12:+.4f}ps" + (f"_s{seed}" if seed is not None else "")
    return runner.Job(BLOCK, bench, c.name, deck_text(c, lead, prev, seed is not None, seed, netlist),
                      MEASURES, point=tag, optional=OPTIONAL)


def _row(r: runner.Result, lead: float, centre: float, vdd: float) -> dict:
    """One clock-to-decision point: input lead beyond the threshold, code, decision time (on
    the regeneration nodes, as the metastability bench times it)."""
    code = decision(r, vdd)
    reg = regen_decision(r.values, "treg_d", "treg_db")
    if reg is None:
        raise FlopError(f"{r.job.deck_path}: the regeneration nodes never parted by half the supply")
    if reg[0] != code:
        raise FlopError(f"{r.job.deck_path}: the regeneration nodes decided {reg[0]}, q holds {code}")
    return {"dlead_ps": (lead - centre) * 1e12, "code": code, "clk_to_dec_ps": (reg[1] - r["tclk"]) * 1e12}


def regen_decision(values: dict, d_key: str, db_key: str) -> tuple[int, float] | None:
    """(1 if d won else 0, time) of the first crossing of |regen| = VDD/2 (REGEN's
    difference), from the measures named d_key (rising to +VDD/2) and db_key (falling to -VDD/2)."""
    td, tdb = values.get(d_key), values.get(db_key)
    if td is None and tdb is None:
        return None
    if tdb is None or (td is not None and td < tdb):
        return 1, td
    return 0, tdb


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


def nominal(rows: list[dict]) -> dict:
    """The clock to decision held to srff.clk_to_decision_ps: the slower of the two decisions
    (0 and 1) at the largest overdrive, timed on the regeneration nodes. (Until issue 14 it was
    the faster one, up to 17 % below the slower.)"""
    d = np.array([abs(r["dlead_ps"]) for r in rows])
    big = d >= d.max() * (1 - 1e-9)
    return {"nominal_ps": float(max(r["clk_to_dec_ps"] for r, b in zip(rows, big) if b)),
            "overdrive_ps": float(d.max())}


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
SWEEP_T0 = 4.5e-9       # first measured edge (source time); one warm-up edge a period before it,
                        # d steady: the first edge after the start, from the operating point,
                        # decides with the threshold moved by up to 3.5 ps (a precharged start, the
                        # metastability bench's note), so every measured edge follows a full cycle
SWEEP_COARSE_PS = tuple(float(x) for x in range(-100, 101, 10))   # the threshold bench's range
SWEEP_FINE_STEP_PS = 1.0


class SweepError(RuntimeError):
    """The swept bench did not give one clean threshold per polarity."""


def sweep_deck(c: kit.Corner, leads_ps, netlist: Path = NETLIST) -> tuple[str, tuple[str, ...], tuple[str, ...]]:
    """Deck, measures and optional measures: a warm-up edge with d low, then each source lead
    (ps) twice in a row, d rising then d falling."""
    v, r, per = c.vdd, 20e-12, SWEEP_PERIOD
    seq = [x * 1e-12 for x in leads_ps for _ in (0, 1)]
    tw = SWEEP_T0 - per                                    # the warm-up edge
    ck, d = [(0, 0), (tw, 0), (tw + r, v), (tw + per / 2, v), (tw + per / 2 + r, 0)], [(0, 0)]
    for k, lead in enumerate(seq):
        t = SWEEP_T0 + k * per
        ck += [(t, 0), (t + r, v), (t + per / 2, v), (t + per / 2 + r, 0)]
        before, after = (0, v) if k % 2 == 0 else (v, 0)
        d += [(t - lead, before), (t - lead + r, after)]
    db = [(t, v - x) for t, x in d]
    text = body(_pwl(ck), _pwl(d), _pwl(db), netlist)
    meas, names, optional = [f"tran {TSTEP} {SWEEP_T0 + len(seq) * per:.6e} 0 {TMAX}", REGEN_LET], [], []
    for k in range(len(seq)):
        t_edge = SWEEP_T0 + k * per
        t_read = t_edge + per - 0.1e-9
        meas += [f"meas tran tclk{k} when v(clk)={v / 2} rise={k + 2}",   # rise 1: the warm-up edge
                 f"meas tran tx{k} when v(d)=v(db) cross={k + 1}",
                 f"meas tran q{k} find v(q) at={t_read:.6e}",
                 f"meas tran qb{k} find v(qb) at={t_read:.6e}",
                 # the regeneration nodes, as the clock-to-decision bench times them
                 f"meas tran ts{k} when regen={v / 2} rise=1 from={t_edge - 0.2e-9:.6e} to={t_read:.6e}",
                 f"meas tran tr{k} when regen=-{v / 2} fall=1 from={t_edge - 0.2e-9:.6e} to={t_read:.6e}"]
        names += [f"tclk{k}", f"tx{k}", f"q{k}", f"qb{k}"]
        optional += [f"ts{k}", f"tr{k}"]
    return (deck.build(c, text, "\n".join(meas), title=f"srff swept threshold, {len(seq)} edges"),
            tuple(names), tuple(optional))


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
        # the first side of the regeneration nodes to reach half the supply this cycle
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


# ----------------------------------------------------------------------------- metastability
# The decision timed where it is made: on the regeneration nodes (REGEN), decided when their
# difference reaches half the supply. The first buffered output is no measure of it: at the
# metastable point one amplifier node sags below its buffer's trip point, and that buffer then
# crosses mid-rail at a fixed time, which flattens one side's delay curve (tau 15-22 % low).
# Each side of the threshold is fitted on its own; the window is the sum of the two sides'.
PRECISE = ".options reltol=1e-6 trtol=1 method=gear"   # the threshold to 1e-21 s needs it
STEP, HALF_STEP = "0.5p", "0.25p"   # largest time step, and its half (the precision check)
M_EDGE = 0.3e-9        # source time of the measured edge. The deck starts from the operating
                       # point with the clock low, d low and the latch holding q = 0 (a nodeset):
                       # the state after the TDC's 5 ns of precharge. A first clock cycle instead
                       # costs 2 ns of transient per run, and with less than 1.5 ns of precharge
                       # after it the threshold moves by up to 1.5 ps (ss_1p08_120): the tail node
                       # recharges slowly through the one input device that is on
READ_S = 3e-9          # the code window: a decision later than this after the edge is undecided
READ_S_SHORT = 1.5e-9  # the short form reads earlier: its latest timed decision is 1.0 ns (ss,
                       # 0.01 ps on the db side); its search points, 1e-5 ps or more from the
                       # threshold, are still tens of mV apart there; a transient of 1.9 ns
CLK_LAG_MAX = 0.1e-9   # the flop's edge lags the source edge by the two clock drivers (< 0.1 ns,
                       # checked): the sign is read at M_EDGE + READ_S + CLK_LAG_MAX
READ_FLOOR_V = 1e-3    # a bisection point still regenerating at the read: its sign counts only
                       # above this (the precise tolerances resolve microvolts)
FIT_MAX_PS = 1.0       # the regeneration-dominated part of the curve (log-linear)
META_HALF_PS = 6.0     # the search starts from the ordinary threshold +- this: the precharged
                       # start (no cycle before the edge) moves the threshold; with the footer
                       # cell about 3.5 ps later at sf_1p08_m40 (threshold lead between -30.2
                       # and -28 ps against -33.2 ps in the two-cycle deck); 1.3-2.2 ps earlier
                       # with the cell before it


class MetaError(RuntimeError):
    """The metastability bench gave no clean decision (late, flipped, or on the wrong side)."""


def _pwl_exact(points) -> str:
    return " ".join(f"{t:.17e} {v}" for t, v in points)


META_MEASURES = ("tclk", "tx", "regen_read")
META_OPTIONAL = ("treg_d", "treg_db")
Q_WATCH = ("tq1", "tq2", "tq3")      # the first three mid-rail crossings of q after the edge


def meta_deck(c: kit.Corner, lead: float, step: str = STEP, netlist: Path = NETLIST, watch_q: bool = False,
              read_s: float = READ_S) -> str:
    """Precise deck: d rises (db falls) `lead` s before the measured edge (source times); the
    regeneration nodes read read_s after it. watch_q runs on to just before the next edge and
    times every crossing of q."""
    v, r = c.vdd, 20e-12
    t_event = M_EDGE - lead
    if not 0.1e-9 < t_event < M_EDGE + 0.5e-9:
        raise ValueError(f"lead {lead * 1e12:.3f} ps: the input would move before the deck settles")
    ck = [(0, 0), (M_EDGE, 0), (M_EDGE + r, v), (M_EDGE + PERIOD / 2, v), (M_EDGE + PERIOD / 2 + r, 0)]
    d = [(0, 0), (t_event, 0), (t_event + r, v)]
    db = [(t, v - x) for t, x in d]
    t_read = M_EDGE + read_s + CLK_LAG_MAX
    t_stop = M_EDGE + PERIOD - 0.1e-9 if watch_q else t_read + 0.02e-9
    half = v / 2
    cmds = [f"tran 1p {t_stop:.6e} 0 {step}", REGEN_LET,
            f"meas tran tclk when v(clk)={half} rise=1",
            f"meas tran tx when v(d)=v(db) rise=1",
            f"meas tran treg_d when regen={half} rise=1 from={M_EDGE:.6e}",
            f"meas tran treg_db when regen=-{half} fall=1 from={M_EDGE:.6e}",
            f"meas tran regen_read find regen at={t_read:.6e}"]
    if watch_q:
        cmds += [f"meas tran {n} when v(q)={half} cross={k + 1} from={M_EDGE:.6e}" for k, n in enumerate(Q_WATCH)]
        cmds += [f"meas tran q_end find v(q) at={t_stop - 0.01e-9:.6e}",
                 f"meas tran qb_end find v(qb) at={t_stop - 0.01e-9:.6e}"]
    text = body(_pwl_exact(ck), _pwl_exact(d), _pwl_exact(db), netlist) + f".ic v(q)=0 v(qb)={v}\n"
    return deck.build(c, text, "\n".join(cmds),
                      title=f"srff metastability lead={lead * 1e12:.13f}ps step={step}", options=PRECISE)


def meta_job(c: kit.Corner, lead: float, step: str = STEP, bench: str = "meta", netlist: Path = NETLIST,
             watch_q: bool = False, read_s: float = READ_S) -> runner.Job:
    return runner.Job(BLOCK, f"{bench}_{step}_read{read_s * 1e9:g}ns" + ("_q" if watch_q else ""), c.name,
                      meta_deck(c, lead, step, netlist, watch_q, read_s), META_MEASURES + (("q_end", "qb_end") if watch_q else ()),
                      point=f"{lead * 1e12:+.13f}ps", optional=META_OPTIONAL + (Q_WATCH if watch_q else ()))


def meta_read(values: dict, vdd: float, where: str, deep: bool = False,
              read_s: float = READ_S) -> tuple[int, float | None]:
    """(1 if d won else 0, decision time in s after the flop's edge or None) of one precise run.
    The sign is read on the regeneration nodes READ_S after the edge and must be decided there
    (|difference| >= VDD/2), unless the case is meant to be deep (then above READ_FLOOR_V); a
    first decision the read contradicts is an error (committed, then flipped)."""
    if values["tclk"] - M_EDGE > CLK_LAG_MAX:
        raise MetaError(f"{where}: the flop's edge lags the source by {(values['tclk'] - M_EDGE) * 1e12:.0f} ps, "
                        f"more than CLK_LAG_MAX: the read is less than {read_s * 1e9:g} ns after it")
    x = values["regen_read"]
    floor = READ_FLOOR_V if deep else vdd / 2
    if abs(x) < floor:
        raise MetaError(f"{where}: regeneration nodes {x * 1e3:+.3f} mV apart {read_s * 1e9:g} ns after the edge "
                        f"(undecided: under {floor * 1e3:g} mV)")
    sign = int(x > 0)
    first = regen_decision(values, "treg_d", "treg_db")
    if first is not None and first[0] != sign:
        raise MetaError(f"{where}: the regeneration nodes decided {first[0]} and then read {sign}")
    t = None if first is None else first[1] - values["tclk"]
    if not deep and (t is None or t > read_s):
        raise MetaError(f"{where}: decided {t} s after the edge, later than the read ({read_s} s)")
    return sign, t


def side_fit(dleads_s, delays_s, budget_s: float = READ_S) -> dict:
    """Log-linear fit of one side: delay = icpt - tau ln|lead - threshold|; the window of leads
    on this side whose decision takes longer than budget_s."""
    d, t = np.asarray(dleads_s, float), np.asarray(delays_s, float)
    if len(set(d.tolist())) < 2 or np.any(d <= 0):
        raise MetaError(f"a side needs two or more distinct positive overdrives, got {d.tolist()}")
    slope, icpt = np.polyfit(np.log(d), t, 1)
    if not slope < -0.1e-12:      # tau under 0.1 ps: no regeneration to fit
        raise MetaError(f"delay does not grow towards the threshold (slope {slope:.3g} s per e-fold)")
    resid = t - (icpt + slope * np.log(d))
    return {"tau_ps": float(-slope * 1e12), "window_fs_3ns": float(np.exp((budget_s - icpt) / slope) * 1e15),
            "points": int(len(d)), "max_resid_ps": float(np.max(np.abs(resid)) * 1e12)}


SIDES = ("d", "db")   # d: leads above the threshold (d won, code 1); db: below (code 0)


def meta_fit(rows: list[dict], budget_s: float = READ_S, fit_max_ps: float = FIT_MAX_PS) -> dict:
    """Per side (rows: dlead_ps, clk_to_dec_ps): tau and window on its own; the reported tau is
    the larger of the two sides, the window the sum of both."""
    sides = {}
    for name, sgn in zip(SIDES, (+1, -1)):
        pts = [r for r in rows if sgn * r["dlead_ps"] > 0 and abs(r["dlead_ps"]) <= fit_max_ps * (1 + 1e-9)]
        sides[name] = side_fit([abs(r["dlead_ps"]) * 1e-12 for r in pts], [r["clk_to_dec_ps"] * 1e-12 for r in pts],
                               budget_s)
    return {"sides": sides, "tau_ps": max(s["tau_ps"] for s in sides.values()),
            "window_fs_3ns": sum(s["window_fs_3ns"] for s in sides.values())}


def _estimate(lo: tuple, hi: tuple, tau: float, skew: float) -> float:
    """Threshold between two bracketing points (lead, decision time): near it a decision takes
    t = t0 - tau ln|lead - threshold|, with t0 larger by `skew` on the db side (below the
    threshold) than on the d side, so each end's distance to it is exp((t0 - t) / tau)."""
    (xl, tl), (xh, th) = lo, hi
    if tl is None or th is None:
        return 0.5 * (xl + xh)
    z = (th - tl + skew) / tau            # ln((threshold - lo) / (hi - threshold))
    frac = 1 / (1 + np.exp(-z)) if z > -700 else 0.0
    return xl + (xh - xl) * frac


class MetaSearch:
    """Threshold (source lead, s) of one corner on the regeneration nodes in the precise
    settings, bracketed from centre +- half_s down to under tol_s. A bisection whose new points
    are placed where the regeneration law puts the threshold (_estimate), two per round a
    fraction r of the bracket apart: when they straddle it the bracket shrinks to r of its width
    (then r / 4), else to the side that holds it (then r x 4, at most 1/4: plain halving). Every
    bracket end is a simulated decision of each sign; a decision flipping back is an error."""

    def __init__(self, c: kit.Corner, centre: float, tol_s: float, read_s: float,
                 half_s: float = META_HALF_PS * 1e-12, tau_guess_s: float = 60e-12):
        self.c, self.tol, self.read_s = c, tol_s, read_s
        self.lo, self.hi = centre - half_s, centre + half_s
        self.pts: dict[float, tuple[int, float | None]] = {}
        self.tau, self.skew, self.r, self.pair = tau_guess_s, 0.0, 0.02, None
        self.where = f"{c.name} precise threshold"

    def done(self) -> bool:
        return self.lo in self.pts and self.hi - self.lo <= self.tol

    def next_points(self) -> list[float]:
        if self.lo not in self.pts:
            return [self.lo, self.hi]
        x = _estimate((self.lo, self.pts[self.lo][1]), (self.hi, self.pts[self.hi][1]), self.tau, self.skew)
        w = (self.hi - self.lo) * self.r
        x = min(max(x, self.lo + w), self.hi - w)
        self.pair = (x - w / 2, x + w / 2)
        return list(self.pair)

    def record(self, runs) -> None:
        """runs: (lead, runner.Result) of the points next_points asked for."""
        for x, r in runs:
            self.pts[x] = meta_read(r.values, self.c.vdd, str(r.job.deck_path), deep=True, read_s=self.read_s)
        if self.pair is None:
            if not (self.pts[self.lo][0] == 0 and self.pts[self.hi][0] == 1):
                raise MetaError(f"{self.where}: decisions {self.pts[self.lo][0]} at {self.lo * 1e12:.4f} ps and "
                                f"{self.pts[self.hi][0]} at {self.hi * 1e12:.4f} ps do not bracket the "
                                f"threshold: widen META_HALF_PS")
            return
        a, b = self.pair
        codes = [self.pts[a][0], self.pts[b][0]]
        if codes == [1, 0]:
            raise MetaError(f"{self.where}: the decision flips back between {a * 1e12:.13f} and {b * 1e12:.13f} ps")
        if codes == [0, 1]:
            self.lo, self.hi, self.r = a, b, max(self.r / 4, 1e-6)
        else:
            self.lo, self.hi = (b, self.hi) if codes[0] == 0 else (self.lo, a)
            self.r = min(self.r * 4, 0.25)
        self.tau, self.skew = _law_from(self.pts, 0.5 * (self.lo + self.hi), self.hi - self.lo) or (self.tau, self.skew)

    def result(self) -> dict:
        wrong = sorted(x for x, (k, _) in self.pts.items() if (k == 1 and x < self.lo) or (k == 0 and x > self.hi))
        if wrong:
            raise MetaError(f"{self.where}: decisions on the wrong side of the bracket at {wrong}")
        return {"lead": 0.5 * (self.lo + self.hi), "bracket_s": self.hi - self.lo, "runs": len(self.pts)}


def _law_from(pts: dict, thr: float, width: float) -> tuple[float, float] | None:
    """(tau, skew) of the points far outside the bracket (|lead - thr| > 10 x its width): one
    slope, one intercept per side. A guide for the next estimate only (the points beyond
    FIT_MAX_PS, outside the log-linear part, are kept: dropping them made the search slower)."""
    far = [(abs(x - thr), t, x < thr) for x, (_, t) in pts.items() if t is not None and abs(x - thr) > 10 * width]
    if len(far) < 3 or all(b for *_, b in far) or not any(b for *_, b in far):
        return None
    a = np.array([[np.log(dd), 1.0 - b, float(b)] for dd, _, b in far])
    sol, *_ = np.linalg.lstsq(a, np.array([t for _, t, _ in far]), rcond=None)
    tau, t0_d, t0_db = -sol[0], sol[1], sol[2]
    return (tau, t0_db - t0_d) if tau > 0 else None


def meta_thresholds(cs, centres: dict[str, float], tol_s: float, step: str = STEP, bench: str = "meta",
                    netlist: Path = NETLIST, read_s: float = READ_S, max_rounds: int = 40) -> dict[str, dict]:
    """MetaSearch of every corner, round by round, each round's points of all corners in one
    batch of the runner; with the CPU seconds of each corner's runs."""
    searches = [MetaSearch(c, centres[c.name], tol_s, read_s) for c in cs]
    cpu = {s_.c.name: 0.0 for s_ in searches}
    for _ in range(max_rounds + 1):
        todo = [(s_, x) for s_ in searches if not s_.done() for x in s_.next_points()]
        if not todo:
            break
        res = runner.run([meta_job(s_.c, x, step, bench, netlist, read_s=read_s) for s_, x in todo], progress=False)
        for s_ in searches:
            mine = [(x, r) for (t, x), r in zip(todo, res) if t is s_]
            cpu[s_.c.name] += sum(r.cpu_s for _, r in mine)
            if mine:
                s_.record(mine)
    else:
        raise MetaError(f"precise threshold: not bracketed to {tol_s:g} s in {max_rounds} rounds: "
                        + ", ".join(f"{s_.c.name} {s_.hi - s_.lo:.3g} s" for s_ in searches if not s_.done()))
    return {s_.c.name: {**s_.result(), "cpu_s": cpu[s_.c.name]} for s_ in searches}


def metastability_regen(cs, centres: dict[str, float], offsets_ps, tol_s: float, step: str = STEP,
                        bench: str = "meta", netlist: Path = NETLIST, read_s: float = READ_S) -> dict[str, dict]:
    """Per corner: the precise threshold, the decision time at each offset either side of it
    (regeneration nodes), and the per-side fit (meta_fit). Offsets must lie well outside the
    threshold's bracket (10x tol_s)."""
    cs = list(cs)
    if min(offsets_ps) * 1e-12 < 10 * tol_s:
        raise ValueError(f"offset {min(offsets_ps)} ps is inside 10x the threshold's bracket ({tol_s:g} s)")
    thr = meta_thresholds(cs, centres, tol_s, step, bench, netlist, read_s)
    pts = [(c, o, sgn) for c in cs for o in offsets_ps for sgn in (+1, -1)]
    res = runner.run([meta_job(c, thr[c.name]["lead"] + sgn * o * 1e-12, step, bench, netlist, read_s=read_s)
                      for c, o, sgn in pts], progress=False)
    out = {}
    for c in cs:
        rows, cpu = [], thr[c.name]["cpu_s"]
        for (cc, o, sgn), r in zip(pts, res):
            if cc is not c:
                continue
            code, t = meta_read(r.values, c.vdd, str(r.job.deck_path), read_s=read_s)
            if code != (sgn > 0):
                raise MetaError(f"{r.job.deck_path}: {o} ps on the {'d' if sgn > 0 else 'db'} side of the "
                                f"threshold decided {code}")
            rows.append({"dlead_ps": sgn * o, "code": code, "clk_to_dec_ps": t * 1e12})
            cpu += r.cpu_s
        out[c.name] = {"threshold_lead_ps": thr[c.name]["lead"] * 1e12, "bracket_fs": thr[c.name]["bracket_s"] * 1e15,
                       "step": step, "read_ns": read_s * 1e9, "rows": rows, **meta_fit(rows), "runs": thr[c.name]["runs"] + len(rows),
                       "cpu_s": cpu}
    return out


# Halving the largest step (0.5 -> 0.25 ps) may move each side's tau by this much and its window
# by this factor at most, else the figures are not converged (the long form checks it).
PRECISION_TAU_REL = 0.02
PRECISION_WINDOW_FACTOR = 3.0


def precision_errors(a: dict, b: dict, tau_rel: float = PRECISION_TAU_REL,
                     window_factor: float = PRECISION_WINDOW_FACTOR) -> list[str]:
    """One corner's metastability at two steps (metastability_regen entries): per side, tau
    within tau_rel and the window within window_factor of each other."""
    bad = []
    for side in SIDES:
        x, y = a["sides"][side], b["sides"][side]
        if not abs(np.log(x["tau_ps"] / y["tau_ps"])) <= np.log(1 + tau_rel):
            bad.append(f"{side} side: tau {x['tau_ps']:.2f} ps at step {a['step']}, {y['tau_ps']:.2f} ps at "
                       f"{b['step']} (allowed {100 * tau_rel:g} %)")
        wx, wy = x["window_fs_3ns"], y["window_fs_3ns"]
        if not (wx > 0 and wy > 0 and abs(np.log(wx / wy)) <= np.log(window_factor)):
            bad.append(f"{side} side: window {wx:.3g} fs at step {a['step']}, {wy:.3g} fs at {b['step']} "
                       f"(allowed a factor {window_factor:g})")
    return bad


def q_watch_errors(values: dict, vdd: float, read_s: float = READ_S) -> list[str]:
    """A deep metastable case's latch output: it changes at most once after the edge (no
    commit-then-flip), never after the read time, and is clean before the next edge."""
    t0 = values["tclk"]
    cross = [values[n] for n in Q_WATCH if n in values]
    bad = []
    late = [t for t in cross if t - t0 > read_s]
    if late:
        bad.append(f"q crossed mid-rail {', '.join(f'{(t - t0) * 1e9:.3f}' for t in late)} ns after the edge, "
                   f"after the read time ({read_s * 1e9:g} ns)")
    if len(cross) > 1:
        bad.append(f"q changed {len(cross)}{'+' if len(cross) == len(Q_WATCH) else ''} times after the edge "
                   f"(committed, then flipped)")
    for name in ("q_end", "qb_end"):
        if 0.2 * vdd < values[name] < 0.8 * vdd:
            bad.append(f"{name} at mid-rail ({values[name]:.3f} V) before the next edge")
    if (values["q_end"] > vdd / 2) == (values["qb_end"] > vdd / 2):
        bad.append("q and qb equal before the next edge")
    return bad


def deep_case(c: kit.Corner, thr_lead: float, offset_ps: float = 1e-6, step: str = STEP,
              netlist: Path = NETLIST) -> list[dict]:
    """The latch at thr_lead +- offset_ps, run on to just before the next edge."""
    leads = [thr_lead + s * offset_ps * 1e-12 for s in (+1, -1)]
    res = runner.run([meta_job(c, x, step, "deep", netlist, watch_q=True) for x in leads], progress=False)
    out = []
    for x, r in zip(leads, res):
        code, t = meta_read(r.values, c.vdd, str(r.job.deck_path), deep=True)
        out.append({"dlead_ps": (x - thr_lead) * 1e12, "code": code,
                    "clk_to_dec_ps": None if t is None else t * 1e12,
                    "q_crossings_ns": [(r[n] - r["tclk"]) * 1e9 for n in Q_WATCH if n in r.values],
                    "q_end": r["q_end"], "qb_end": r["qb_end"], "errors": q_watch_errors(r.values, c.vdd),
                    "cpu_s": r.cpu_s})
    return out


# ----------------------------------------------------------------------------- kick-back, input C
# What the flop does to the line tap it hangs on. d and db are driven as the TDC taps are (two
# dinv6 each); a copy of drivers and flop whose clock stays low is the reference, so the
# disturbance is v(d) minus the reference's v(d) (the same input, no clock edge) and the charge
# the difference of the currents drawn through a 0 V ammeter at each flop pin.
KICK_EDGE = 0.3e-9       # source time of the clock edge (the deck starts precharged, as meta_deck)
KICK_WINDOW = 1.0e-9     # after the edge: every decision of the kick cases is over by then
KICK_CASES = {"d low": ("static", 0), "d high": ("static", 1), "d rising at the edge": ("moving", 1),
              "d falling at the edge": ("moving", 0)}

KICK_BODY = SOURCES + "{copies}\n"
KICK_COPY = """Xd1{n} d0 d1{n} vdd 0 dinv6
Xd2{n} d1{n} dd{n} vdd 0 dinv6
Xe1{n} db0 db1{n} vdd 0 dinv6
Xe2{n} db1{n} ddb{n} vdd 0 dinv6
Vmd{n} dd{n} d{n} 0
Vmdb{n} ddb{n} db{n} 0
XFF{n} d{n} db{n} {clk} q{n} qb{n} vdd 0 srff
Xlq{n} q{n} nq{n} vdd 0 dinv_unit
Xlqb{n} qb{n} nqb{n} vdd 0 dinv_unit
"""
KICK_MEASURES = ("kd_max", "kd_min", "kdb_max", "kdb_min", "qd", "qd_ref", "qdb", "qdb_ref")


def kick_deck(c: kit.Corner, case: str, netlist: Path = NETLIST) -> str:
    """Static inputs at one polarity, or d crossing db at the source clock edge (the drivers of
    clock and data are alike, so the crossing reaches the pins at the flop's edge)."""
    kind, level = KICK_CASES[case]
    v, r = c.vdd, 20e-12
    ck = [(0, 0), (KICK_EDGE, 0), (KICK_EDGE + r, v), (KICK_EDGE + PERIOD / 2, v)]
    if kind == "static":
        d = [(0, v * level), (1e-9, v * level)]
    else:
        d = [(0, v * (1 - level)), (KICK_EDGE - r / 2, v * (1 - level)), (KICK_EDGE + r / 2, v * level)]
    db = [(t, v - x) for t, x in d]
    copies = KICK_COPY.format(n="", clk="clk") + KICK_COPY.format(n="r", clk="0")
    text = (deck.include(CELLS / "inverter" / "inverter.sp") + deck.include(netlist)
            + KICK_BODY.format(pwl_ck=_pwl(ck), pwl_d=_pwl(d), pwl_db=_pwl(db), copies=copies)
            + "Bkd kd 0 v=v(d)-v(dr)\nBkdb kdb 0 v=v(db)-v(dbr)\n"
            + f".ic v(q)=0 v(qb)={v} v(qr)=0 v(qbr)={v}\n")
    a, b = KICK_EDGE - 0.05e-9, KICK_EDGE + KICK_WINDOW
    cmds = [f"tran 1p {b + 0.01e-9:.6e} 0 1p"]
    for n in ("d", "db"):
        cmds += [f"meas tran k{n}_max max v(k{n}) from={a:.6e} to={b:.6e}",
                 f"meas tran k{n}_min min v(k{n}) from={a:.6e} to={b:.6e}",
                 f"meas tran q{n} integ i(vm{n}) from={a:.6e} to={b:.6e}",
                 f"meas tran q{n}_ref integ i(vm{n}r) from={a:.6e} to={b:.6e}"]
    return deck.build(c, text, "\n".join(cmds), title=f"srff kick-back, {case}")


def kickback(cs, netlist: Path = NETLIST) -> dict[str, dict]:
    """Per corner and case: peak |disturbance| of d and db (mV) and the charge the clock edge
    draws from each driver (fC, into the pin), both against the unclocked reference copy."""
    cs = list(cs)
    jobs = [runner.Job(BLOCK, "kick", c.name, kick_deck(c, case, netlist), KICK_MEASURES, point=case.replace(" ", "_"))
            for c in cs for case in KICK_CASES]
    res = iter(runner.run(jobs, progress=False))
    out = {}
    for c in cs:
        out[c.name] = {}
        for case in KICK_CASES:
            r = next(res)
            out[c.name][case] = {
                "dv_d_mV": 1e3 * max(abs(r["kd_max"]), abs(r["kd_min"])),
                "dv_db_mV": 1e3 * max(abs(r["kdb_max"]), abs(r["kdb_min"])),
                "charge_d_fC": 1e15 * (r["qd"] - r["qd_ref"]), "charge_db_fC": 1e15 * (r["qdb"] - r["qdb_ref"])}
        out[c.name]["worst_dv_mV"] = max(max(v["dv_d_mV"], v["dv_db_mV"]) for v in out[c.name].values())
        out[c.name]["worst_charge_fC"] = max(max(abs(v["charge_d_fC"]), abs(v["charge_db_fC"]))
                                             for k, v in out[c.name].items() if isinstance(v, dict))
    return out


CIN_KNOWN_F = 2e-15     # the known capacitor the flop's input is weighed against
CIN_AGREE = 0.10        # the two ways must agree within this


def cin_deck(c: kit.Corner, netlist: Path = NETLIST) -> str:
    """Clock low (the amplifier precharged, as while a line edge travels before STOP). Three
    copies of the tap driver: loaded by the flop's d pin (db driven in complement), by
    CIN_KNOWN_F, and by nothing; d rises at 0.3 ns and falls at 0.8 ns."""
    v, r = c.vdd, 20e-12
    d = [(0, 0), (0.3e-9, 0), (0.3e-9 + r, v), (0.8e-9, v), (0.8e-9 + r, 0)]
    db = [(t, v - x) for t, x in d]
    text = (deck.include(CELLS / "inverter" / "inverter.sp") + deck.include(netlist) + f"""
Vdd vdd 0 {{vdd}}
Vd d0 0 pwl({_pwl(d)})
Vdb db0 0 pwl({_pwl(db)})
Xa1 db0 a1 vdd 0 dinv6
Xa2 a1 ad vdd 0 dinv6
Vma ad d 0
Xb1 d0 b1 vdd 0 dinv6
Xb2 b1 db vdd 0 dinv6
XFF d db 0 q qb vdd 0 srff
Xlq q nq vdd 0 dinv_unit
Xlqb qb nqb vdd 0 dinv_unit
Xk1 db0 k1 vdd 0 dinv6
Xk2 k1 kd vdd 0 dinv6
Ck kd 0 {CIN_KNOWN_F}
Xn1 db0 n1 vdd 0 dinv6
Xn2 n1 nd vdd 0 dinv6
* the charge into the d pin, integrated on 1 fF: v(qint) in fC
Bq 0 qint i=i(vma)
Cq qint 0 1e-15
Rq qint 0 1e12
""")
    half = v / 2
    cmds = ["tran 1p 1.3e-9 0 1p"]
    for k, edge in ((1, "rise"), (2, "fall")):
        for n, inp, out in (("a", "a1", "d"), ("k", "k1", "kd"), ("n", "n1", "nd")):
            other = "fall" if edge == "rise" else "rise"
            cmds.append(f"meas tran t{n}{k} trig v({inp}) val={half} {other}=1 targ v({out}) val={half} {edge}=1")
    # the charge drawn over each full swing (rest to rest)
    cmds += ["meas tran q0 find v(qint) at=0.29e-9", "meas tran q1 find v(qint) at=0.75e-9",
             "meas tran q2 find v(qint) at=1.25e-9"]
    return deck.build(c, text, "\n".join(cmds), title="srff input capacitance")


def input_capacitance(cs, netlist: Path = NETLIST) -> dict[str, dict]:
    """Per corner: the d pin's capacitance (fF) two ways, rising and falling edge averaged: from
    the driver's delay against CIN_KNOWN_F (delay grows linearly with the load), and from the
    charge drawn over a full swing divided by the supply. They need not agree: the input
    device's capacitance depends on its voltage and on the tail node following it; cin_errors
    says by how much they differ."""
    cs = list(cs)
    names = tuple(f"t{n}{k}" for k in (1, 2) for n in "akn") + ("q0", "q1", "q2")
    res = runner.run([runner.Job(BLOCK, "cin", c.name, cin_deck(c, netlist), names) for c in cs], progress=False)
    out = {}
    for c, r in zip(cs, res):
        by_delay = [CIN_KNOWN_F * (r[f"ta{k}"] - r[f"tn{k}"]) / (r[f"tk{k}"] - r[f"tn{k}"]) for k in (1, 2)]
        by_charge = [abs(r["q1"] - r["q0"]) * 1e-15 / c.vdd, abs(r["q2"] - r["q1"]) * 1e-15 / c.vdd]
        a, b = float(np.mean(by_delay)) * 1e15, float(np.mean(by_charge)) * 1e15
        out[c.name] = {"by_delay_fF": a, "by_charge_fF": b, "rise_fall_by_delay_fF": [x * 1e15 for x in by_delay],
                       "rise_fall_by_charge_fF": [x * 1e15 for x in by_charge], "disagree": cin_errors(a, b)}
    return out


def cin_errors(by_delay_fF: float, by_charge_fF: float, tol: float = CIN_AGREE) -> list[str]:
    if not (by_delay_fF > 0 and by_charge_fF > 0):
        return [f"input capacitance must be positive: {by_delay_fF}, {by_charge_fF} fF"]
    if not abs(np.log(by_delay_fF / by_charge_fF)) <= np.log(1 + tol):
        return [f"input capacitance {by_delay_fF:.3f} fF by delay, {by_charge_fF:.3f} fF by charge "
                f"(allowed {100 * tol:g} % apart)"]
    return []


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


# The metastability bench's two forms. Short (CI): 0.01-1 ps either side of a threshold
# bracketed to 1e-4 ps, read 1.5 ns after the edge. Long: 1 ps down to 1e-8 ps on a threshold
# bracketed to 1e-21 s, read 3 ns after the edge (the code window).
META_FORMS = {"short": {"offsets_ps": (0.01, 0.1, 1.0), "tol_s": 1e-16, "read_s": READ_S_SHORT},
              "long": {"offsets_ps": (1.0, 0.1, 0.01, 1e-3, 1e-4, 1e-5, 1e-6, 1e-7, 1e-8), "tol_s": 1e-21,
                       "read_s": READ_S}}
NOMINAL_OVERDRIVE_PS = 30.0


def characterise(corners, mc_corner: kit.Corner, mc_samples: int, netlist: Path = NETLIST,
                 meta_form: str | None = "short", mc_seed0: int = 1, disturbance: bool = True) -> dict:
    """Every bench, each stage run for all corners at once (one parallel batch per round):
    threshold, state dependence, clock to decision (NOMINAL_OVERDRIVE_PS either side), the
    metastability bench on the regeneration nodes (META_FORMS[meta_form]; None: not run),
    kick-back and input capacitance; Monte Carlo at mc_corner over seeds mc_seed0 ..
    mc_seed0 + mc_samples - 1."""
    cs = list(corners)
    out = {"corners": {}, "limits": LIMITS}
    zero = {c.name: 0.0 for c in cs}
    stairs0 = _threshold_stairs(cs, 0, zero, LEAD_RANGE, netlist=netlist)
    staircase.solve(stairs0, TOL, coarse=8)
    thr = {c.name: _offset(c, st, 0, None, "threshold", netlist) for c, st in zip(cs, stairs0)}
    centre = {n: t.lead_ps * 1e-12 for n, t in thr.items()}
    stairs1 = _threshold_stairs(cs, 1, centre, 1e-12, netlist=netlist, bench="state")
    staircase.solve(stairs1, TOL)
    leads = [(c, centre[c.name] + sgn * NOMINAL_OVERDRIVE_PS * 1e-12) for c in cs for sgn in (1, -1)]
    res = runner.run([job(c, x, 0 if x > centre[c.name] else 1, "clk_to_q", netlist=netlist)
                      for c, x in leads])
    meta = metastability_regen(cs, centre, netlist=netlist, **META_FORMS[meta_form]) if meta_form and cs else {}
    kick = kickback(cs, netlist) if disturbance and cs else {}
    cin = input_capacitance(cs, netlist) if disturbance and cs else {}
    for c, st in zip(cs, stairs1):
        rows = [_row(r, x, centre[c.name], c.vdd) for (cc, x), r in zip(leads, res) if cc is c]
        d = {"offset_ps": thr[c.name].offset_ps, "threshold_lead_ps": thr[c.name].lead_ps,
             "state_dependence_ps": float(np.mean(st.bracket(1)) * 1e12 - thr[c.name].lead_ps),
             **nominal(rows), "clk_to_dec_rows": rows}
        if c.name in meta:
            m = meta[c.name]
            d.update(tau_ps=m["tau_ps"], window_fs_3ns=m["window_fs_3ns"], meta=m)
        if c.name in kick:
            d.update(kickback=kick[c.name], cin=cin[c.name])
        out["corners"][c.name] = d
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
    return characterise([], c, samples, netlist, meta_form=None)["mc"]["offset_sigma_ps"] * 1e-12
