"""The flip-flop's metastability bench on the regeneration nodes, its fit, its checks and
its gate edges, on synthetic inputs (no simulation): cells/srff/bench.py."""
import math

import numpy as np
import pytest

from cells.srff import bench, postlayout
from overtake_tdc import kit

OFFSETS = (0.01, 0.03, 0.1, 0.3, 1.0)


def curve(tau_d_ps: float, tau_db_ps: float, t0_d_ps: float = 200.0, t0_db_ps: float = 250.0) -> list[dict]:
    """Decision time t0 - tau ln(lead beyond the threshold / 1 ps) on each side."""
    rows = []
    for o in OFFSETS:
        rows.append({"dlead_ps": +o, "clk_to_dec_ps": t0_d_ps - tau_d_ps * math.log(o)})
        rows.append({"dlead_ps": -o, "clk_to_dec_ps": t0_db_ps - tau_db_ps * math.log(o)})
    return rows


def window_fs(tau_ps: float, t0_ps: float, budget_ps: float = 3000.0) -> float:
    """Lead beyond the threshold (fs) whose decision takes budget_ps: 1 ps x exp(-(budget - t0) / tau)."""
    return 1e3 * math.exp(-(budget_ps - t0_ps) / tau_ps)


@pytest.mark.parametrize("taus", [(38.0, 58.0), (58.0, 38.0)])
def test_fit_sees_a_compressed_side_either_way(taus):
    """One side compressed (38 ps) and the other not (58 ps), in both orders: each side keeps
    its own slope, tau is the larger, the window the sum of the sides' (a single fit to both
    sides would report about 48 ps and a window orders of magnitude smaller)."""
    td, tdb = taus
    fit = bench.meta_fit(curve(td, tdb))
    assert fit["sides"]["d"]["tau_ps"] == pytest.approx(td, rel=1e-9)
    assert fit["sides"]["db"]["tau_ps"] == pytest.approx(tdb, rel=1e-9)
    assert fit["tau_ps"] == pytest.approx(max(taus), rel=1e-9)
    want = window_fs(td, 200.0) + window_fs(tdb, 250.0)
    assert fit["window_fs_3ns"] == pytest.approx(want, rel=1e-6)
    assert fit["window_fs_3ns"] == pytest.approx(sum(s["window_fs_3ns"] for s in fit["sides"].values()), rel=1e-12)
    # one line through both sides, as before: tau between the two, the window far too small
    d = np.array([abs(r["dlead_ps"]) for r in curve(td, tdb)]) * 1e-12
    t = np.array([r["clk_to_dec_ps"] for r in curve(td, tdb)]) * 1e-12
    slope, icpt = np.polyfit(np.log(d), t, 1)
    assert -slope * 1e12 < max(taus) - 5
    assert 2 * np.exp((3e-9 - icpt) / slope) * 1e15 < fit["window_fs_3ns"] * 1e-3


def test_fit_refuses_a_side_without_regeneration():
    flat = [dict(r, clk_to_dec_ps=100.0) if r["dlead_ps"] > 0 else r for r in curve(40, 40)]
    with pytest.raises(bench.MetaError, match="does not grow"):
        bench.meta_fit(flat)
    with pytest.raises(bench.MetaError, match="two or more"):
        bench.meta_fit([r for r in curve(40, 40) if r["dlead_ps"] < 0 or r["dlead_ps"] == 1.0])


@pytest.mark.parametrize("factor,ok", [(1 - 1e-6, True), (1 + 1e-6, False)])
def test_window_gate_edges(factor, ok):
    """The srff.window_fs_3ns gate through postlayout.window_errors: a window a hair under the
    limit passes, a hair over fails; so does a result missing a corner or whose total is not
    the sum of its sides."""
    g = bench.gate("window_fs_3ns")
    w = g.value * factor
    sides = {"d": {"window_fs_3ns": 0.25 * w, "tau_ps": 60.0}, "db": {"window_fs_3ns": 0.75 * w, "tau_ps": 70.0}}
    data = {"corners": {"tt_1p20_27": {"post": {"meta": {"sides": sides, "window_fs_3ns": w, "tau_ps": 70.0}}}}}
    assert (postlayout.window_errors(data, ["tt_1p20_27"]) == []) is ok
    assert g.holds(w) is ok
    assert postlayout.window_errors(data, ["tt_1p20_27", "ss_1p08_120"])      # a corner missing
    data["corners"]["tt_1p20_27"]["post"]["meta"]["window_fs_3ns"] = 0.5 * w   # not the sum
    assert postlayout.window_errors(data, ["tt_1p20_27"])


# ----------------------------------------------------------------------------- one run's read
def values(x_read: float, td=None, tdb=None, tclk=bench.M_EDGE + 40e-12) -> dict:
    v = {"tclk": tclk, "tx": tclk, "regen_read": x_read}
    if td is not None:
        v["treg_d"] = td
    if tdb is not None:
        v["treg_db"] = tdb
    return v


def test_meta_read_refuses_undecided_late_and_flipped_runs():
    t = bench.M_EDGE + 40e-12
    assert bench.meta_read(values(1.2, td=t + 300e-12), 1.2, "x") == (1, pytest.approx(300e-12))
    assert bench.meta_read(values(-1.2, tdb=t + 300e-12), 1.2, "x") == (0, pytest.approx(300e-12))
    with pytest.raises(bench.MetaError, match="undecided"):
        bench.meta_read(values(0.3, td=None), 1.2, "x")
    assert bench.meta_read(values(0.3), 1.2, "x", deep=True) == (1, None)       # deep: the sign counts
    with pytest.raises(bench.MetaError, match="undecided"):
        bench.meta_read(values(1e-4), 1.2, "x", deep=True)                       # under the floor
    with pytest.raises(bench.MetaError, match="then read"):
        bench.meta_read(values(-1.2, td=t + 300e-12), 1.2, "x")                 # committed, then flipped
    with pytest.raises(bench.MetaError, match="later than"):
        bench.meta_read(values(1.2, td=t + bench.READ_S + 1e-12), 1.2, "x")
    assert bench.meta_read(values(1.2, td=t + bench.READ_S - 1e-12), 1.2, "x")[0] == 1
    with pytest.raises(bench.MetaError, match="lags"):
        bench.meta_read(values(1.2, td=t + 1e-10, tclk=bench.M_EDGE + 2 * bench.CLK_LAG_MAX), 1.2, "x")


def test_regen_decision_takes_the_first_crossing_in_both_orders():
    assert bench.regen_decision({"a": 1e-9, "b": 2e-9}, "a", "b") == (1, 1e-9)
    assert bench.regen_decision({"a": 2e-9, "b": 1e-9}, "a", "b") == (0, 1e-9)
    assert bench.regen_decision({}, "a", "b") is None


# ----------------------------------------------------------------------------- the deep case
def q_values(crossings_after_edge_ns, q_end=1.08, qb_end=0.0):
    t0 = bench.M_EDGE + 40e-12
    v = {"tclk": t0, "q_end": q_end, "qb_end": qb_end}
    for name, t in zip(bench.Q_WATCH, crossings_after_edge_ns):
        v[name] = t0 + t * 1e-9
    return v


def test_q_watch_passes_a_clean_deep_decision():
    assert bench.q_watch_errors(q_values([2.4]), 1.08) == []
    assert bench.q_watch_errors(q_values([], q_end=0.0, qb_end=1.08), 1.08) == []


def test_q_watch_fails_a_planted_late_change_and_a_flip():
    """Planted waveforms: q changing after the read time (3 ns after the edge), q committed
    then flipped, q at mid-rail or equal to qb before the next edge: each fails."""
    late = bench.q_watch_errors(q_values([bench.READ_S * 1e9 + 0.001]), 1.08)
    assert any("after the read time" in e for e in late)
    flip = bench.q_watch_errors(q_values([1.0, 1.5], q_end=0.0, qb_end=1.08), 1.08)
    assert any("committed, then flipped" in e for e in flip)
    assert bench.q_watch_errors(q_values([1.0], q_end=0.5), 1.08)
    assert bench.q_watch_errors(q_values([1.0], q_end=1.08, qb_end=1.08), 1.08)
    assert bench.q_watch_errors(q_values([bench.READ_S * 1e9 - 0.001]), 1.08) == []


# ----------------------------------------------------------------------------- step halving
def meta_entry(tau_d, tau_db, w_d, w_db, step):
    return {"step": step, "sides": {"d": {"tau_ps": tau_d, "window_fs_3ns": w_d},
                                    "db": {"tau_ps": tau_db, "window_fs_3ns": w_db}}}


def test_precision_check_edges_in_both_orders():
    a = meta_entry(60.0, 62.0, 1e-17, 1e-16, "0.5p")
    tol, fac = bench.PRECISION_TAU_REL, bench.PRECISION_WINDOW_FACTOR
    for x, y in ((a, a), ):
        assert bench.precision_errors(x, y) == []
    near = meta_entry(60.0 * (1 + 0.99 * tol), 62.0, 1e-17 * fac * 0.99, 1e-16, "0.25p")
    far_tau = meta_entry(60.0 * (1 + 1.01 * tol), 62.0, 1e-17, 1e-16, "0.25p")
    far_win = meta_entry(60.0, 62.0, 1e-17, 1e-16 * fac * 1.01, "0.25p")
    for x, y in ((a, near), (near, a)):
        assert bench.precision_errors(x, y) == [], (x, y)
    for bad in (far_tau, far_win):
        assert bench.precision_errors(a, bad) and bench.precision_errors(bad, a)


# ----------------------------------------------------------------------------- the search
def test_estimate_finds_the_threshold_of_an_exact_law():
    """With the regeneration law exact (tau, and the db side slower by `skew`), one estimate
    lands on the threshold."""
    thr, tau, skew = -25e-12, 60e-12, 50e-12

    def t(x):
        return (200e-12 + (skew if x < thr else 0)) - tau * math.log(abs(x - thr) / 1e-12)
    for lo, hi in ((thr - 0.7e-12, thr + 0.2e-12), (thr - 1e-15, thr + 3e-12)):
        assert bench._estimate((lo, t(lo)), (hi, t(hi)), tau, skew) == pytest.approx(thr, abs=1e-24)


def test_search_brackets_a_synthetic_threshold_and_refuses_a_flip(monkeypatch):
    """MetaSearch against a made-up flop (its runs answered by the law, no simulator): the
    bracket closes on the threshold under tol with far fewer runs than halving; a flop whose
    decision flips back inside the bracket is an error."""
    c = kit.corner("tt_1p20_27")
    thr = -26.2844e-12

    class R:
        def __init__(self, x):
            d = abs(x - thr)
            won = x > thr
            t = bench.M_EDGE + 40e-12 + (190e-12 + (50e-12 if not won else 0) - 62e-12 * math.log(d / 1e-12))
            self.values = {"tclk": bench.M_EDGE + 40e-12, "tx": 0.0, "regen_read": 1.2 if won else -1.2,
                           ("treg_d" if won else "treg_db"): t}
            self.job = type("J", (), {"deck_path": "synthetic"})()

    s = bench.MetaSearch(c, -24.9e-12, 1e-21, bench.READ_S)
    for _ in range(60):
        if s.done():
            break
        s.record([(x, R(x)) for x in s.next_points()])
    r = s.result()
    assert s.done() and abs(r["lead"] - thr) < 1e-21 and r["bracket_s"] <= 1e-21
    assert r["runs"] < 0.6 * math.log2(2 * bench.META_HALF_PS * 1e-12 / 1e-21)   # halving: 33-34 runs
    # a pair whose lower point decided 1 and upper 0: the decision flips back
    s = bench.MetaSearch(c, -24.9e-12, 1e-21, bench.READ_S)
    s.record([(x, R(x)) for x in s.next_points()])
    a, b = s.next_points()
    flipped = [(a, R(thr + 1e-13)), (b, R(thr - 1e-13))]
    with pytest.raises(bench.MetaError, match="flips back"):
        s.record(flipped)
    # ends that do not bracket the threshold
    s = bench.MetaSearch(c, -40e-12, 1e-21, bench.READ_S)
    with pytest.raises(bench.MetaError, match="do not bracket"):
        s.record([(x, R(x)) for x in s.next_points()])


def test_cin_two_ways_edges():
    tol = bench.CIN_AGREE
    assert bench.cin_errors(2.0, 2.0 * (1 + 0.99 * tol)) == []
    assert bench.cin_errors(2.0 * (1 + 0.99 * tol), 2.0) == []
    assert bench.cin_errors(2.0, 2.0 * (1 + 1.01 * tol))
    assert bench.cin_errors(2.0 * (1 + 1.01 * tol), 2.0)
    assert bench.cin_errors(0.0, 2.0) and bench.cin_errors(2.0, float("nan"))
