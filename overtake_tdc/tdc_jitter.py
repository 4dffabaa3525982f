"""Noise jitter of a TDC (both designs): runs, the estimator, its statistical error, the
comparisons its tests make, and the committed long form.

The figure. One conversion per run (the composite taps run, one period, tdc_bench.noise_deck)
with a white noise current on every delay-stage output of the block (Design.noisy_nodes: the
START split or input buffers, both lines, the STOP buffer or line), each following its stage's
input voltage with its cell's PSD at the corner (overtake_tdc/jitter.py, cells/inverter/noise.py
noise_table); runs differ only in the noise sequence (seeds 1..n), so the spread of a
transition over them is its noise jitter alone. The figure is that of the last transition
T15 = X15 - C15: sqrt(s^2(X15) + s^2(C15)), the START path's spread (X15 after the START pin)
and the STOP path's (C15 after the STOP pin) added as independent (figures()); its relative
standard error is split_error() (one spread of n runs: 1/sqrt(2(n - 1)), +-15 % at 24 runs;
two equal spreads: as 2n - 1 runs). Not in it: the flip-flop's own decision noise (its nodes
carry no source; the bench reads line crossings, not decisions) and flicker noise (a drift
over a 10 ns conversion: an offset to the loop).

Measured (long form, tdc_*/jitter_long.json, 24 runs at 2 ps, +-10-14 %), fs:

    corner        delay line  hand  ratio   Vernier  hand  ratio
    ff_1p32_m40      47.5      43   1.09      86      72   1.20
    tt_1p20_27       74.6      85   0.88     187     141   1.33
    ss_1p08_120     115.8     174   0.67     329     289   1.14
    sf_1p08_m40      83.4      98   0.86     235     162   1.46
    fs_1p08_m40      83.3     109   0.77     262     180   1.45

Hand: the first milestone's model (sizing/tdc_sizing.py, eq. 2.4, its sizes) at each corner,
with the lines as built: 15 stages, the Vernier's plus its 8 lead-in stages (added after the
milestone; with 15 its ratios are 1.41-1.80). CI repeats the first 5 runs at typical and
ss_1p08_120 (spec/tdc.yaml, the jitter row's `bound`) and holds the row on their 99 % upper
confidence bound (upper_bound), not on the estimate: 5 runs prove the 1.8 ps limit with the
figures 5-20 times under it, and the long form's 24 runs give the datasheet figure to +-15 %.

Corner trend (for the datasheets). Both TDCs' jitter is smallest at ff_1p32_m40 and largest at
ss_1p08_120, as the specification's reasoning for its slowest corner expects. A stage's jitter
is the noise charge its output collects while the edge crosses it, turned into time by the
current that moves the edge: at ss_1p08_120 the devices drive about 0.55x the current of
typical into the same load, so the edge takes 1.6x longer to collect noise and turns it into
time at a 0.55x slope, while the slow devices' noise current is only 0.8x typical's (kT is
1.3x higher at 120 C); at ff_1p32_m40 the opposite. The delay line's jitter thus follows its
stage delay, which is its LSB: 0.26, 0.27 and 0.27 % of the LSB at ff, tt and ss (18.2, 27.5
and 43.4 ps). The Vernier's follows its stage delay too (two inverters), not its LSB
td1 - td2: 1.1, 1.6 and 1.9 % of the LSB; its edges cross 2 x 23 inverters to the last
flip-flop against the delay line's 15, and the delay line's transition, the crossing of two
complementary lines, averages their independent noise (x0.7). The hand model has the same order
and a steeper trend (delay line 43 / 85 / 174 fs, x2.05 from tt to ss against x1.55): it grows
as the stage delay times sqrt(kT / (VDD (VDD - VT))), 1.3x from tt to ss, where the simulated
jitter per stage delay stays the same at all three corners. The difference is in the model's
noise-to-time step, not in the noise: its noise current 4kT gamma 2I / (VDD - VT) and the kit's
(.noise, input at the rail) fall alike from tt to ss (0.85x and 0.81x).

Why the figures moved (issue 14). The CI figures of 4 runs (+-35 %) were 0.4x the hand model
at typical and below typical at ss for the delay line: (1) 4 runs; (2) every source carried the
static stage's PSD at its trip point, the minimum of the stage's noise over its input voltage
-- a switching stage's conducting device gives 2.0-7.6x that, and with sources that follow
their stage's input the same seeds give 1.4-1.8x the jitter (delay line 1.77 / 1.78 / 1.44 at
tt / ss / ff, Vernier 1.84 at tt); (3) in the delay line the STOP buffer (cb, clk: it carries
its sources) adds the same noise to every transition (19.5 of 74.6 fs at typical) and the two
lines' noise averages, which with 4 runs made the profile along the taps look flat. The noise
step was not the cause.

Noise step and time origin. Runs start 0.2 ns after power-up (a node forgets its start in tens
of ps). The step NT is held against NT = 1 ps with the same seeds (jitter.NT0: the same noise
below 1/NT), sigma(NT) / sigma(1 ps): delay line at typical, 12 runs, 1.07 at 2 ps, 1.02 at 4
ps, 0.98 at 8 ps (paired differences 8-17 fs against 68 fs); Vernier, 6 runs, 1.000 at 2 ps,
0.99 at 4 ps, 1.08 at 8 ps (paired differences 5-23 fs against 216 fs). NT = 2 ps: the
Vernier's steps are set by its racing edges, so it costs no more than 8 ps there.

More samples per CPU second, measured. Taken: each run's START and STOP paths are two
independent samples (figures()); the Vernier's spreads are alike (132 / 133 fs at typical), so
13 runs give its +-15 %. Their correlation over the long forms' runs is 0.07 on average
(10 corners of 24 runs, +-0.07): the delay line's +0.50 at typical in runs 1-24 was chance,
runs 25-72 there give +0.004 (and 81.6 fs, +-9 %, against 74.6 fs from runs 1-24). Not taken: (a) a train of START/STOP pairs in one transient, each pair
a sample: the falling edges that reset the lines cost as much as the rising ones, so a pair
cost 7.3 s against 4.9 s for a one-conversion run (delay line, 8 ps) and 19.5 s against 20.8 s
(Vernier), and the Vernier's pairs, with the previous pair's edges still in the lines, moved
T15 by 1.1 ps against the one-pair run: not the same quantity. (b) Summing the variances of the
stage increments (15 per run): the delay line's increments are correlated at every lag with
alternating sign (-0.19, +0.12, -0.18 at lags 1-3, 40 runs), so no banded sum is unbiased. (c) A
looser tolerance (reltol 1e-3): the delay line's figure tripled (150 against 50 fs), numerical.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from . import kit, runner, spec
from . import tdc_bench as tb

NOISE_T0 = 0.2e-9       # first START edge of a noise run (source)
SEED0 = 1               # noise seeds SEED0 .. SEED0 + runs - 1
TARGET = 0.15           # relative standard error of every reported figure


@dataclass(frozen=True)
class Runs:
    """Noise runs per (block, corner): `default`, or an exception listed in `fewer` as
    ((block, corner), runs) -- a figure whose +-15 % the committed long form carries."""
    default: int
    fewer: tuple = ()

    def __call__(self, block: str, corner: str) -> int:
        return dict(self.fewer).get((block, corner), self.default)


def stat_error(n: int) -> float:
    """Relative standard error of a sample standard deviation of n Gaussian samples."""
    if n < 2:
        raise ValueError(f"a spread needs at least 2 runs, not {n}")
    return float(1.0 / np.sqrt(2.0 * (n - 1)))


def split_error(var_x: float, var_c: float, n: int) -> float:
    """Relative standard error of sqrt(s_x^2 + s_c^2), two independent sample variances of n
    Gaussian samples each: sqrt((var_x^2 + var_c^2) / (2 (n - 1))) / (var_x + var_c). Equal
    parts halve it against one spread of n (twice the degrees of freedom); one part alone gives
    stat_error(n)."""
    if n < 2:
        raise ValueError(f"a spread needs at least 2 runs, not {n}")
    if var_x + var_c <= 0:
        return float("inf")          # no spread at all (noise off): no relative error to speak of
    return float(np.sqrt((var_x ** 2 + var_c ** 2) / (2.0 * (n - 1))) / (var_x + var_c))


def chi2_cdf(x: float, dof: int) -> float:
    """P(chi^2 with `dof` degrees of freedom <= x): the regularised lower incomplete gamma
    function P(dof/2, x/2), summed as its power series (converges for every x >= 0)."""
    if dof < 1:
        raise ValueError(f"chi-square needs at least 1 degree of freedom, not {dof}")
    if x <= 0:
        return 0.0
    a, z = dof / 2.0, x / 2.0
    term = total = 1.0 / a
    k = 0
    while term > 1e-17 * total:
        k += 1
        term *= z / (a + k)
        total += term
        if k > 100000:
            raise ArithmeticError(f"chi2_cdf({x}, {dof}): the series did not converge")
    return float(min(1.0, total * math.exp(-z + a * math.log(z) - math.lgamma(a))))


def chi2_quantile(p: float, dof: int) -> float:
    """x with chi2_cdf(x, dof) = p, by bisection to a relative 1e-12."""
    if not 0 < p < 1:
        raise ValueError(f"a quantile needs 0 < p < 1, not {p}")
    lo, hi = 0.0, float(dof)
    while chi2_cdf(hi, dof) < p:
        hi *= 2.0
    while hi - lo > 1e-12 * hi:
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if chi2_cdf(mid, dof) < p else (lo, mid)
    return 0.5 * (lo + hi)


def upper_bound(var_x: float, var_c: float, n: int, confidence: float) -> float:
    """Upper confidence bound on sqrt(sigma_x^2 + sigma_c^2) from two independent sample
    variances of n Gaussian runs each (the START and STOP path spreads): each variance bounded
    by (n - 1) s^2 / chi2_quantile(alpha / 2, n - 1), alpha = 1 - confidence, so that both
    bounds hold together with at least `confidence` (Bonferroni; no assumption that the two
    spreads are alike), then summed. Same units as the square roots of the variances."""
    if n < 2:
        raise ValueError(f"a spread needs at least 2 runs, not {n}")
    if not 0 < confidence < 1:
        raise ValueError(f"confidence must be between 0 and 1, not {confidence}")
    if var_x < 0 or var_c < 0 or not (math.isfinite(var_x) and math.isfinite(var_c)):
        raise ValueError(f"variances must be finite and >= 0, not {var_x}, {var_c}")
    q = chi2_quantile((1.0 - confidence) / 2.0, n - 1)
    return float(math.sqrt((n - 1) * (var_x + var_c) / q))


def bound_confidence() -> float:
    """The confidence of the jitter row's upper bound (spec/tdc.yaml)."""
    return spec.committed().row("jitter").bound.confidence


def runs_for(rel_error: float) -> int:
    """The fewest runs whose sigma has at most this relative standard error (one spread)."""
    return int(np.ceil(1.0 + 1.0 / (2.0 * rel_error ** 2)))


def _runs(runs, block: str, corner: str) -> int:
    n = runs(block, corner) if callable(runs) else int(runs)
    if n < 2:
        raise ValueError(f"{block} at {corner}: {n} noise run(s) give no spread; set at least 2 "
                         f"(overtake_tdc/tdc_flow.py SCOPES jitter_seeds)")
    return n


def jobs(d: tb.Design, corners, runs, nt: float, psd: dict, windows: dict,
         scale: float = 1.0, seed0: int = SEED0, bench: str = "jitter") -> list[tuple]:
    """(corner, job) of the noise runs per corner (`runs`: a number, or Runs), seeds seed0..,
    noise amplitude x scale. `psd`: corner name -> {cell: PSD or noise table}; `windows`:
    corner name -> (gap, tail) (tdc_flow.windows)."""
    return [(c, tb.noise_job(d, c, windows[c.name], nt, psd[c.name], s, scale, t0=NOISE_T0, bench=bench))
            for c in corners for s in range(seed0, seed0 + _runs(runs, d.block, c.name))]


@dataclass
class Samples:
    """X_k, C_k (s after their pins) of every run at one corner, rows in seed order."""
    x: np.ndarray
    c: np.ndarray
    seeds: tuple
    nt: float
    scale: float
    cpu_s: float

    @property
    def t(self) -> np.ndarray:
        """Transitions T_k = X_k - C_k of flops 1..15 (no threshold: it cancels in a spread)."""
        return (self.x - self.c)[:, 1:]


def run(d: tb.Design, corners, runs, nt: float, psd: dict, windows: dict,
        scale: float = 1.0, seed0: int = SEED0, bench: str = "jitter") -> dict[str, Samples]:
    js = jobs(d, corners, runs, nt, psd, windows, scale, seed0, bench)
    return collect(js, runner.run([j for _, j in js]), nt, scale, seed0)


def collect(js: list[tuple], res: list, nt: float, scale: float = 1.0, seed0: int = SEED0) -> dict[str, Samples]:
    """Samples per corner from the (corner, job) list and its results, in seed order."""
    out: dict[str, list] = {}
    for (c, _), r in zip(js, res):
        out.setdefault(c.name, []).append(r)
    samples = {}
    for name, rs in out.items():
        xs, cs = zip(*(tb.tap_times(r) for r in rs))
        samples[name] = Samples(np.array(xs), np.array(cs), tuple(range(seed0, seed0 + len(rs))), nt, scale,
                                float(sum(r.cpu_s for r in rs)))
    return samples


def sigma(values) -> float:
    """Sample standard deviation (n - 1), seconds in, seconds out."""
    v = np.asarray(values, float)
    if len(v) < 2:
        raise ValueError(f"a spread needs at least 2 runs, not {len(v)}")
    return float(v.std(ddof=1))


def figures(s: Samples) -> dict:
    """The stored jitter figures of one corner (ps).

    The figure is sqrt(s^2(X15) + s^2(C15)): the START path's spread (X15, after the START pin)
    and the STOP path's (C15, after the STOP pin) added as independent. They are: their noise
    sources are disjoint, and no path couples them before C15 (the STOP edge reaches a flop
    after the START edge has settled its inputs; in the Vernier 10 LSB behind, beyond the 7
    LSB over which a firing flop moves the START edge). Each run is then two samples: with the
    two spreads alike (the Vernier) this halves the statistical error's square against the
    spread of T15 = X15 - C15 itself, which is kept beside it (`jitter_direct_ps`) with the
    correlation of X15 and C15 over the runs (`xc_corr`; tests hold both)."""
    x, c = s.x, s.c
    n = len(x)
    vx, vc = x.var(axis=0, ddof=1), c.var(axis=0, ddof=1)
    sig = np.sqrt(vx + vc)[1:]                       # transitions 1..15
    t15 = s.t[:, -1]
    conf = bound_confidence()
    return {"jitter_rms_ps": float(sig[-1] * 1e12), "jitter_stat_rel": split_error(vx[-1], vc[-1], n),
            "jitter_ucb_ps": upper_bound(vx[-1] * 1e24, vc[-1] * 1e24, n, conf), "jitter_confidence": conf,
            "jitter_first_ps": float(sig[0] * 1e12), "jitter_all_ps": (sig * 1e12).tolist(),
            "jitter_start_ps": float(np.sqrt(vx[-1]) * 1e12), "jitter_stop_ps": float(np.sqrt(vc[-1]) * 1e12),
            "jitter_direct_ps": sigma(t15) * 1e12,
            "xc_corr": float(np.corrcoef(x[:, -1], c[:, -1])[0, 1]) if vx[-1] * vc[-1] > 0 else None,
            "runs": n, "noise_step_ps": s.nt * 1e12, "seed0": s.seeds[0], "cpu_s": s.cpu_s,
            "t15_ps": (t15 * 1e12).tolist(), "x15_ps": (x[:, -1] * 1e12).tolist(),
            "c15_ps": (c[:, -1] * 1e12).tolist()}


# ------------------------------------------------------------------ comparisons (tests feed them)
HAND_FACTOR = 2.0        # a figure against the first milestone's hand model
OFF_LIMIT = 0.10         # noise sources off: the spread left, against the figure
DOUBLED = (1.8, 2.2)     # noise amplitude doubled, same seeds: the figure's ratio


def within_factor(measured: float, hand: float, factor: float = HAND_FACTOR) -> bool:
    """measured within a factor of `factor` of hand, either way (both must be positive)."""
    if not (measured > 0 and hand > 0):
        return False
    return 1.0 / factor <= measured / hand <= factor


def off_is_floor(off: float, figure: float, limit: float = OFF_LIMIT) -> bool:
    """The spread with the noise sources off is under `limit` of the figure."""
    return figure > 0 and 0 <= off < limit * figure


def doubles(doubled: float, single: float, band: tuple[float, float] = DOUBLED) -> bool:
    """The figure with every noise amplitude doubled (same seeds) is about twice the figure."""
    return single > 0 and band[0] <= doubled / single <= band[1]


def hand_ratio(measured_ps: float, hand_ps: float) -> float:
    return float(measured_ps / hand_ps)


def corners_named(names) -> list[kit.Corner]:
    return kit.corners(",".join(names))


# ------------------------------------------------------------------ committed long form
METHOD = ("bias-following white sources (cells/inverter/noise.py noise_table), one conversion "
          "per run (tdc_bench.noise_deck), latches set by .ic, T0 0.2 ns")


def long_form(figures: dict, fingerprint: str, nt: float, seed0: int = SEED0) -> dict:
    """The committed digest of the long form's jitter: per corner the figure, its statistical
    error, the START and STOP path spreads and every run's T15 (ps)."""
    keep = ("jitter_rms_ps", "jitter_stat_rel", "jitter_start_ps", "jitter_stop_ps", "jitter_direct_ps",
            "xc_corr", "runs", "x15_ps", "c15_ps")
    return {"note": "long-form jitter (python -m <block>.bench --jitter-long); CI holds its runs against these",
            "fingerprint": fingerprint, "method": METHOD, "noise_step_ps": nt * 1e12, "seed0": seed0,
            "t0_ns": NOISE_T0 * 1e9,
            "corners": {name: {k: f[k] for k in keep} for name, f in sorted(figures.items())}}


def write_long(path, figures: dict, fingerprint: str, nt: float) -> dict:
    import json
    data = long_form(figures, fingerprint, nt)
    path.write_text(json.dumps(data, indent=1) + "\n")
    return data


class StaleLongForm(RuntimeError):
    """The committed long form was made from other netlists or another noise method."""


def read_long(path, fingerprint: str, nt: float, block: str) -> dict:
    """The committed long form, refused (with the command that rewrites it) if it was not made
    from these netlists by this method."""
    import json
    fix = (f"rewrite it with `python -m {block}.bench --jitter-long` (long form: 24 runs at each "
           f"extreme corner; about 1 CPU-hour for the Vernier)")
    if not path.is_file():
        raise StaleLongForm(f"{path} is missing: {fix}")
    data = json.loads(path.read_text())
    want = {"fingerprint": fingerprint, "method": METHOD, "noise_step_ps": nt * 1e12, "seed0": SEED0,
            "t0_ns": NOISE_T0 * 1e9}
    wrong = [k for k, v in want.items() if data.get(k) != v]
    if wrong:
        raise StaleLongForm(f"{path}: {', '.join(wrong)} differ from the current netlists/method: {fix}")
    return data
