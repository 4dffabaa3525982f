"""Delay inverters: chain delay at typical and extremes, and the trnoise jitter method."""
import pytest

from cells.inverter import bench, crosscheck, noise
from overtake_tdc import kit, spec
from sizing import delay_model


def test_chain_delay_at_corners():
    d = bench.delays(kit.corners("ci"), "dinv6")
    tt, ss, ff = d["tt_1p20_27"], d["ss_1p08_120"], d["ff_1p32_m40"]
    # rising and falling delays match at typical (Wp/Wn = 1.4): the complementary lines rely on it
    assert bench.edges_match(tt)
    assert ff["tphl"] < tt["tphl"] < ss["tphl"]
    assert 20 < tt["tphl"] < 32


def test_edge_match_at_its_limit():
    """5 % of tpHL either way: just inside holds, just outside fails; a missing edge is an error."""
    assert bench.edges_match({"tphl": 100.0, "tplh": 104.9}) and bench.edges_match({"tphl": 100.0, "tplh": 95.1})
    assert not bench.edges_match({"tphl": 100.0, "tplh": 105.1})
    assert not bench.edges_match({"tphl": 100.0, "tplh": 94.9})
    with pytest.raises(KeyError):
        bench.edges_match({"tphl": 100.0})


def test_trnoise_reproduces_noise_psd_at_typical():
    chk = noise.psd_check(kit.TYPICAL[0], "dinv6")
    assert spec.gate("inverter.psd_error_db").holds(chk["error_db"]), chk["error_db"]
    # the PSD the TDC jitter benches inject is the thermal noise of the stage, not a free knob
    assert 1e-23 < chk["s_i"] < 1e-22


def test_noise_table_follows_the_switching_device():
    """The PSD a stage's noise source follows: at the trip point the static PSD (its minimum,
    both devices at Vgs = Vm), with the input at either rail the conducting device's, over
    twice that (the stationary trip-point PSD understated a switching stage's noise)."""
    c = kit.TYPICAL[0]
    t = noise.noise_table(c, "dinv6")
    s_trip = noise.noise_psd(c, "dinv6")["s_i"]
    assert min(t.s) == pytest.approx(s_trip, rel=0.05)
    assert t.s[0] > 2 * s_trip and t.s[-1] > 2 * s_trip
    assert t.v[0] == 0 and t.v[-1] == pytest.approx(c.vdd)


def test_line_jitter_is_noise_not_numerics():
    lj = noise.line_jitter(kit.TYPICAL[0], "dinv6", edges=12)
    assert lj["sigma_line_ps"] > 10 * lj["floor_line_ps"]
    assert 5 < lj["sigma_stage_fs"] < 60


def test_noise_runs_repeat_bit_for_bit(tmp_path, monkeypatch):
    """The same noise deck run twice from scratch (two build folders, nothing cached) gives the
    same waveform to the last bit; another seed gives another one. (ngspice 45's own trnoise
    ignores every seed: overtake_tdc/jitter.py.)"""
    import numpy as np
    from overtake_tdc import jitter, runner
    c = kit.TYPICAL[0]
    runs = []
    for k in range(2):
        monkeypatch.setattr(runner, "BUILD", tmp_path / f"build{k}")
        runs.append(noise.trnoise_psd(c, "dinv6", 0.6, 4e-23, tstop=12e-9))
    (f0, p0), (f1, p1) = runs
    assert np.array_equal(f0, f1) and np.array_equal(p0, p1)
    a = jitter.noise_sources("n", [("x", 4e-23)], 1e-12, 1e-9, seed=1)
    assert a == jitter.noise_sources("n", [("x", 4e-23)], 1e-12, 1e-9, seed=1)
    assert a != jitter.noise_sources("n", [("x", 4e-23)], 1e-12, 1e-9, seed=2)
    # filesource reads short lines: more than jitter.COLUMNS nodes take more than one instance
    many = jitter.noise_sources("n", [(f"x{i}", 4e-23) for i in range(2 * jitter.COLUMNS + 1)], 1e-12, 1e-9, seed=1)
    assert many.count(" filesource ") == 3
    with pytest.raises(ValueError, match="fixed seed"):
        jitter.noise_sources("n", [("x", 4e-23)], 1e-12, 1e-9, seed=None)


# ----------------------------------------------------------------------------- cross-checks
@pytest.fixture(scope="module")
def measured():
    """Both cells' chain delays at the ci corners (dinv6: the same decks as above, cached)."""
    return {cell: bench.delays(kit.corners("ci"), cell) for cell in ("dinv6", "dinv14")}


def test_stage_delays_printed_are_measured_and_agree_with_the_hand_model(measured):
    printed = crosscheck.table_from_readme()
    for cell in ("dinv6", "dinv14"):
        assert set(printed[cell]) == set(measured[cell])
        for corner, m in measured[cell].items():
            for edge in ("tphl", "tplh"):
                assert printed[cell][corner][edge] == pytest.approx(m[edge], rel=5e-4), (cell, corner, edge)
        res = crosscheck.check(printed[cell], cell)
        assert res["edge_errors"] == [] and res["skew_errors"] == [], res
    # the asymmetry the skewed corners add is the physical one: slow NMOS, slow falling edge
    sf, fs = measured["dinv6"]["sf_1p08_m40"], measured["dinv6"]["fs_1p08_m40"]
    assert sf["tphl"] > 1.05 * sf["tplh"] and fs["tplh"] > 1.05 * fs["tphl"]


def test_inverter_crosscheck_fails_a_factor_of_two_and_a_swapped_edge():
    printed = crosscheck.table_from_readme()["dinv6"]
    hand = crosscheck.hand_delays([kit.corner(c) for c in printed], "dinv6")
    for corner in printed:
        for edge in ("tphl", "tplh"):
            for f in (2.0, 0.5):
                bad = {c: dict(d) for c, d in printed.items()}
                bad[corner][edge] *= f
                assert crosscheck.edge_errors(bad, hand), (corner, edge, f)
    for corner in ("sf_1p08_m40", "fs_1p08_m40"):   # where the two edges differ (8-12 %)
        bad = {c: dict(d) for c, d in printed.items()}
        bad[corner] = {"tphl": printed[corner]["tplh"], "tplh": printed[corner]["tphl"]}
        assert crosscheck.skew_errors(bad, hand), corner
        assert not crosscheck.edge_errors(bad, hand)   # the edge tolerance alone would not see it
    # the hand model before issue 14 (six units taken as one 6-um device) fails the same check
    old = {c: {"tphl": s.tphl * 1e12, "tplh": s.tplh * 1e12} for c, s in
           ((c, delay_model.line_stage(kit.corner(c), delay_model.Inverter(6.0, 8.4))) for c in printed)}
    assert any("sf_1p08_m40" in e for e in crosscheck.skew_errors(printed, old))
