"""The agreement rules every cross-check uses (overtake_tdc/crosscheck.py), at their edges:
exactly at the tolerance agrees, one ulp beyond does not, on each side; NaN, infinities, a
negative tolerance, a wrong sign and zero never agree; a factor of 2 fails every factor rule
the project uses."""
import math

import pytest

from overtake_tdc.crosscheck import Agreement, within_abs, within_factor, within_rel

UP, DOWN = math.inf, -math.inf


def test_abs_edges():
    assert within_abs(10.5, 10.0, 0.5).holds and within_abs(9.5, 10.0, 0.5).holds
    assert not within_abs(math.nextafter(10.5, UP), 10.0, 0.5).holds
    assert not within_abs(math.nextafter(9.5, DOWN), 10.0, 0.5).holds


def test_rel_edges():
    assert within_rel(11.0, 10.0, 0.1).holds and within_rel(9.0, 10.0, 0.1).holds
    assert not within_rel(math.nextafter(11.0, UP), 10.0, 0.1).holds
    assert not within_rel(math.nextafter(9.0, DOWN), 10.0, 0.1).holds
    # relative to the check, whatever its sign
    assert within_rel(-11.0, -10.0, 0.1).holds and not within_rel(11.0, -10.0, 0.1).holds


def test_factor_edges():
    assert within_factor(12.5, 10.0, 1.25).holds and within_factor(8.0, 10.0, 1.25).holds
    assert not within_factor(math.nextafter(12.5, UP), 10.0, 1.25).holds
    assert not within_factor(math.nextafter(8.0, DOWN), 10.0, 1.25).holds
    assert not within_factor(20.0, 10.0, 1.5).holds and not within_factor(5.0, 10.0, 1.5).holds
    assert within_factor(-12.0, -10.0, 1.5).holds
    for bad in ((-10.0, 10.0), (10.0, -10.0), (0.0, 10.0), (10.0, 0.0)):
        assert not within_factor(*bad, 1.5).holds, bad
    assert not within_factor(10.0, 10.0, 0.9).holds       # a factor under 1 is no tolerance


@pytest.mark.parametrize("kind", ["abs", "rel", "factor"])
def test_nothing_agrees_with_nan_or_infinity(kind):
    tol = 2.0
    for f, c in ((math.nan, 1.0), (1.0, math.nan), (math.inf, 1.0), (1.0, -math.inf), (math.inf, math.inf)):
        assert not Agreement("x", f, c, kind, tol).holds, (f, c)
    assert not Agreement("x", 1.0, 1.0, kind, math.nan).holds
    assert not Agreement("x", 1.0, 1.0, kind, -1.0).holds


def test_unknown_kind_and_message():
    with pytest.raises(ValueError, match="unknown agreement kind"):
        Agreement("x", 1.0, 1.0, "ratio", 1.0).holds
    assert "DISAGREES" in str(within_abs(2.0, 1.0, 0.5, "power")) and "power" in str(within_abs(2.0, 1.0, 0.5, "power"))


def test_every_test_the_cross_check_table_names_exists():
    """docs/cross-checks.md names the test holding each figure as `tests/file.py::name` (or
    `::name`, in the file named last before it in the same cell): each must be a test there."""
    import re
    from pathlib import Path
    repo = Path(__file__).resolve().parents[1]
    rows = [l for l in (repo / "docs" / "cross-checks.md").read_text().splitlines() if l.startswith("| ")]
    named = 0
    for row in rows:
        last = None
        for path, name in re.findall(r"`(tests/[\w/]+\.py)?::(\w+)`", row):
            last = path or last
            assert last, f"docs/cross-checks.md names ::{name} before any test file: {row[:80]}"
            assert re.search(rf"^def {name}\(", (repo / last).read_text(), re.M), f"{last}::{name} does not exist"
            named += 1
    assert named >= 30, named
