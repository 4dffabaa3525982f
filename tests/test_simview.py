"""The nominal simulation view (parallel identical instances merged into one with m=N) gives
the same tap times as the netlist with every unit drawn, and leaves anything else alone."""
import numpy as np
import pytest

from overtake_tdc import kit, runner, simview
from overtake_tdc import tdc_bench as tb


def test_merges_only_instances_that_differ_in_name():
    text = """* demo
.subckt a x y vdd vss
X1 x y vdd vss dinv_unit
X2 x y vdd vss dinv_unit
X3 x y vdd vss dinv_unit m=2
X4 y x vdd vss dinv_unit
X5 x y vdd vss gload_unit
XP y x vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1
XQ y x vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1
XR y x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends a
.subckt b x y vdd vss
X1 x y vdd vss dinv_unit
.ends b
"""
    out = simview.merge_parallel(text).splitlines()
    assert "X1 x y vdd vss dinv_unit m=4" in out          # 1 + 1 + 2
    assert "X4 y x vdd vss dinv_unit" in out              # other node order: another device
    assert "X5 x y vdd vss gload_unit" in out             # other cell
    assert "XP y x vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 m=2" in out
    assert "XR y x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1" in out   # other width
    assert out.count("X1 x y vdd vss dinv_unit") == 1     # subckt b's own X1 is not merged into a's
    assert not [l for l in out if l.startswith(("X2", "X3", "XQ"))]


def test_unreadable_instance_is_an_error():
    with pytest.raises(ValueError, match="cannot read"):
        simview.merge_parallel("X1 w=1u a b sub\n")


@pytest.mark.parametrize("block", ["tdc_delayline"])
def test_merged_view_keeps_the_tap_times(block, build_dir):
    """One taps run each way at typical (the delay line: its units are what the Vernier's are)."""
    from tdc_delayline import bench
    d, c = bench.design(), kit.TYPICAL[0]
    sep, mer = runner.run([tb.taps_job(d, c, bench="view_units", merged=False),
                           tb.taps_job(d, c, bench="view_merged", merged=True)], progress=False)
    (x0, c0), (x1, c1) = tb.tap_times(sep), tb.tap_times(mer)
    assert np.abs(x1 - x0).max() < 0.05e-12 and np.abs(c1 - c0).max() < 0.05e-12
    assert mer.cpu_s < 0.7 * sep.cpu_s
    assert "netlists/merged/inverter_" in mer.job.deck and "merged" not in sep.job.deck
