"""The nominal simulation view (parallel identical instances merged into one with m=N) gives
the same tap times as the netlist with every unit drawn, and leaves anything else alone."""
import re
from pathlib import Path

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


TIGHT = ".options reltol=1e-5 trtol=1 chgtol=1e-16"


def _chain(view) -> runner.Job:
    """Five loaded dinv14 stages (the Vernier's START line) in one view of the cell file."""
    from overtake_tdc import deck
    from overtake_tdc.tdc import CELLS
    path = CELLS / "inverter" / "inverter.sp"
    lines = [f"X{i} n{i} n{i + 1} vdd 0 dinv14" for i in range(5)]
    lines += [f"XL{i}_{j} n{i + 1} vdd 0 gload_unit" for i in range(5) for j in range(7)]
    body = (deck.include(view(path)) + "Vdd vdd 0 {vdd}\nVin n0 0 pulse(0 {vdd} 100p 20p 20p 2n 4n)\n"
            + "\n".join(lines))
    text = simview.merge_parallel(body) if view is simview.merged_file else body
    cmds = "tran 5p 1.2n 0 20p\n" + "\n".join(
        f"meas tran t{i} when v(n{i})=0.6 cross=1" for i in range(1, 6))
    tag = "merged" if view is simview.merged_file else "units"
    return runner.Job("simview", f"chain_{tag}", "tt_1p20_27",
                      deck.build(kit.TYPICAL[0], text, cmds, title=f"chain {tag}", options=TIGHT),
                      tuple(f"t{i}" for i in range(1, 6)))


def test_merged_view_is_the_same_circuit(build_dir):
    """At tight tolerances the two views agree to a few femtoseconds: same physics."""
    units, merged = runner.run([_chain(lambda p: p), _chain(simview.merged_file)], progress=False)
    assert "m=14" in simview.merged_file(units.job.deck.split('"')[1]).read_text()
    assert "gload_unit m=7" in merged.job.deck
    for i in range(1, 6):
        assert abs(units[f"t{i}"] - merged[f"t{i}"]) < 0.01e-12, i


def test_merged_view_keeps_the_tap_times(build_dir):
    """A whole delay-line TDC at the benches' own tolerances, one taps run each way at typical:
    the unit view drifts by its step control's charge tolerance (0.04 ps per stage, a uniform
    0.15 % of the delay that moves no DNL or INL; the merged view is the closer of the two to
    a tight run, tests above), and the merged view solves far fewer devices (counted in the
    netlists each deck includes, not timed: no test depends on the machine's speed)."""
    from tdc_delayline import bench
    d, c = bench.design(), kit.TYPICAL[0]
    sep, mer = runner.run([tb.taps_job(d, c, bench="view_units", merged=False),
                           tb.taps_job(d, c, bench="view_merged", merged=True)], progress=False)
    (x0, c0), (x1, c1) = tb.tap_times(sep), tb.tap_times(mer)
    dx = (x1 - x0) * 1e12
    assert np.abs(dx).max() < 1.0 and np.abs(c1 - c0).max() < 0.3e-12
    steps = np.diff(dx)
    assert np.abs(steps - steps.mean()).max() < 0.05        # a uniform drift, no tap of its own
    def devices(result):
        paths = re.findall(r'^\.include "([^"]+)"', result.job.deck, re.M)
        return sum(len(re.findall(r"^\s*X", Path(p).read_text(), re.M)) for p in paths)
    assert 0 < devices(mer) < 0.7 * devices(sep)     # 30 instance lines against 48
    assert "netlists/merged/inverter_" in mer.job.deck and "merged" not in sep.job.deck


# ------------------------------------------------------------------ cells whose body is merged
def test_instances_of_nested_cells_stay_apart():
    from overtake_tdc import tdc
    keep = simview.nested_cells(tdc.CELL_NETLISTS)
    assert keep == {"dinv6", "dinv14"}          # one dinv_unit with m=6 / m=14 each, merged
    text = ".subckt a x y vdd vss\n" + "".join(f"X{i} x y vdd vss dinv6\n" for i in range(4)) + \
           "XG1 y vdd vss gload_unit\nXG2 y vdd vss gload_unit\n.ends a\n"
    out = simview.merge_parallel(text, keep=keep).splitlines()
    assert [l for l in out if "dinv6" in l] == [f"X{i} x y vdd vss dinv6" for i in range(4)]
    assert "XG1 y vdd vss gload_unit m=2" in out      # anything else is merged as before
    assert "X0 x y vdd vss dinv6 m=4" in simview.merge_parallel(text).splitlines()   # without keep
    with pytest.raises(ValueError, match="X9 of dinv6 carries m=2"):
        simview.merge_parallel(text.replace(".ends", "X9 x y vdd vss dinv6 m=2\n.ends"), keep=keep)


def _loaded_chain(cells, tag: str, merge=None, extra: str = "") -> runner.Job:
    """Six dinv6 stages, each output loaded by 6 gate-load units, stage 2 drawn 4x wide."""
    from overtake_tdc import deck
    lines = [f"X{i} n{i} n{i + 1} vdd 0 dinv6" for i in range(6)] + [f"X2_{k} n2 n3 vdd 0 dinv6" for k in (1, 2, 3)]
    lines += [f"XL{i}_{j} n{i} vdd 0 gload_unit" for i in range(1, 7) for j in range(6)]
    text = "\n".join(lines) + "\n"
    body = (deck.include(cells) + "Vdd vdd 0 {vdd}\nVin n0 0 pulse(0 {vdd} 100p 20p 20p 1n 2n)\n"
            + (merge(text) if merge else text) + extra)
    cmds = "tran 1p 0.6n\n" + "\n".join(f"meas tran d{i} trig v(n{i}) val=0.6 fall=1 targ v(n{i + 1}) val=0.6 rise=1"
                                          for i in (1, 3))
    return runner.Job("simview", "nested", "tt_1p20_27", deck.build(kit.TYPICAL[0], body, cmds, title=tag),
                      ("d1", "d3"), point=tag)


def test_a_wide_stage_of_dinv6_is_simulated_as_drawn(build_dir):
    """The merged view of a chain with a stage of four parallel dinv6 (as a block-level fault
    of tests/cases/faults draws it) gives the unit view's delays; with an m on any one dinv6,
    ngspice 45 loses the six units of every dinv6 (why their instances are kept apart)."""
    from overtake_tdc import tdc
    cell = tdc.CELLS / "inverter" / "inverter.sp"
    keep = simview.nested_cells([cell])
    merged = simview.merged_file(cell)
    units, kept, lost = runner.run(
        [_loaded_chain(cell, "units"),
         _loaded_chain(merged, "merged", lambda text: simview.merge_parallel(text, keep=keep)),
         _loaded_chain(merged, "m1", simview.merge_parallel, "XO o0 o1 vdd 0 dinv6 m=1\nVo o0 0 0\n")],
        progress=False)
    assert "gload_unit m=6" in kept.job.deck and "dinv6 m=" not in kept.job.deck
    for k in ("d1", "d3"):
        assert abs(kept[k] - units[k]) < 0.05e-12, k
    assert units["d1"] > 1.5 * units["d3"]    # stage 1 drives the wide stage's four gates
    assert lost["d3"] > 2 * units["d3"]       # an unused dinv6 with m=1 slowed every other one
