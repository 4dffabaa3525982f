"""How a reported figure is held against its independent cross-check (docs/cross-checks.md).

Three kinds of agreement, each strict at its edge (a figure exactly at the tolerance passes,
one a hair beyond fails; NaN and infinities never agree):

* `within_abs(figure, check, tol)`: |figure - check| <= tol (same unit);
* `within_rel(figure, check, rel)`: |figure - check| <= rel * |check|;
* `within_factor(figure, check, factor)`: same sign, |check| <= |figure| factor and
  |figure| <= |check| factor
  (a hand model's agreement; factor < 2 so that a factor of 2 always fails).

`Agreement` keeps what was compared, for the message a failing test prints.
"""
from __future__ import annotations

import math
from dataclasses import dataclass


def _finite(*xs) -> bool:
    return all(isinstance(x, (int, float)) and math.isfinite(x) for x in xs)


@dataclass(frozen=True)
class Agreement:
    what: str
    figure: float
    check: float
    kind: str        # abs | rel | factor
    tol: float

    @property
    def holds(self) -> bool:
        f, c, t = self.figure, self.check, self.tol
        if not _finite(f, c, t) or t < 0:
            return False
        if self.kind == "abs":
            return abs(f - c) <= t
        if self.kind == "rel":
            return abs(f - c) <= t * abs(c)
        if self.kind == "factor":
            if t < 1 or f == 0 or c == 0 or (f > 0) != (c > 0):
                return False
            return abs(c) <= abs(f) * t and abs(f) <= abs(c) * t
        raise ValueError(f"unknown agreement kind {self.kind!r}: use abs, rel or factor")

    def __str__(self) -> str:
        tol = {"abs": f"+-{self.tol:g}", "rel": f"+-{100 * self.tol:g} %", "factor": f"x/ {self.tol:g}"}.get(self.kind, "?")
        verdict = "agrees" if self.holds else "DISAGREES"
        return f"{self.what}: {self.figure:.6g} against {self.check:.6g} ({tol}) {verdict}"


def within_abs(figure: float, check: float, tol: float, what: str = "") -> Agreement:
    return Agreement(what, figure, check, "abs", tol)


def within_rel(figure: float, check: float, rel: float, what: str = "") -> Agreement:
    return Agreement(what, figure, check, "rel", rel)


def within_factor(figure: float, check: float, factor: float, what: str = "") -> Agreement:
    return Agreement(what, figure, check, "factor", factor)
