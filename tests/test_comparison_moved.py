"""The comparison's 'what moved' section: the committed snapshot of the figures before the
flip-flop change beside today's (overtake_tdc/comparison.py moved_section)."""
import json

import pytest

from overtake_tdc import comparison


def _now(dl, vn):
    return {"resolution (LSB)": {"tdc_delayline": (dl, "FAIL (1 of 1)"), "tdc_vernier": (vn, "PASS")}}


def test_before_and_after_stand_in_their_own_columns():
    text = comparison.moved_section(_now("30.1 @ tt_1p20_27", "12.0 @ tt_1p20_27"), "ci scope")
    row = next(ln for ln in text.splitlines() if ln.startswith("| resolution (LSB) |"))
    cells = [c.strip() for c in row.strip("|").split("|")]
    before = json.loads(comparison.BEFORE.read_text())["rows"]["resolution (LSB)"]
    assert cells[1] == f"{before['tdc_delayline']['worst']} ({before['tdc_delayline']['verdict']})"
    assert cells[2] == "30.1 @ tt_1p20_27 (FAIL (1 of 1))"
    assert cells[3] == f"{before['tdc_vernier']['worst']} ({before['tdc_vernier']['verdict']})"
    assert cells[4] == "12.0 @ tt_1p20_27 (PASS)"
    assert cells[1] != cells[3]         # the two blocks' 'before' figures differ: a swap shows


def test_a_row_without_a_before_figure_says_missing():
    text = comparison.moved_section({"nokit row": _now("1", "2")["resolution (LSB)"]}, "ci scope")
    assert "| nokit row | missing |" in text


def test_missing_snapshot_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(comparison, "BEFORE", tmp_path / "gone.json")
    with pytest.raises(FileNotFoundError, match="gone.json"):
        comparison.moved_section(_now("1", "2"), "ci scope")
