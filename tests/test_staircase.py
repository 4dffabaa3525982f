"""Parallel bisection of a staircase: the points it simulates, and so every transition, do not
depend on the number of workers or on which staircases are solved together."""
import math

import pytest

from overtake_tdc import runner, staircase


def _fake_run(jobs, workers=None, progress=True):
    return [runner.Result(j, {"x": j}, 0.0, True) for j in jobs]


def _stair(key, thresholds):
    levels = tuple(range(1, len(thresholds) + 1))
    return staircase.Staircase(key=key, make_job=lambda x: x,
                               read=lambda r: sum(r["x"] >= t for t in thresholds),
                               levels=levels, lo=0.0, hi=1.0)


@pytest.mark.parametrize("jobs", ["1", "2", "8"])
def test_points_do_not_depend_on_workers_or_company(monkeypatch, jobs):
    monkeypatch.setattr(runner, "run", _fake_run)
    monkeypatch.setenv("TDC_JOBS", jobs)
    alone = staircase.solve([_stair("a", [0.3141])], 1e-4, coarse=8, progress=False)[0]
    together = staircase.solve([_stair("a", [0.3141]), _stair("b", [0.2, 0.7, 0.71])], 1e-4,
                               coarse=8, progress=False)[0]
    assert alone.points == together.points
    lo, hi = alone.bracket(1)
    assert lo < 0.3141 <= hi and hi - lo < 1e-4
    # the same points whatever TDC_JOBS says: bisection only
    # 8 coarse points and the 2 ends, then one point a round: (1/9) / 2**11 < 1e-4
    assert len(alone.points) == 10 + math.ceil(math.log2((1 / 9) / 1e-4))


def test_splits_are_the_callers_choice(monkeypatch):
    monkeypatch.setattr(runner, "run", _fake_run)
    three = staircase.solve([_stair("a", [0.3141])], 1e-4, coarse=8, splits=3, progress=False)[0]
    lo, hi = three.bracket(1)
    assert lo < 0.3141 <= hi and hi - lo < 1e-4
