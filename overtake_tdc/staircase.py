"""Find the transitions of a staircase (input time -> integer code) by parallel bisection.

Used for a flip-flop's decision threshold (codes 0/1) and for a TDC's 15 code transitions
(codes 0..15). Every simulated point narrows the bracket of every transition it lies in, and
each round spends the runner's workers on the widest open brackets, so a few rounds of
`nproc` parallel runs pin all transitions down to `tol`.

A point that contradicts a monotonic staircase (code falls as the input rises) is kept and
reported; the transition is then taken as the first time the code reaches its level, the same
definition as overtake_tdc.measure uses on a swept curve.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import Callable

import numpy as np

from . import runner


@dataclass
class Staircase:
    key: str                                   # names this search (a corner, a Monte Carlo seed)
    make_job: Callable[[float], runner.Job]    # input (s) -> a job that measures the code there
    read: Callable[[runner.Result], int]       # job result -> code (raise on an invalid result)
    levels: tuple[int, ...]                    # find where the code first reaches each level
    lo: float                                  # code(lo) below every level
    hi: float                                  # code(hi) at or above every level
    points: dict[float, int] = field(default_factory=dict)

    def bracket(self, level: int) -> tuple[float, float]:
        """Last point below `level` before the first point at or above it."""
        xs = sorted(self.points)
        above = [x for x in xs if self.points[x] >= level]
        first = above[0] if above else self.hi
        below = [x for x in xs if x < first and self.points[x] < level]
        return (below[-1] if below else self.lo), first

    def transitions(self) -> dict[int, float]:
        return {k: float(np.mean(self.bracket(k))) for k in self.levels}

    def reversals(self) -> int:
        xs = sorted(self.points)
        c = [self.points[x] for x in xs]
        return int(sum(b < a for a, b in zip(c, c[1:])))


def _check_ends(s: Staircase):
    lo, hi = s.points[s.lo], s.points[s.hi]
    if lo >= min(s.levels) or hi < max(s.levels):
        raise ValueError(f"{s.key}: code {lo} at {s.lo:.4g} s and {hi} at {s.hi:.4g} s do not "
                         f"bracket levels {min(s.levels)}..{max(s.levels)}: widen the search range")


def solve(stairs: list[Staircase], tol: float, coarse: int = 0, splits: int = 1,
          max_rounds: int = 40, progress: bool = True) -> list[Staircase]:
    """Bisect every level of every staircase to a bracket narrower than `tol` (s).

    coarse: number of evenly spaced points evaluated first (with the two ends) -- the short
    form's "coarse sweep" before bisection. splits: points per open bracket and round (1 =
    bisection). It is fixed, never taken from the number of workers: the points simulated, and
    so every threshold and transition, are the same on 2 cores and on 8, and whichever
    staircases are solved together (they used to split brackets by `nproc // brackets`, which
    moved a flip-flop threshold by 0.006 ps between a one-corner and a five-corner solve)."""
    first = []
    for s in stairs:
        for x in np.linspace(s.lo, s.hi, max(coarse, 0) + 2):
            first.append((s, float(x)))
    evaluate(first, progress)
    for s in stairs:
        _check_ends(s)
    for _ in range(max_rounds):
        open_ = [(s, k, *s.bracket(k)) for s in stairs for k in s.levels
                 if s.bracket(k)[1] - s.bracket(k)[0] > tol]
        if not open_:
            return stairs
        # distinct brackets (several levels can share one), widest first
        uniq = {}
        for s, k, a, b in open_:
            uniq.setdefault((s.key, a, b), (s, a, b))
        brackets = sorted(uniq.values(), key=lambda t: t[1] - t[2])
        batch = []
        for s, a, b in brackets:
            for i in range(1, splits + 1):
                batch.append((s, a + (b - a) * i / (splits + 1)))
        evaluate(batch, progress)
    raise RuntimeError(f"staircase search did not converge to {tol:g} s in {max_rounds} rounds")


def evaluate(batch, progress: bool = True):
    """Simulate the (staircase, input) points not simulated yet and record their codes."""
    todo = [(s, x) for s, x in batch if x not in s.points]
    if not todo:
        return
    results = runner.run([s.make_job(x) for s, x in todo], progress=progress)
    for (s, x), r in zip(todo, results):
        s.points[x] = int(s.read(r))
