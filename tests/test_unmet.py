"""The one list of what is unmet (spec/unmet.yaml) against what the checker computes: the
committed list on the short form of both TDCs, and the rules on figures the test writes."""
import re

import pytest
import yaml

from overtake_tdc import check, kit, results, spec, unmet

from test_spec_check import BENCHES, GOOD, fill

# test workers (make test): the TDC benches: one worker characterises both TDCs (tests/conftest.py)
pytestmark = pytest.mark.xdist_group("tdc")


def test_committed_list_agrees_with_the_checker(delayline_data, vernier_data):
    """Both TDCs' short form measured: every figure not met is on the list, every figure on the
    list (at this scope) is not met. The extracted views are judged by the layout worker
    (tests/test_postlayout_spec.py), and the whole list once more at the end of the run
    (tests/conftest.py), when every figure and every test's outcome is in."""
    v = unmet.verdict("ci")
    sp = spec.load()
    assert not [l for l in v.lines if l.status in ("MISSING", "REFUSED") and not sp.is_pex(l.block)]
    assert not [l for l in v.unlisted if not sp.is_pex(l.block)], unmet.render(v)
    assert not [f for f in v.stale_figures if not sp.is_pex(f.block)], unmet.render(v)
    assert not v.built, unmet.render(v)
    # what the mission asks for and is not built yet stands on the list, one row each
    ids = {u.id for u in v.entries.unbuilt}
    assert {"looped_line", "longform_delayline", "longform_vernier", "postlayout_corners_delayline",
            "postlayout_corners_vernier"} <= ids
    for b in ("delayline", "vernier"):
        assert {f"{view}_{b}" for view in ("lef", "liberty", "verilog", "cdl")} <= ids
    # the delay line's LSB rows are on it, with their measured figures
    text = unmet.render(v)
    assert re.search(r"^tdc_delayline +resolution +tt_1p20_27 +FAIL ", text, re.M), text


def fill_pex():
    """Good figures for the extracted views too (the list judges every block)."""
    for b in spec.load().pex_blocks:
        fill(b)


def _list(tmp_path, figures=(), unbuilt=()):
    p = tmp_path / "unmet.yaml"
    p.write_text(yaml.safe_dump({"figures": list(figures), "unbuilt": list(unbuilt)}))
    return p


def _fig(row="dnl", corner="tt_1p20_27", block="tdc_delayline"):
    return {"block": block, "row": row, "corner": corner, "best": "0.3 LSB", "attempts": "none yet"}


def test_a_failing_figure_off_the_list_disagrees(build_dir, tmp_path):
    fill("tdc_delayline", figs=dict(GOOD, dnl_max_lsb=0.3))
    fill("tdc_vernier")
    fill_pex()
    v = unmet.verdict("ci", _list(tmp_path))
    assert not v.agrees
    assert {(l.row, l.corner) for l in v.unlisted} == {("dnl", c.name) for c in kit.corners("ci")}
    assert "DISAGREES: tdc_delayline dnl tt_1p20_27 is FAIL" in unmet.render(v)
    assert unmet.main(["--list", str(_list(tmp_path))]) == 1
    # listed at every ci corner: the list agrees, and the rows are printed with their figures
    listed = _list(tmp_path, [_fig(corner=c.name) for c in kit.corners("ci")])
    v = unmet.verdict("ci", listed)
    assert v.agrees and len(v.unmet) == 5
    assert unmet.main(["--list", str(listed)]) == 0


def test_a_listed_row_that_passes_must_come_off(build_dir, tmp_path):
    fill("tdc_delayline")
    fill("tdc_vernier")
    fill_pex()
    v = unmet.verdict("ci", _list(tmp_path, [_fig()]))
    assert not v.agrees and [f.key for f in v.stale_figures] == [("tdc_delayline", "dnl", "tt_1p20_27")]
    assert "now PASSES: take it off" in unmet.render(v)
    # a row listed for a corner outside this scope is not judged here, and is still printed
    v = unmet.verdict("ci", _list(tmp_path, [_fig(corner="tt_1p08_27")]))
    assert v.agrees and "LISTED" in unmet.render(v)


def test_missing_and_refused_figures_are_unmet(build_dir, tmp_path):
    fill("tdc_delayline", n_mc=19)          # too few Monte Carlo samples: refused
    fill("tdc_vernier")
    fill_pex()
    (results.path("tdc_vernier", "power", "tt_1p20_27")).unlink()   # a figure never measured
    v = unmet.verdict("ci", _list(tmp_path))
    kinds = {(l.block, l.status) for l in v.unlisted}
    assert ("tdc_delayline", "REFUSED") in kinds and ("tdc_vernier", "MISSING") in kinds


def test_a_part_leaves_only_when_its_test_passed(build_dir, tmp_path):
    fill("tdc_delayline")
    fill("tdc_vernier")
    fill_pex()
    node = "tests/test_views.py::test_lef_matches_the_layout"
    part = {"id": "x", "block": "tdc_vernier", "what": "a part", "issue": "0", "met_by": node}
    lst = _list(tmp_path, unbuilt=[part])
    # no run, no such test, a failure, a skip: the row stays and the list agrees
    for outcomes in (None, {}, {node: "failed"}, {node: "skipped"}, {node + "_other": "passed"}):
        v = unmet.verdict("ci", lst, outcomes=outcomes)
        assert v.agrees and not v.built, outcomes
    # the test passed: the row is met and must come off
    v = unmet.verdict("ci", lst, outcomes={node: "passed"})
    assert not v.agrees and [u.id for u in v.built] == ["x"]
    assert f"DISAGREES: unbuilt row x is met ({node} passed)" in unmet.render(v)
    assert not unmet.run_agrees(v, {node: "passed"})
    # parametrised: every parameter must pass; one named parameter stands for itself alone
    both = {node + "[tdc_delayline]": "passed", node + "[tdc_vernier]": "failed"}
    assert unmet.verdict("ci", lst, outcomes=both).agrees
    assert not unmet.verdict("ci", lst, outcomes=dict(both, **{node + "[tdc_vernier]": "passed"})).agrees
    part["met_by"] = node + "[tdc_delayline]"
    assert not unmet.verdict("ci", _list(tmp_path, unbuilt=[part]), outcomes=both).agrees
    # a file that appears proves nothing: the old `built_when` is refused
    bad = dict(part, built_when="README.md")
    bad.pop("met_by")
    with pytest.raises(unmet.UnmetError, match="'built_when' \\(a file\\) proves nothing"):
        unmet.load(_list(tmp_path, unbuilt=[bad]))
    with pytest.raises(unmet.UnmetError, match="not a test's node id"):
        unmet.load(_list(tmp_path, unbuilt=[dict(part, met_by="README.md")]))


def test_a_run_of_a_few_files_judges_only_met_rows(build_dir, tmp_path):
    """Figures are judged by the run that measured them all (it ran the list's own test); a
    row met by a test fails any run."""
    fill("tdc_delayline", figs=dict(GOOD, dnl_max_lsb=0.3))      # off the list: disagrees
    fill("tdc_vernier")
    fill_pex()
    v = unmet.verdict("ci", _list(tmp_path))
    assert not v.agrees
    assert not unmet.run_agrees(v, {unmet.WHOLE_LIST_TEST: "passed"})
    assert not unmet.run_agrees(v, {unmet.WHOLE_LIST_TEST: "failed"})
    assert unmet.run_agrees(v, {"tests/test_kit.py::test_x": "passed"})
    fill("tdc_delayline")
    assert unmet.run_agrees(unmet.verdict("ci", _list(tmp_path)), {unmet.WHOLE_LIST_TEST: "passed"})


def test_malformed_list_is_a_clear_error(tmp_path):
    bad = tmp_path / "unmet.yaml"
    bad.write_text("figures: [\n")
    with pytest.raises(unmet.UnmetError, match="unmet.yaml: not valid YAML"):
        unmet.load(bad)
    with pytest.raises(unmet.UnmetError, match="unknown row 'lsb'"):
        unmet.load(_list(tmp_path, [_fig(row="lsb")]))
    with pytest.raises(unmet.UnmetError, match="unknown block 'nokit_tdc'"):
        unmet.load(_list(tmp_path, [_fig(block="nokit_tdc")]))
    with pytest.raises(unmet.UnmetError, match="never judged at 'tt_1p2_27'"):
        unmet.load(_list(tmp_path, [_fig(corner="tt_1p2_27")]))
    with pytest.raises(unmet.UnmetError, match="never judged at 'MC ss_1p08_120'"):
        unmet.load(_list(tmp_path, [dict(_fig(corner="MC ss_1p08_120"), scope="ci")]))
    with pytest.raises(unmet.UnmetError, match="missing field 'attempts'"):
        unmet.load(_list(tmp_path, [{k: v for k, v in _fig().items() if k != "attempts"}]))
    with pytest.raises(unmet.UnmetError, match=r"none\.yaml: the unmet list not found"):
        unmet.load(tmp_path / "none.yaml")
    assert unmet.main(["--list", str(bad)]) == 2
