"""Short form of every SR flip-flop bench, held to the cell's own limits (cells/srff/README.md)."""
import pytest

from cells.srff import bench
from overtake_tdc import kit


@pytest.fixture(scope="module")
def char():
    return bench.characterise(kit.corners("ci"), kit.TYPICAL[0], 20)


def test_threshold_offset_is_systematic_and_small_in_mismatch(char):
    mc = char["mc"]
    assert mc["samples"] == 20
    assert 0.05 < mc["offset_sigma_ps"] and bench.gate("offset_sigma_ps").holds(mc["offset_sigma_ps"])  # on, and small
    tt = char["corners"]["tt_1p20_27"]["offset_ps"]
    assert abs(mc["offset_mean_ps"] - tt) < 3 * mc["offset_sigma_ps"]


def test_no_state_dependence(char):
    for name, d in char["corners"].items():
        assert bench.gate("state_dependence_ps").holds(d["state_dependence_ps"]), name


def test_clock_to_decision_and_metastability(char):
    for name, d in char["corners"].items():
        assert bench.gate("nominal_ps").holds(d["nominal_ps"]), name
        assert bench.gate("window_fs_3ns").holds(d["window_fs_3ns"]), name
        # decisions slow down as the input approaches the threshold: regeneration is seen
        rows = sorted((r for r in d["clk_to_dec_rows"] if r["dlead_ps"] > 0), key=lambda r: r["dlead_ps"])
        assert rows[0]["clk_to_dec_ps"] > rows[-1]["clk_to_dec_ps"] + 50, name


def test_mid_rail_output_is_an_error_not_a_code():
    r = bench.runner.Result(bench.job(kit.TYPICAL[0], 0.0, 0, "fake"),
                            {"tclk": 1e-9, "tx": 1e-9, "q_early": 0.6, "q_late": 0.6, "qb_late": 0.6},
                            0.0, True)
    with pytest.raises(bench.FlopError, match="mid-rail"):
        bench.decision(r, 1.2)
    lost = bench.runner.Result(r.job, {"tclk": 1e-9, "tx": 1e-9, "q_early": 1.2, "q_late": 1.2,
                                       "qb_late": 0.0, "tdec_r": 1.5e-9}, 0.0, True)
    with pytest.raises(bench.FlopError, match="amplifier decided 0"):
        bench.decision(lost, 1.2)
