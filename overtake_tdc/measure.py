"""Static figures of a TDC from its transfer curve (input time -> output code).

Definitions used throughout the project (the spec table names them):

* transition T_k (k = 1..N-1): input time at which the output first reaches code >= k.
  From a sampled curve it is the midpoint of the two samples that bracket it (error at
  most half the sweep step); a bisection bench hands the transitions in directly.
* LSB: average step, (T_{N-1} - T_1) / (N - 2) -- the endpoint fit.
* offset: input time of the start of code 0 on the endpoint line, T_1 - LSB
  (ideally 0: a zero time difference gives code 0 from its lower edge).
* full scale: span the N codes cover with the two end codes given one LSB each,
  T_{N-1} - T_1 + 2 LSB (ideally N LSB).
* DNL_k = (T_{k+1} - T_k)/LSB - 1 for the inner codes 1..N-2 (end codes are open).
  A missing code has zero width: DNL = -1.
* INL_k = (T_k - (T_1 + (k-1) LSB))/LSB, endpoint-fitted, k = 1..N-1.
* Both are reported as max |value| (the spec's definition) and as peak-to-peak
  (max - min, the reference thesis's way of quoting them).
"""
from __future__ import annotations

from dataclasses import asdict, dataclass

import numpy as np


class CurveError(ValueError):
    """The transfer curve cannot give trustworthy figures; the message says what to change."""


@dataclass
class TdcFigures:
    n_codes: int
    transitions_ps: list[float]
    lsb_ps: float
    offset_ps: float
    full_scale_ps: float
    dnl_lsb: list[float]
    inl_lsb: list[float]
    dnl_max_lsb: float
    inl_max_lsb: float
    dnl_pp_lsb: float
    inl_pp_lsb: float
    missing_codes: list[int]
    codes_seen: int
    monotonic: bool
    reversals: int

    def as_dict(self) -> dict:
        return asdict(self)


def from_transitions(transitions_ps, n_codes: int = 16, *, seen=None, monotonic=True,
                     reversals: int = 0) -> TdcFigures:
    """Figures from the N-1 code transition times (ps), in code order."""
    t = np.asarray(transitions_ps, dtype=float)
    if t.ndim != 1 or len(t) != n_codes - 1:
        raise CurveError(f"need {n_codes - 1} transitions for {n_codes} codes, got {t.size}")
    if n_codes < 4:
        raise CurveError("need at least 4 codes to define an LSB and a DNL")
    if not np.all(np.isfinite(t)):
        raise CurveError("a transition time is not finite")
    span = t[-1] - t[0]
    if span <= 0:
        raise CurveError(f"last transition ({t[-1]:.3g} ps) is not after the first ({t[0]:.3g} ps)")
    lsb = span / (n_codes - 2)
    widths = np.diff(t)
    dnl = widths / lsb - 1.0
    inl = (t - (t[0] + lsb * np.arange(n_codes - 1))) / lsb
    missing = [k for k in range(1, n_codes - 1) if widths[k - 1] <= 0]
    if seen is not None:
        missing = sorted(set(missing) | {k for k in range(n_codes) if k not in set(seen)})
    return TdcFigures(
        n_codes=n_codes,
        transitions_ps=[float(x) for x in t],
        lsb_ps=float(lsb),
        offset_ps=float(t[0] - lsb),
        full_scale_ps=float(span + 2 * lsb),
        dnl_lsb=[float(x) for x in dnl],
        inl_lsb=[float(x) for x in inl],
        dnl_max_lsb=float(np.max(np.abs(dnl))),
        inl_max_lsb=float(np.max(np.abs(inl))),
        dnl_pp_lsb=float(np.ptp(dnl)),
        inl_pp_lsb=float(np.ptp(inl)),
        missing_codes=missing,
        codes_seen=n_codes - len(missing) if seen is None else len(set(seen) & set(range(n_codes))),
        monotonic=monotonic,
        reversals=reversals,
    )


def transitions(time_ps, code, n_codes: int = 16) -> np.ndarray:
    """T_k for k = 1..N-1 from a swept curve: midpoint of the samples bracketing the first
    time the code reaches >= k."""
    t = np.asarray(time_ps, dtype=float)
    c = np.asarray(code, dtype=int)
    out = np.empty(n_codes - 1)
    for k in range(1, n_codes):
        idx = np.flatnonzero(c >= k)
        i = idx[0]
        out[k - 1] = 0.5 * (t[i - 1] + t[i])
    return out


def from_curve(time_ps, code, n_codes: int = 16) -> TdcFigures:
    """Figures from a swept transfer curve; refuses a curve that cannot give them."""
    t = np.asarray(time_ps, dtype=float)
    c = np.asarray(code)
    if t.shape != c.shape or t.ndim != 1:
        raise CurveError(f"time and code must be 1-D and equally long ({t.shape} vs {c.shape})")
    if len(t) < n_codes:
        raise CurveError(f"{len(t)} points cannot resolve {n_codes} codes: sweep at least "
                         f"{n_codes} points, with steps finer than LSB/2 (the report uses LSB/20)")
    if np.any(np.diff(t) <= 0):
        raise CurveError("input times must increase strictly along the sweep")
    if not np.all(np.equal(np.mod(c, 1), 0)) or c.min() < 0 or c.max() >= n_codes:
        raise CurveError(f"codes must be integers in 0..{n_codes - 1}")
    c = c.astype(int)
    if c[0] != 0:
        raise CurveError(f"the sweep starts at code {c[0]}, not 0: start it earlier")
    if c[-1] != n_codes - 1:
        raise CurveError(f"the sweep ends at code {c[-1]}, not {n_codes - 1}: extend it")
    steps = np.diff(c)
    reversals = int(np.sum(steps < 0))
    figs = from_transitions(transitions(t, c, n_codes), n_codes, seen=set(c.tolist()),
                            monotonic=reversals == 0, reversals=reversals)
    max_step = float(np.max(np.diff(t)))
    if max_step > figs.lsb_ps / 2:
        raise CurveError(f"sweep step {max_step:.3g} ps is coarser than LSB/2 "
                         f"({figs.lsb_ps / 2:.3g} ps): the transitions would be guesses; refine it")
    return figs
