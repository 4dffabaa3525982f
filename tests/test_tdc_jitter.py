"""Jitter of both TDCs (issue 14): every figure against the first milestone's hand model at
its corner, its statistical error, the committed long form that CI repeats, the noise sources
off and doubled, and a noise run repeated bit for bit. overtake_tdc/tdc_jitter.py."""
import numpy as np
import pytest

from overtake_tdc import kit, runner, spec, tdc_flow
from overtake_tdc import tdc_bench as tb
from overtake_tdc import tdc_jitter as tj
from sizing import tdc_sizing
from tdc_delayline import bench as dl
from tdc_vernier import bench as vn
from tdc_vernier import netlist as vn_netlist

# test workers (make test): the TDC benches: one worker characterises both TDCs (tests/conftest.py)
pytestmark = pytest.mark.xdist_group("tdc")

BLOCKS = {"tdc_delayline": dl, "tdc_vernier": vn}
FIXTURES = {"tdc_delayline": "delayline_data", "tdc_vernier": "vernier_data"}
TT = "tt_1p20_27"


def hand_ps(block: str, corner: str) -> float:
    """The first milestone's hand model (eq. 2.4, its device sizes) at the corner, with the
    line lengths as built: 15 stages, the Vernier's plus its lead-in (added after the milestone)."""
    c = kit.corner(corner)
    if block == "tdc_delayline":
        return tdc_sizing.delayline_jitter(c) * 1e12
    return tdc_sizing.vernier_jitter(c, stages=15 + vn_netlist.LEAD) * 1e12


def long_form(block: str) -> dict:
    m = BLOCKS[block]
    return tj.read_long(m.JITTER_LONG, tdc_flow.fingerprint(m.design()), tdc_flow.SCOPES["full"].jitter_nt,
                        block)["corners"]


# ------------------------------------------------------------------ no simulation
def test_comparisons_fail_on_wrong_numbers():
    # the functions the tests below use, fed numbers they must refuse
    assert tj.within_factor(1.9, 1.0) and tj.within_factor(0.55, 1.0)
    assert not tj.within_factor(2.05, 1.0) and not tj.within_factor(0.45, 1.0)
    assert not tj.within_factor(0.0, 1.0) and not tj.within_factor(1.0, 0.0)
    assert tj.off_is_floor(0.0, 0.064) and tj.off_is_floor(0.006, 0.064)
    assert not tj.off_is_floor(0.064, 0.0)          # swapped: the figure as the floor
    assert not tj.off_is_floor(0.007, 0.064)        # 11 % of the figure left with the noise off
    assert tj.doubles(0.128, 0.064)
    assert not tj.doubles(0.064, 0.128)             # swapped
    assert not tj.doubles(0.064, 0.064)             # the amplitude never reached the circuit
    assert not tj.doubles(0.256, 0.064)             # the power doubled instead of the amplitude
    # statistics: 24 runs are the fewest for +-15 % from one spread; two equal independent
    # spreads give the error of 2 (n - 1) + 1 runs
    assert tj.runs_for(tj.TARGET) == 24
    assert tj.stat_error(24) <= tj.TARGET < tj.stat_error(23)
    assert tj.split_error(1.0, 1.0, 12) == pytest.approx(tj.stat_error(23))
    assert tj.split_error(1.0, 0.0, 24) == pytest.approx(tj.stat_error(24))


def test_chi_square_quantiles_against_the_table():
    """Lower and upper quantiles as printed in statistics tables (4 digits)."""
    for p, dof, want in ((0.005, 5, 0.4117), (0.025, 3, 0.2158), (0.005, 4, 0.2070), (0.995, 10, 25.19),
                         (0.5, 1, 0.4549), (0.05, 23, 13.09)):
        assert tj.chi2_quantile(p, dof) == pytest.approx(want, rel=2e-4), (p, dof)
    assert tj.chi2_cdf(tj.chi2_quantile(0.01, 7), 7) == pytest.approx(0.01, rel=1e-9)
    assert tj.chi2_cdf(0.0, 3) == 0.0 and tj.chi2_cdf(1e4, 3) == pytest.approx(1.0)
    for bad in ((0.0, 3), (1.0, 3)):
        with pytest.raises(ValueError):
            tj.chi2_quantile(*bad)
    with pytest.raises(ValueError):
        tj.chi2_cdf(1.0, 0)


def test_upper_bound_by_hand_and_in_both_orders():
    """5 runs at 99 %: each variance x 4 / chi2(0.005, 4) = x 19.32, summed. Unequal START and
    STOP spreads give the same bound in either order; a lower quantile taken for the upper
    (alpha for 1 - alpha) would put the bound under the estimate, which the last lines refuse."""
    vx, vc = 0.04, 0.01                       # ps^2: spreads 0.2 and 0.1 ps
    hand = np.sqrt(4 * (vx + vc) / 0.2070)
    assert tj.upper_bound(vx, vc, 5, 0.99) == pytest.approx(hand, rel=2e-4)
    assert tj.upper_bound(vx, vc, 5, 0.99) == tj.upper_bound(vc, vx, 5, 0.99)
    est = np.sqrt(vx + vc)
    assert tj.upper_bound(vx, vc, 5, 0.99) > 3 * est
    assert tj.upper_bound(vx, vc, 24, 0.99) < tj.upper_bound(vx, vc, 5, 0.99)    # more runs: tighter
    assert tj.upper_bound(vx, vc, 5, 0.90) < tj.upper_bound(vx, vc, 5, 0.99)     # less sure: tighter
    assert tj.upper_bound(vx, 0.0, 5, 0.99) == pytest.approx(np.sqrt(4 * vx / 0.2070), rel=2e-4)
    for args in ((vx, vc, 1, 0.99), (vx, vc, 5, 1.0), (vx, vc, 5, 0.0), (-vx, vc, 5, 0.99),
                 (float("nan"), vc, 5, 0.99)):
        with pytest.raises(ValueError):
            tj.upper_bound(*args)


def test_upper_bound_holds_its_confidence():
    """Drawn Gaussian runs (fixed seed, 4000 sets of 5 runs, spreads 3:1): the true jitter is
    under the 99 % bound in at least 98.5 % of the sets and under a 90 % bound in at least 90 %
    (the split of alpha over the two spreads makes the bound conservative, never optimistic)."""
    rng = np.random.default_rng(20)
    sx, sc, n, sets = 0.3, 0.1, 5, 4000
    x, c = rng.normal(0, sx, (sets, n)), rng.normal(0, sc, (sets, n))
    true = np.hypot(sx, sc)
    for conf, lo in ((0.99, 0.985), (0.90, 0.90)):
        cover = np.mean([tj.upper_bound(a.var(ddof=1), b.var(ddof=1), n, conf) > true for a, b in zip(x, c)])
        assert lo <= cover <= 1.0, (conf, cover)


def test_runs_per_block_and_corner():
    runs = tj.Runs(24, ((("tdc_vernier", "ss_1p08_120"), 13),))
    assert runs("tdc_vernier", "ss_1p08_120") == 13 and runs("tdc_vernier", TT) == 24
    with pytest.raises(ValueError, match="SCOPES jitter_seeds"):
        tj._runs(1, "tdc_delayline", TT)


def test_stage_parsers_name_the_netlist(tmp_path):
    d = dl.design()
    ins = tb.stage_inputs(d.netlist, [n for n, _ in d.noisy_nodes])
    assert ins["clk"] == "cb" and ins["a1"] == "sa" and ins["sx"] == "start"
    assert len(tb.latch_nodes(d.netlist)) == 16
    assert len(tb.latch_nodes(vn.design().netlist)) == 16 + vn_netlist.LEAD
    bad = tmp_path / "bad.sp"
    bad.write_text("X1 a y vdd vss dinv6\nX2 b y vdd vss dinv6\n")
    with pytest.raises(ValueError, match="bad.sp: node y is driven by 2"):
        tb.stage_inputs(bad, ["y"])
    with pytest.raises(ValueError, match="bad.sp: no srff instance"):
        tb.latch_nodes(bad)


@pytest.mark.parametrize("block", BLOCKS)
def test_long_form_holds_the_hand_model_at_every_corner(block):
    """The committed long form (tdc_*/jitter_long.json): every extreme corner to +-15 %, its
    figure the runs' own, within a factor of 2 of the hand model."""
    lf = long_form(block)
    assert set(lf) == {c.name for c in tdc_flow.SCOPES["full"].jitter_corners}
    for name, f in lf.items():
        x, c = np.array(f["x15_ps"]), np.array(f["c15_ps"])
        assert len(x) == len(c) == f["runs"]
        assert f["jitter_rms_ps"] == pytest.approx(np.hypot(x.std(ddof=1), c.std(ddof=1)), rel=1e-9)
        assert f["jitter_direct_ps"] == pytest.approx((x - c).std(ddof=1), rel=1e-9)
        assert f["jitter_stat_rel"] <= tj.TARGET, (name, f["jitter_stat_rel"])
        hand = hand_ps(block, name)
        assert tj.within_factor(f["jitter_rms_ps"], hand), (name, f["jitter_rms_ps"], hand)


def test_start_and_stop_paths_are_independent():
    """The figure adds the START and the STOP path's spreads as independent: over every run of
    both long forms the two are uncorrelated (each corner's runs standardised, then pooled)."""
    xs, cs = [], []
    for block in BLOCKS:
        for f in long_form(block).values():
            x, c = np.array(f["x15_ps"]), np.array(f["c15_ps"])
            xs.append((x - x.mean()) / x.std())
            cs.append((c - c.mean()) / c.std())
    x, c = np.concatenate(xs), np.concatenate(cs)
    r = float(np.mean(x * c))
    assert abs(r) < 3 / np.sqrt(len(x)), (r, len(x))


# ------------------------------------------------------------------ CI runs
@pytest.mark.parametrize("block", BLOCKS)
def test_ci_figures_repeat_the_long_form(block, request):
    """CI's runs are the long form's first runs (same decks): the same numbers, to far below
    one run's spread (another machine's libm may move the last digits); every CI figure to
    +-15 % and within a factor of 2 of the hand model."""
    data = request.getfixturevalue(FIXTURES[block])
    lf = long_form(block)
    sc = tdc_flow.SCOPES["ci"]
    for c in sc.jitter_corners:
        f, ref = data["jitter"][c.name], lf[c.name]
        n = sc.jitter_seeds(block, c.name)
        assert f["runs"] == n == spec.committed().row("jitter").bound.runs_for("ci")
        tol = 0.1 * ref["jitter_rms_ps"]
        assert np.allclose(f["x15_ps"], ref["x15_ps"][:n], rtol=0, atol=tol), c.name
        assert np.allclose(f["c15_ps"], ref["c15_ps"][:n], rtol=0, atol=tol), c.name
        # the verdict's bound is the runs' own, above the estimate, and not wildly above the long
        # form's figure (at 99 % the bound is a few times the runs' own spread -- 5 runs gave
        # x4.4 -- while a quantile taken from the wrong tail gives x100 or more)
        x, cc = np.array(f["x15_ps"]), np.array(f["c15_ps"])
        ucb = tj.upper_bound(x.var(ddof=1), cc.var(ddof=1), n, 0.99)
        assert f["jitter_ucb_ps"] == pytest.approx(ucb, rel=1e-9), c.name
        assert f["jitter_rms_ps"] < f["jitter_ucb_ps"] < 10 * ref["jitter_rms_ps"], (c.name, f, ref)
        hand = hand_ps(block, c.name)
        assert tj.within_factor(f["jitter_rms_ps"], hand), (c.name, f["jitter_rms_ps"], hand)


OFF_DOUBLED_RUNS = 3


def test_noise_off_and_doubled(delayline_data):
    """Delay line at typical, the first runs of the CI figure again with every noise amplitude
    x0 (off), x0.1 and x2, same seeds and step: off leaves nothing (no other source of spread),
    x0.1 leaves a tenth (no numerical floor above a few fs), x2 gives twice the figure."""
    d, c = dl.design(), kit.corners(TT)
    nt = tdc_flow.SCOPES["ci"].jitter_nt
    fig = {}
    for scale, runs in ((1.0, OFF_DOUBLED_RUNS), (2.0, OFF_DOUBLED_RUNS), (0.1, OFF_DOUBLED_RUNS), (0.0, 2)):
        jobs = tdc_flow._jitter_jobs(d, c, runs, nt, scale)
        s = tj.collect(jobs, runner.run([j for _, j in jobs]), nt, scale)[TT]
        fig[scale] = tj.figures(s)["jitter_rms_ps"]
    figure = delayline_data["jitter"][TT]["jitter_rms_ps"]
    assert tj.off_is_floor(fig[0.0], figure), fig
    assert tj.doubles(fig[2.0], fig[1.0]), fig
    assert 0.05 < fig[0.1] / fig[1.0] < 0.15, fig
    # the same comparisons refuse the numbers swapped
    assert not tj.off_is_floor(figure, fig[0.0]) and not tj.doubles(fig[1.0], fig[2.0])


def test_tdc_noise_run_repeats_bit_for_bit(delayline_data, tmp_path, monkeypatch):
    """One noise run of the delay line's CI figure, run again from scratch in another build
    folder: every measured time to the last bit."""
    (_, job), = tdc_flow._jitter_jobs(dl.design(), kit.corners(TT), 2, tdc_flow.SCOPES["ci"].jitter_nt)[:1]
    first = runner.run([job], progress=False)[0]
    first_dir = job.run_dir
    monkeypatch.setattr(runner, "BUILD", tmp_path / "build")
    again = runner.run_one(job)
    assert not again.reused and job.run_dir != first_dir
    assert again.values == first.values
