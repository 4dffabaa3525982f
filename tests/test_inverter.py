"""Delay inverters: chain delay at typical and extremes, and the trnoise jitter method."""
import pytest

from cells.inverter import bench, noise
from overtake_tdc import kit


def test_chain_delay_at_corners():
    d = bench.delays(kit.corners("ci"), "dinv6")
    tt, ss, ff = d["tt_1p20_27"], d["ss_1p08_120"], d["ff_1p32_m40"]
    # rising and falling delays match at typical (Wp/Wn = 1.4): the complementary lines rely on it
    assert abs(tt["tphl"] - tt["tplh"]) < 0.05 * tt["tphl"]
    assert ff["tphl"] < tt["tphl"] < ss["tphl"]
    assert 20 < tt["tphl"] < 32


def test_trnoise_reproduces_noise_psd_at_typical():
    chk = noise.psd_check(kit.TYPICAL[0], "dinv6")
    assert abs(chk["error_db"]) < 1.0, chk["error_db"]
    # the PSD the TDC jitter benches inject is the thermal noise of the stage, not a free knob
    assert 1e-23 < chk["s_i"] < 1e-22


def test_line_jitter_is_noise_not_numerics():
    lj = noise.line_jitter(kit.TYPICAL[0], "dinv6", edges=12)
    assert lj["sigma_line_ps"] > 10 * lj["floor_line_ps"]
    assert 5 < lj["sigma_stage_fs"] < 60
