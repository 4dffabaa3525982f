"""Noise jitter of a TDC (both designs): runs, the estimator, its statistical error, and the
comparisons its tests make.

The figure. One conversion per run (the composite taps run, one period, tdc_bench.noise_deck)
with a white noise current on every delay-stage output of the block (Design.noisy_nodes: the
START split or input buffers, both lines, the STOP buffer or line, each with the thermal PSD of
its own cell at the corner, cells/inverter/noise.py); `seeds` runs differ only in the noise
sequence, so the spread of a transition over them is its noise jitter alone. The figure is
the sample standard deviation of the last transition T15 = X15 - C15 over the runs; its
relative standard error is 1/sqrt(2(n-1)) (Gaussian samples: T15 is linear in the noise,
tests/test_tdc_jitter.py), +-15 % at 23 runs. The spread of X15 (the START path) and of C15
(the STOP path) are stored beside it: their noise sources are disjoint, so their squares add
to the figure's.

What is not in it: the flip-flop's own decision noise (its internal nodes carry no source;
the bench reads line crossings, not decisions) and flicker noise (a drift over one 10 ns
conversion, an offset to the loop).

Noise step and time origin. Runs start 0.2 ns after power-up (a node forgets its start in
tens of ps). The step NT is held against NT = 1 ps with the same seeds (jitter.NT0: the same
noise below 1/NT): delay line at typical, 12 runs, sigma(NT)/sigma(1 ps) = 0.99 at 2 ps,
1.09 at 4 ps, 0.98 at 8 ps; Vernier at typical, 8 runs: 0.99 at 2 ps, 0.99 at 4 ps, 1.06 at
8 ps (the runs' paired differences 3-15 fs against figures of 50 and 130 fs). CI and the long
form run at 2 ps: within 2 % of 1 ps for both designs, and for the Vernier no dearer than 8 ps
(its steps are set by the racing edges, not by NT).

More samples per CPU second, measured and not taken: (a) a train of START/STOP pairs in one
transient (every pair a sample): the falling edges that reset the lines cost as much as the
rising ones, so a pair cost 7.3 s against 4.9 s for a one-conversion run (delay line, 8 ps),
19.5 s against 20.8 s (Vernier), and the Vernier's pairs, with the previous pair's edges still
in the lines, moved T15 by 1.1 ps against the one-pair run: not the same quantity. (b)
Summing the variances of the stage increments (15 samples per run): the delay line's
increments are correlated at every lag with alternating sign (-0.19, +0.12, -0.18 at lags 1-3,
40 runs: the crossing of two complementary lines weighs their difference with the tap's
polarity), so no banded sum is unbiased. (c) A looser tolerance (reltol 1e-3) halves the
Vernier's cost and triples the delay line's figure (150 against 50 fs): numerical, not noise.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from . import kit, runner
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


def runs_for(rel_error: float) -> int:
    """The fewest runs whose sigma has at most this relative standard error."""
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
    """The stored jitter figures of one corner (ps)."""
    t = s.t
    sig = t.std(axis=0, ddof=1)
    n = len(t)
    return {"jitter_rms_ps": float(sig[-1] * 1e12), "jitter_stat_rel": stat_error(n),
            "jitter_first_ps": float(sig[0] * 1e12), "jitter_all_ps": (sig * 1e12).tolist(),
            "jitter_start_ps": sigma(s.x[:, -1]) * 1e12, "jitter_stop_ps": sigma(s.c[:, -1]) * 1e12,
            "runs": n, "noise_step_ps": s.nt * 1e12, "seed0": s.seeds[0], "cpu_s": s.cpu_s,
            "t15_ps": (t[:, -1] * 1e12).tolist()}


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
    keep = ("jitter_rms_ps", "jitter_stat_rel", "jitter_start_ps", "jitter_stop_ps", "runs", "t15_ps")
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
    fix = (f"rewrite it with `python -m {block}.bench --jitter-long` (long form: 23 runs at each "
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
