"""Delay inverters: chain delay at typical and extremes, and the trnoise jitter method."""
import pytest

from cells.inverter import bench, noise
from overtake_tdc import kit, spec


def test_chain_delay_at_corners():
    d = bench.delays(kit.corners("ci"), "dinv6")
    tt, ss, ff = d["tt_1p20_27"], d["ss_1p08_120"], d["ff_1p32_m40"]
    # rising and falling delays match at typical (Wp/Wn = 1.4): the complementary lines rely on it
    assert abs(tt["tphl"] - tt["tplh"]) < 0.05 * tt["tphl"]
    assert ff["tphl"] < tt["tphl"] < ss["tphl"]
    assert 20 < tt["tphl"] < 32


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
