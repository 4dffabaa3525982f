"""Delay-line TDC, short form: every figure of the specification at typical and extremes plus
20 Monte Carlo seeds, held against spec/tdc.yaml (what fails must stand on spec/unmet.yaml);
the composite form against the committed literal reference; the dummy input inverter variant.
(Its planted fault is tests/test_netlist_faults.py's.)"""
import numpy as np
import pytest

from overtake_tdc import check, kit, spec, unmet
from overtake_tdc.crosscheck import within_factor
from tdc_delayline import bench

# test workers (make test): the TDC benches: one worker characterises both TDCs (tests/conftest.py)
pytestmark = pytest.mark.xdist_group("tdc")

BLOCK = "tdc_delayline"


@pytest.fixture
def data(delayline_data):
    return delayline_data


def test_specification_verdicts(data):
    lines = check.evaluate(spec.load(), "ci", [BLOCK])
    assert lines and not [l for l in lines if l.status in ("MISSING", "REFUSED")]
    # every figure that is not met stands on the unmet list, nowhere else is it excused
    unlisted = [(l.row, l.corner, l.value) for l in unmet.verdict("ci").unlisted if l.block == BLOCK]
    assert not unlisted, unlisted
    # one loaded inverter delay at typical: about 27 ps, a FAIL of the 20 ps row
    res = {l.corner: l for l in lines if l.row == "resolution"}
    assert res["tt_1p20_27"].status == "FAIL" and 22 < res["tt_1p20_27"].value < 33


def test_mismatch_is_seen(data):
    samples = data["mc"]["tt_1p20_27"]
    assert len(samples) >= 20
    widths = np.array([np.diff(s["transitions_ps"]) for s in samples])
    sigma = widths.std(axis=0, ddof=1).mean()
    assert 0.05 < sigma < 2.0            # ps per code: mismatch moves the codes, and not wildly
    # every seed is its own sample: no two share their transitions (a seeding fault would
    # repeat a whole sample; one figure such as the LSB may coincide by chance to 0.1 fs)
    assert len({tuple(np.round(s["transitions_ps"], 3)) for s in samples}) == len(samples)


# The composite form's agreement with the literal reference (tdc.literal_agreement_lsb) is on
# the unmet list (dl_composite_literal_agreement, spec/unmet.yaml): 0.026 LSB on the footer
# flip-flop. Its test, test_composite_agrees_with_literal_reference, returns when it holds.
def test_typical_figures_are_the_literal_curves(data):
    ref = data.get("reference")
    assert ref is not None, f"missing {bench.REFERENCE}: run python -m tdc_delayline.bench --reference"
    # the figures the check holds at typical are the literal curve's (the same rule as the Vernier's)
    typ = data["transfer"]["tt_1p20_27"]
    assert typ["interaction"] == "literal"
    assert typ["inl_max_lsb"] == pytest.approx(ref["literal"]["inl_max_lsb"], rel=1e-6)


def test_dummy_input_inverter_comparison():
    cmp_ = bench.dummy_comparison(kit.corners("typical"))["tt_1p20_27"]
    plain, dummy = cmp_["plain"], cmp_["dummy"]
    # the dummy adds one stage before both lines: the offset moves by one stage delay (hand:
    # an LSB; both composite, so the flip-flop threshold cancels), more power ...
    shift = within_factor(dummy["offset_ps"] - plain["offset_ps"], plain["lsb_ps"], 1.5, "dummy's offset shift")
    assert shift.holds, str(shift)
    assert dummy["power_uw"] > plain["power_uw"]
    # ... and the datasheet keeps the plain line because the dummy buys no linearity
    assert plain["dnl_max_lsb"] < 0.25 and dummy["dnl_max_lsb"] > plain["dnl_max_lsb"] - 0.02
