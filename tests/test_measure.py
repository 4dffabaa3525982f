"""The TDC measurement library against hand-worked transfer curves (tests/cases/)."""
from pathlib import Path

import numpy as np
import pytest
import yaml

from overtake_tdc import measure

CASES = Path(__file__).parent / "cases"
EXPECTED = yaml.safe_load((CASES / "curves_expected.yaml").read_text())


def load(name):
    data = np.loadtxt(CASES / name, delimiter=",", skiprows=1, ndmin=2)
    return data[:, 0], data[:, 1].astype(int)


@pytest.mark.parametrize("name", [k for k, v in EXPECTED.items() if "error" not in v])
def test_hand_worked_curves(name):
    figs = measure.from_curve(*load(name)).as_dict()
    for key, want in EXPECTED[name].items():
        got = figs[key]
        if isinstance(want, list) and want and isinstance(want[0], (int, float)) and key != "missing_codes":
            assert np.allclose(got, want, atol=1e-5), key
        elif isinstance(want, float) or (isinstance(want, int) and not isinstance(want, bool)
                                         and key not in ("codes_seen", "reversals")):
            assert got == pytest.approx(want, abs=1e-5), key
        else:
            assert got == want, key


def test_too_few_points():
    with pytest.raises(measure.CurveError, match="cannot resolve"):
        measure.from_curve(*load("curve_too_few.csv"))


def test_sweep_must_cover_both_ends():
    t, c = load("curve_ideal.csv")
    with pytest.raises(measure.CurveError, match="starts at code 1"):
        measure.from_curve(t[2:], c[2:])
    with pytest.raises(measure.CurveError, match="extend it"):
        measure.from_curve(t[:-6], c[:-6])


def test_coarse_step_refused():
    t, c = load("curve_ideal.csv")
    with pytest.raises(measure.CurveError, match="coarser than LSB/2"):
        measure.from_curve(t[::2], c[::2])


def test_from_transitions_matches_curve():
    t, c = load("curve_wide_code.csv")
    a = measure.from_curve(t, c)
    b = measure.from_transitions(a.transitions_ps)
    assert b.dnl_max_lsb == pytest.approx(a.dnl_max_lsb) and b.lsb_ps == pytest.approx(a.lsb_ps)
    with pytest.raises(measure.CurveError, match="need 15 transitions"):
        measure.from_transitions(a.transitions_ps[:-1])
