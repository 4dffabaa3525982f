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


def _flop_file(tmp_path, tt, ss):
    p = tmp_path / "montecarlo_long.json"
    p.write_text(json.dumps({"corners": {"tt_1p20_27": {"offset_sigma_ps": tt, "samples": 200},
                                         "ss_1p08_120": {"offset_sigma_ps": ss, "samples": 200}}}))
    return p


@pytest.mark.parametrize("tt, ss, over", [(0.21, 0.38, ["ss_1p08_120"]), (0.38, 0.21, ["tt_1p20_27"]),
                                          (0.299, 0.21, []), (0.30, 0.21, ["tt_1p20_27"]),
                                          (0.21, 0.299, []), (0.21, 0.30, ["ss_1p08_120"])])
def test_flip_flop_sentence_names_the_corner_over_the_gate(tmp_path, monkeypatch, tt, ss, over):
    """Either corner over the 0.30 ps gate (and the gate's edge, which is 'lt') is named; none
    over names none."""
    monkeypatch.setattr(comparison, "FLOP_MC", _flop_file(tmp_path, tt, ss))
    text = comparison.flop_sentence()
    assert f"{tt:.3f} ps at tt_1p20_27" in text and f"{ss:.3f} ps at ss_1p08_120" in text
    if over:
        assert text.endswith(f"over it at {over[0]} (spec/unmet.yaml).")
    else:
        assert "over it" not in text


def test_flip_flop_sentence_fails_without_its_file(tmp_path, monkeypatch):
    monkeypatch.setattr(comparison, "FLOP_MC", tmp_path / "gone.json")
    with pytest.raises(FileNotFoundError):
        comparison.flop_sentence()
