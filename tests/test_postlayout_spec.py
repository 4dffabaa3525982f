"""The extracted view of both TDCs held to the specification in CI: the layouts extracted
(tests/conftest.py `tdc_layouts`), the composite taps bench on the extracted netlist at the CI
post-layout corners (spec/tdc.yaml `postlayout`), the figures judged by the checker as blocks
`<block>_pex`, every miss on the unmet list; the committed long form (`<block>/postlayout.json`,
the datasheets' post-layout tables) agrees with CI where both ran. The rules at their edges on
figures the test writes."""
import json
from pathlib import Path

import pytest

from overtake_tdc import check, kit, results, spec, tdc_postlayout, unmet
from overtake_tdc.layout import tools
from tdc_delayline import bench as dl_bench
from tdc_vernier import bench as vn_bench

from test_spec_check import GOOD

# test workers (make test): the layout flow: one worker writes build/layout/ (cells and TDCs)
pytestmark = pytest.mark.xdist_group("layout")

REPO = Path(__file__).resolve().parent.parent
BENCHES = {"tdc_delayline": dl_bench, "tdc_vernier": vn_bench}
ROWS = ("resolution", "resolution_pvt", "inl", "dnl", "codes", "monotonic")


@pytest.fixture(scope="module")
def judged(tdc_layouts):
    return {name: tdc_postlayout.judge(BENCHES[name].design(), tdc_layouts[name][0].netlist, "ci")
            for name in BENCHES}


def test_the_table_names_the_postlayout_rows_and_corners():
    sp = spec.load()
    assert sp.postlayout.rows == ROWS
    assert [c.name for c in kit.corners(sp.postlayout.corners["ci"])] == ["tt_1p20_27", "ss_1p08_120"]
    assert [c.name for c in kit.corners(sp.postlayout.corners["full"])] == [c.name for c in kit.corners("ci")]
    assert sp.pex_blocks == ("tdc_delayline_pex", "tdc_vernier_pex")


@pytest.mark.parametrize("name", BENCHES)
def test_extracted_view_is_judged_and_its_misses_listed(judged, name):
    block = name + "_pex"
    lines = check.evaluate(spec.load(), "ci", [block])
    assert {(l.row, l.corner) for l in lines} == {
        ("resolution", "tt_1p20_27"), *((r, c) for r in ROWS[1:] for c in ("tt_1p20_27", "ss_1p08_120"))}
    assert not [l for l in lines if l.status in ("MISSING", "REFUSED")], check.render(lines)
    v = unmet.verdict("ci")
    assert not [l for l in v.unlisted if l.block == block], unmet.render(v)
    assert not [f for f in v.stale_figures if f.block == block], unmet.render(v)
    # each figure is the one the run wrote, from the extracted netlist judged
    for c, figs in judged[name].items():
        stored = results.read(block, "transfer", c)
        assert stored["lsb_ps"] == figs["lsb_ps"] and stored["form"].endswith("extracted view")


@pytest.mark.parametrize("name", BENCHES)
def test_ci_agrees_with_the_committed_long_form(judged, name):
    """Same decks, same extraction: the committed long form (the datasheet's post-layout table)
    holds CI's corners with the same tap times, so its other corners are today's layout too."""
    long = json.loads((REPO / name / "postlayout.json").read_text())
    assert list(long["corners"]) == [c.name for c in kit.corners(spec.load().postlayout.corners["full"])]
    for c, figs in judged[name].items():
        post = long["corners"][c]["post"]
        assert post["x_ps"] == pytest.approx(figs["x_ps"], abs=1e-6), (name, c)
        assert post["c_ps"] == pytest.approx(figs["c_ps"], abs=1e-6), (name, c)
        for k in ("lsb_ps", "dnl_max_lsb", "inl_max_lsb", "monotonic"):
            assert post[k] == pytest.approx(figs[k], abs=1e-9), (name, c, k)


def test_a_garbled_extraction_is_refused(tmp_path):
    d = dl_bench.design()
    with pytest.raises(tools.ToolError, match="no extracted netlist"):
        tdc_postlayout.judge(d, tmp_path / "none.sp", "ci")
    bad = tmp_path / "tdc_delayline_pex.sp"
    bad.write_text("* an extraction cut short\n.subckt tdc_delayline start stop q0\n.ends\n")
    with pytest.raises(tools.ToolError, match="holds no transistor"):
        tdc_postlayout.judge(d, bad, "ci")
    bad.write_text("garbage, no subcircuit at all\n")
    with pytest.raises(tools.ToolError, match="no .subckt tdc_delayline"):
        tdc_postlayout.judge(d, bad, "ci")


# ----------------------------------------------------------------- the rules at their edges
def _fill_pex(block, **at):
    """Transfer figures of an extracted view at both CI post-layout corners: GOOD, with the
    figures of `at[corner]` on top."""
    for c in ("tt_1p20_27", "ss_1p08_120"):
        results.write(block, "transfer", c, dict(GOOD, **at.get(c, {})))


def _status(block, row):
    return {l.corner: l.status for l in check.evaluate(spec.load(), "ci", [block]) if l.row == row}


@pytest.mark.parametrize("row,metric,limit,bad_side", [
    ("dnl", "dnl_max_lsb", 0.25, +1), ("inl", "inl_max_lsb", 0.25, +1),
    ("resolution_pvt", "lsb_ps", 20.0, +1)])
def test_one_corner_fails_while_the_other_passes(build_dir, row, metric, limit, bad_side):
    """Each corner alone just past the limit fails it, the other corner passing; just inside,
    both pass. Both orders, so a check that reads one corner only, or the best, shows."""
    eps = 1e-3 * limit
    for bad, good in (("tt_1p20_27", "ss_1p08_120"), ("ss_1p08_120", "tt_1p20_27")):
        _fill_pex("tdc_vernier_pex", **{bad: {metric: limit + bad_side * eps}, good: {metric: limit - bad_side * eps}})
        assert _status("tdc_vernier_pex", row) == {bad: "FAIL", good: "PASS"}
        _fill_pex("tdc_vernier_pex", **{bad: {metric: limit - bad_side * eps}})
        assert set(_status("tdc_vernier_pex", row).values()) == {"PASS"}


def test_codes_and_monotonic_at_their_edges(build_dir):
    for bad, good in (("tt_1p20_27", "ss_1p08_120"), ("ss_1p08_120", "tt_1p20_27")):
        _fill_pex("tdc_delayline_pex", **{bad: {"codes_seen": 15, "monotonic": False}})
        assert _status("tdc_delayline_pex", "codes") == {bad: "FAIL", good: "PASS"}
        assert _status("tdc_delayline_pex", "monotonic") == {bad: "FAIL", good: "PASS"}
        _fill_pex("tdc_delayline_pex", **{bad: {"codes_seen": 17}})     # more codes than 4 bits hold
        assert _status("tdc_delayline_pex", "codes") == {bad: "FAIL", good: "PASS"}


def test_a_missing_corner_or_figure_is_missing_not_passed(build_dir):
    _fill_pex("tdc_vernier_pex")
    results.path("tdc_vernier_pex", "transfer", "ss_1p08_120").unlink()
    assert _status("tdc_vernier_pex", "dnl") == {"tt_1p20_27": "PASS", "ss_1p08_120": "MISSING"}
    _fill_pex("tdc_vernier_pex")
    p = results.path("tdc_vernier_pex", "transfer", "tt_1p20_27")
    p.write_text(json.dumps(dict(GOOD, dnl_max_lsb="garbled")))     # results.write refuses it
    assert _status("tdc_vernier_pex", "dnl")["tt_1p20_27"] == "MISSING"
    p.write_text(json.dumps({k: v for k, v in GOOD.items() if k != "dnl_max_lsb"}))
    assert _status("tdc_vernier_pex", "dnl")["tt_1p20_27"] == "MISSING"
    # the extracted view has no Monte Carlo set, jitter, power or conversion row to miss
    assert {l.row for l in check.evaluate(spec.load(), "ci", ["tdc_vernier_pex"])} == set(ROWS)
    assert not [l for l in check.evaluate(spec.load(), "ci", ["tdc_vernier_pex"]) if l.corner.startswith("MC")]


def test_a_garbled_postlayout_table_is_refused(tmp_path):
    text = spec.SPEC_PATH.read_text()
    for old, new, why in (("rows: [resolution, resolution_pvt, inl, dnl, codes, monotonic]",
                           "rows: [resolution, lsb]", "rows must be a list of the table's row ids"),
                          ("corners: {ci: [tt_1p20_27, ss_1p08_120], full: ci}",
                           "corners: {ci: [tt_1p20_27]}", "corner set for each scope"),
                          ("corners: {ci: [tt_1p20_27, ss_1p08_120], full: ci}",
                           "corners: {ci: [tt_1p2_27], full: ci}", "tt_1p2_27")):
        assert old in text
        p = tmp_path / "tdc.yaml"
        p.write_text(text.replace(old, new))
        with pytest.raises((spec.SpecError, Exception), match=why):
            spec.load(p)
    p.write_text(text.replace("postlayout:", "postlayout_off:"))
    with pytest.raises(spec.SpecError, match="postlayout: missing"):
        spec.load(p)
