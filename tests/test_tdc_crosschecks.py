"""Every TDC figure of the datasheets against a second, independent way of getting it
(docs/cross-checks.md): literal runs (CI, or the committed long form `crosscheck_long.json`
beside each netlist, overtake_tdc/tdc_crosscheck.py) or the first milestone's hand models
(sizing/). Each check is also shown to fail on a factor of 2, a swapped edge or a wrong sign."""
import json

import numpy as np
import pytest

from overtake_tdc import kit, results, spec, tdc_crosscheck as xc
from overtake_tdc import tdc_bench as tb
from overtake_tdc.crosscheck import within_abs, within_factor, within_rel
from sizing import power_model, tdc_sizing

# test workers (make test): the TDC benches: one worker characterises both TDCs (tests/conftest.py)
pytestmark = pytest.mark.xdist_group("tdc")

CI = [c.name for c in kit.corners("ci")]
OFFSET_REF_TOL_PS = 0.5     # warm racing ends against the two-period literal reference at
                            # typical: both bisected to 0.3 ps or finer
LSB_LITERAL_REL = 0.01      # composite LSB against the literal ends' LSB: 1 % (0.27 ps at tt
                            # for the delay line, under one bisection bracket over 14 codes)
POWER_SEVERAL_REL = 0.10    # one conversion against the average of four: the 0->15 and 15->0
                            # conversions toggle the same nodes
HAND_FACTOR = 1.5           # measured against a hand model: model error (about 25 %) and 20
                            # Monte Carlo samples (+-16 %) fit, a factor of 2 does not


@pytest.fixture(params=["tdc_delayline", "tdc_vernier"])
def block(request):
    """(design, short-form data, committed long form) of one TDC; only its own short form runs."""
    if request.param == "tdc_delayline":
        from tdc_delayline import bench
        data = request.getfixturevalue("delayline_data")
    else:
        from tdc_vernier import bench
        data = request.getfixturevalue("vernier_data")
    d = bench.design()
    return d, data, xc.load_long(d)


# ------------------------------------------------------------------------------ offset, LSB
def test_offset_is_the_literal_one(block):
    d, data, long = block
    for name in CI:
        f = data["transfer"][name]
        assert f["offset_source"].startswith("literal"), name
        t = f["transitions_ps"]
        assert f["offset_ps"] == pytest.approx(t[0] - f["lsb_ps"], abs=1e-9)
        # the two-period literal conversion, through the decoder, just below and above the
        # reported T1 and T15 reads the codes they imply
        assert not xc.reads_confirm(long["reads"][name], t[0], t[-1]), (name, xc.reads_confirm(long["reads"][name], t[0], t[-1]))
    # typical reports the committed two-period reference's ends; the warm racing runs that
    # give every other corner's must find the same there
    ref = json.loads(d.reference.read_text())["transitions_ps"]
    ref_offset = ref[0] - (ref[-1] - ref[0]) / 14
    assert data["transfer"]["tt_1p20_27"]["offset_ps"] == pytest.approx(ref_offset, abs=1e-9)
    a = within_abs(long["ends"]["tt_1p20_27"]["offset_ps"], ref_offset, OFFSET_REF_TOL_PS, "racing ends at typical")
    assert a.holds, str(a)


def test_point_reads_catch_a_wrong_offset(block):
    """The reads confirm only the right transitions: T1 moved by two read steps, or T1 and
    T15 swapped, or the composite offset the datasheets used to print, are contradicted."""
    d, data, long = block
    f = data["transfer"]["tt_1p20_27"]
    t1, t15, lsb = f["transitions_ps"][0], f["transitions_ps"][-1], f["lsb_ps"]
    reads = long["reads"]["tt_1p20_27"]
    step = 2 * xc.READ_DELTA_LSB * lsb
    assert xc.reads_confirm(reads, t1 + step, t15) and xc.reads_confirm(reads, t1 - step, t15)
    assert xc.reads_confirm(reads, t1, t15 + step) and xc.reads_confirm(reads, t15, t1)
    comp = f["composite"]["transitions_ps"]       # what the datasheets printed before
    assert xc.reads_confirm(reads, comp[0], comp[-1])


def test_lsb_against_the_literal_ends_at_every_ci_corner(block):
    """The reported LSB is the literal ends' (the curve is mapped onto them); the composite
    transient's own LSB, from which DNL and INL come, must agree with it."""
    d, data, long = block
    for name in CI:
        e, f = long["ends"][name], data["transfer"][name]
        # typical takes the two-period reference's ends, within 0.1 % of the racing ones
        assert f["lsb_ps"] == pytest.approx(e["lsb_ps"], rel=1e-9 if name != "tt_1p20_27" else 1e-3)
        a = within_rel(f["composite"]["lsb_ps"], e["lsb_ps"], LSB_LITERAL_REL, f"composite LSB {name}")
        assert a.holds, str(a)
    assert not within_rel(2 * e["lsb_ps"], e["lsb_ps"], LSB_LITERAL_REL).holds


def test_lsb_against_the_hand_model(block):
    """The first milestone's loaded-stage model (sizing/tdc_sizing.py) at every CI corner, for
    the committed sizes: the delay line's LSB is one stage delay, the Vernier's td1 - td2 with
    the START load sized for the measured LSB at typical, so its corner trend is compared."""
    d, data, _ = block
    lsb = {n: data["transfer"][n]["lsb_ps"] for n in CI}
    if d.block == "tdc_delayline":
        hand = {n: v * 1e12 for n, v in tdc_sizing.delayline(units=6, samples=200).lsb_pvt.items()}
    else:
        hand = {n: v * 1e12 for n, v in tdc_sizing.vernier(units=14, lsb_target=lsb["tt_1p20_27"] * 1e-12,
                                                            samples=200).lsb_pvt.items()}
    gate = spec.gate("milestone1.delay_model_error")
    for n in CI:
        assert gate.holds(lsb[n] / hand[n] - 1), (n, lsb[n], hand[n])
    # swapped corners (slowest for fastest) and a factor of 2 fail the same gate
    assert not gate.holds(lsb["ss_1p08_120"] / hand["ff_1p32_m40"] - 1)
    assert not gate.holds(2 * lsb["tt_1p20_27"] / hand["tt_1p20_27"] - 1)


# ------------------------------------------------------------------------------ Monte Carlo
def test_mismatch_sigma_against_the_hand_model(block):
    """Sigma of a code's DNL and of mid-scale INL over the CI Monte Carlo samples against the
    Pelgrom model of the first milestone (sizing/mismatch_model.py) for the committed sizes."""
    d, data, _ = block
    samples = data["mc"]["tt_1p20_27"]
    dnl = np.array([s["dnl_lsb"] for s in samples]).std(axis=0, ddof=1).mean()
    inl = np.array([s["inl_lsb"] for s in samples])[:, 7].std(ddof=1)
    if d.block == "tdc_delayline":
        hand = tdc_sizing.delayline(units=6, samples=4000).stats_tt
    else:
        hand = tdc_sizing.vernier(units=14, lsb_target=data["transfer"]["tt_1p20_27"]["lsb_ps"] * 1e-12,
                                  samples=4000).stats_tt
    for what, mc, h in (("DNL sigma", dnl, hand.sigma_dnl), ("mid-scale INL sigma", inl, hand.sigma_inl_mid)):
        a = within_factor(mc, h, HAND_FACTOR, what)
        assert a.holds, str(a)
        assert not within_factor(2 * mc, h, HAND_FACTOR).holds


# ------------------------------------------------------------------------------ power
def test_power_two_ways_and_by_hand(block):
    d, data, long = block
    nets = [d.netlist, *tb.tdc.CELL_NETLISTS, kit.stdcell_spice()]
    for c in kit.corners("ci"):
        p = data["power_conversion"][c.name]["power_uw"]
        several = long["power"][c.name]
        a = within_rel(p, several["power_avg_uw"], POWER_SEVERAL_REL, f"power {c.name} against 4 conversions")
        assert a.holds, str(a)
        hand = power_model.dynamic_power(nets, d.subckt, c) * 1e6
        h = within_factor(p, hand, HAND_FACTOR, f"power {c.name} against C V^2 f")
        assert h.holds, str(h)
    assert not within_factor(2 * p, hand, HAND_FACTOR).holds
    assert not within_factor(-p, hand, HAND_FACTOR).holds


# ------------------------------------------------------------------------------ conversion time
def test_conversion_time_against_the_literal_reads(block):
    d, data, long = block
    for name in CI:
        pc = data["power_conversion"][name]
        t = pc["conversion_0to15_ns"] * 1e-9
        chk = tb.read_check(pc["reads"], t, pc["want"])
        assert chk["after_final"] and chk["before_not_final"], (name, chk)
        # a factor of 2 either way, or the time from the first STOP edge, is contradicted
        for wrong in (2 * t, t / 2, t + tb.WARMUP):
            bad = tb.read_check(pc["reads"], wrong, pc["want"])
            assert not (bad["after_final"] and bad["before_not_final"]), (name, wrong)


def test_conversion_time_is_the_worst_over_codes(block):
    """The long form converts 0->15, 15->0, 7->8 and 8->7 at every CI corner: each ends at the
    code the transfer curve gives and passes its literal reads. CI's own 0->15 conversion is
    the same deck as the long form's (the same number: the committed file is current), and the
    reported figure is the largest of them all (8->7 is slower than 0->15 on the delay line)."""
    d, data, long = block
    for name in CI:
        pairs = long["conversion"][name]
        for p in pairs:
            assert p["final_code"] == p["want"], (name, p)
            assert p["after_final"] and p["before_not_final"], (name, p)
        pc = data["power_conversion"][name]
        same = [p for p in pairs if p["want"] == 15 and p["from_ps"] < p["to_ps"]]
        assert len(same) == 1 and within_abs(pc["conversion_0to15_ns"], same[0]["conversion_ns"], 1e-6).holds
        worst = max([p["conversion_ns"] for p in pairs] + [pc["conversion_0to15_ns"]])
        assert pc["conversion_ns"] == worst, (name, pc["conversion_ns"], worst)
        assert results.read(d.block, "conversion", name)["conversion_ns"] == worst


# ------------------------------------------------------------------------------ skewed corners
def _first_four_agree(literal, reported, lsb):
    """Literal against reported T1..T4, a straight line removed (tdc_crosscheck.shape_difference_lsb):
    the short form's literal-agreement gate."""
    return spec.gate("tdc.literal_agreement_lsb").holds(max(abs(x) for x in xc.shape_difference_lsb(literal, reported, lsb)))


def test_first_transitions_at_skewed_corners_delay_line(delayline_data):
    """CI: T1..T4 literally (cold racing runs bisected to 0.3 ps) at sf and fs, where the
    composite form's one flip-flop threshold for all flip-flops is least sure."""
    from tdc_delayline import bench as dlb
    d = dlb.design()
    cs = kit.corners(xc.SKEWED)
    lit = xc.first_transitions(d, cs, xc.ENDS_TOL, bench="first_levels_ci")
    for c in cs:
        f = delayline_data["transfer"][c.name]
        rep = f["transitions_ps"][:4]
        assert _first_four_agree(lit[c.name]["transitions_ps"], rep, f["lsb_ps"]), (c.name, lit[c.name], rep)
        # a flip-flop threshold off by a tenth of an LSB on one flip-flop would show
        bent = list(rep)
        bent[1] += 0.1 * f["lsb_ps"]
        assert not _first_four_agree(lit[c.name]["transitions_ps"], bent, f["lsb_ps"])
        # and so would odd taps against even ones (what one threshold for all missed here)
        alt = [t + (-1) ** k * 0.02 * f["lsb_ps"] for k, t in enumerate(rep)]
        assert not _first_four_agree(lit[c.name]["transitions_ps"], alt, f["lsb_ps"])


def test_first_transitions_at_skewed_corners_vernier(vernier_data):
    """Long form (committed): the same for the Vernier."""
    from tdc_vernier import bench as vnb
    long = xc.load_long(vnb.design())
    for name in xc.SKEWED.split(","):
        f = vernier_data["transfer"][name]
        lit = long["first"][name]["transitions_ps"]
        assert _first_four_agree(lit, f["transitions_ps"][:4], f["lsb_ps"]), (name, lit, f["transitions_ps"][:4])


@pytest.mark.parametrize("rule, tol", [(within_rel, LSB_LITERAL_REL), (within_rel, POWER_SEVERAL_REL),
                                       (within_factor, HAND_FACTOR)])
def test_each_tolerance_at_its_edge(rule, tol):
    """Every tolerance this file holds a figure to: at the edge agrees, a hair past it on
    either side does not (the factor rule on both the high and the low side)."""
    c, e = 100.0, 1e-9          # one part in 1e9 inside and outside the edge
    if rule is within_rel:
        edges = [(c * (1 + tol * (1 - k * e)), c * (1 - tol * (1 - k * e))) for k in (1, -1)]
    else:
        edges = [(c * tol * (1 - k * e), c / tol * (1 + k * e)) for k in (1, -1)]
    (hi_in, lo_in), (hi_out, lo_out) = edges
    assert rule(hi_in, c, tol).holds and rule(lo_in, c, tol).holds
    assert not rule(hi_out, c, tol).holds and not rule(lo_out, c, tol).holds


def test_read_check_at_its_edges():
    """A conversion time one read step late, or earlier than the last read that is not yet
    final, fails; the true time and any time inside that step pass."""
    step = tb.READ_STEP
    reads = [(i * step, 0 if i < 10 else 15) for i in range(20)]   # final from the 11th read on
    ok = lambda t: (lambda r: r["after_final"] and r["before_not_final"])(tb.read_check(reads, t, 15))
    assert ok(9.5 * step) and ok(9.0 * step + 1e-15) and ok(10.0 * step - 1e-15)
    assert not ok(10.0 * step) and not ok(8.9 * step)
