"""Cross-checks of the layout pages' post-layout figures (issue 14), from the committed results
of the post-layout benches (<block>/postlayout.json: minutes of simulation, not run in CI):

* the page prints what the committed run gave (every table cell, every figure in the text);
* the committed run agrees with a second way: the figures recomputed from its raw tap times by
  an independent few lines, the literal reference, another cell's bench, and the first
  milestone's hand models (sizing/layout_model.py) fed with the extracted capacitances;
* each comparison fails on a doubled or halved figure (test_comparisons_catch_a_factor_2).

Whether a committed run is still the layout's is checked where the layout is extracted
(tests/test_tdc_layouts.py, tests/test_cell_layouts.py): the extraction figures stored with
the run must be today's.
"""
import json
from pathlib import Path

import numpy as np
import pytest

from overtake_tdc import kit
from overtake_tdc.layout import crosscheck as xc
from overtake_tdc.layout import handcap
from sizing import delay_model as dm
from sizing import layout_model as lm
from sizing import tdc_sizing as ts

REPO = Path(__file__).resolve().parent.parent
CORNERS = ("tt_1p20_27", "ss_1p08_120", "ff_1p32_m40")
DL_PAGE, VN_PAGE = "docs/tdc_delayline_layout.md", "docs/tdc_vernier_layout.md"


def committed(path: str) -> dict:
    p = REPO / path
    if not p.is_file():
        raise xc.CrossCheckError(f"no committed post-layout result {p}: run the block's postlayout module "
                                 f"(it writes the file) and commit it")
    return json.loads(p.read_text())


@pytest.fixture(scope="module")
def dl():
    return committed("tdc_delayline/postlayout.json")


@pytest.fixture(scope="module")
def vn():
    return committed("tdc_vernier/postlayout.json")


# ------------------------------------------------------------------ independent re-derivation
def transitions(entry: dict, phi_ps: float) -> np.ndarray:
    """T_k = X_k - C_k + phi for the flip-flops 1..15 (the composite form, written anew)."""
    return (np.array(entry["x_ps"]) - np.array(entry["c_ps"]) + phi_ps)[1:]


def figures_by_hand(t: np.ndarray) -> dict:
    """LSB, max |DNL|, max |INL| and offset of a staircase, from its transitions only."""
    lsb = (t[-1] - t[0]) / (len(t) - 1)
    dnl = np.diff(t) / lsb - 1
    inl = (t - t[0]) / lsb - np.arange(len(t))
    return {"lsb_ps": lsb, "dnl_max_lsb": np.abs(dnl).max(), "inl_max_lsb": np.abs(inl).max(),
            "offset_ps": t[0] - lsb}


def _table_checks(page: str, res: dict, skew: bool):
    rows = xc.table(xc.page(page), "corner")
    assert [r[0] for r in rows] == list(CORNERS), rows
    for r in rows:
        v = res["corners"][r[0]]
        for cell, key in zip(r[1:5], ("lsb_ps", "dnl_max_lsb", "inl_max_lsb", "offset_ps")):
            a, b = xc.pair(cell)
            a.check(f"{page} {r[0]} {key} pre", v["pre"][key])
            b.check(f"{page} {r[0]} {key} post", v["post"][key])
        if skew:
            s, = xc.numbers(r[5], r"{n}")
            s.check(f"{r[0]} clock skew", max(v["post"]["c_ps"]) - min(v["post"]["c_ps"]))


@pytest.mark.parametrize("block", ("dl", "vn"))
def test_postlayout_table_is_the_committed_run(block, request):
    res = request.getfixturevalue(block)
    _table_checks(DL_PAGE if block == "dl" else VN_PAGE, res, skew=block == "dl")


@pytest.mark.parametrize("block", ("dl", "vn"))
def test_postlayout_figures_recomputed_from_tap_times(block, request):
    """The figures from X_k, C_k and phi by a second implementation: a bench's bookkeeping
    that swapped pre and post, a sign, or min and max shows here."""
    res = request.getfixturevalue(block)
    for c in CORNERS:
        for tag in ("pre", "post"):
            v = res["corners"][c][tag]
            t = transitions(v, res["phi_ps"][c])
            mine = figures_by_hand(t)
            for k, want in mine.items():
                assert v[k] == pytest.approx(want, abs=1e-6), (block, c, tag, k)
            assert v["monotonic"] == bool(np.all(np.diff(t) > 0))


def test_delay_line_pre_layout_against_the_literal_reference(dl):
    """The pre-layout LSB at typical against the literal bisection (another bench: two-period
    transients, the code read from the decoder), tdc_delayline/reference_tt.json."""
    ref = json.loads((REPO / "tdc_delayline/reference_tt.json").read_text())
    lit = figures_by_hand(np.array(ref["transitions_ps"]))
    pre = dl["corners"]["tt_1p20_27"]["pre"]
    xc.agree("delay line LSB pre, composite vs literal", pre["lsb_ps"], lit["lsb_ps"], tol=1.01)
    n, = xc.numbers(xc.page(DL_PAGE), r"gives the same pre-layout LSB, {n} ps", DL_PAGE)
    n.check("literal LSB", lit["lsb_ps"])
    # the composite offset uses the flip-flop's own threshold (cells/srff): the literal run puts
    # every transition REF_SHIFT_PS lower (printed on the page, common to pre and post)
    shift = np.mean(transitions(pre, dl["phi_ps"]["tt_1p20_27"]) - np.array(ref["transitions_ps"]))
    n, = xc.numbers(xc.page(DL_PAGE), r"puts every transition {n} ps earlier", DL_PAGE)
    n.check("composite minus literal (tt)", shift)


def _flop_gate(c) -> float:
    return dm.Device(c.name, "n").at("cgg_avg", ts.FLOP_INPUT_WN)


def test_delay_line_lsb_growth_by_hand(dl):
    """LSB ~ stage delay ~ node capacitance: the hand model's growth with the extracted tap
    capacitance on every node, against the simulated growth, at each corner."""
    taps = dl["pex"]["taps_fF"]
    c_tap = np.mean([v for k, v in taps.items() if k not in ("sa", "sb")]) * 1e-15
    inv = ts.unit_inverter(6)
    for c in kit.corners(",".join(CORNERS)):
        v = dl["corners"][c.name]
        growth = v["post"]["lsb_ps"] / v["pre"]["lsb_ps"] - 1
        xc.agree(f"delay line LSB growth {c.name}", growth, lm.line_growth(c, inv, _flop_gate(c), c_tap))
    g, = xc.numbers(xc.page(DL_PAGE), r"The LSB grows by {n} %", DL_PAGE)
    tt = dl["corners"]["tt_1p20_27"]
    g.check("LSB growth at tt (%)", 100 * (tt["post"]["lsb_ps"] / tt["pre"]["lsb_ps"] - 1))


def test_delay_line_offset_shift_by_hand(dl):
    """The offset moves by X_0's growth minus C_0's: the STOP buffer (dinv14, its pmos pulls
    the clock up) into the extracted clock tree by hand, the START split like a line stage."""
    text = xc.page(DL_PAGE)
    moves, = xc.numbers(text, r"The offset moves by {n} ps \(tt\)", DL_PAGE)
    c0a, c0b = xc.numbers(text, r"C_0 {n} -> {n} ps", DL_PAGE)
    x0a, x0b = xc.numbers(text, r"X_0 {n} -> {n} ps", DL_PAGE)
    tt = dl["corners"]["tt_1p20_27"]
    moves.check("offset shift tt", tt["post"]["offset_ps"] - tt["pre"]["offset_ps"])
    for num, v in ((c0a, tt["pre"]["c_ps"][0]), (c0b, tt["post"]["c_ps"][0]),
                   (x0a, tt["pre"]["x_ps"][0]), (x0b, tt["post"]["x_ps"][0])):
        num.check("C_0 / X_0", v)
    clk = dl["pex"]["clk_fF"] * 1e-15
    big = ts.unit_inverter(14)
    for c in kit.corners(",".join(CORNERS)):
        v = dl["corners"][c.name]
        dc0 = v["post"]["c_ps"][0] - v["pre"]["c_ps"][0]
        dx0 = v["post"]["x_ps"][0] - v["pre"]["x_ps"][0]
        xc.agree(f"C_0 shift {c.name} (clock tree on the STOP buffer)", dc0, lm.load_shift(c, "p", big.wp, clk) * 1e12)
        # the split's two stages carry about a tap's wire each: they slow down like the line's
        # stages do in the same run (no hand model of the split itself: weak, see the report)
        line = v["post"]["lsb_ps"] / v["pre"]["lsb_ps"] - 1
        xc.agree(f"X_0 shift {c.name} (START split as line stages)", dx0, line * v["pre"]["x_ps"][0])
        shift = v["post"]["offset_ps"] - v["pre"]["offset_ps"]
        assert shift < 0 and abs(shift - (dx0 - dc0)) < 1.0, (c.name, shift, dx0 - dc0)


def test_delay_line_phi_and_skew(dl):
    """phi per corner: the flip-flop page's pre-layout threshold (its own bench); the extracted
    flip-flop's -33.0 ps: its page's post-layout run; clock skew 0: no wire resistance is
    extracted (pex.py has no extresist), so the clock is one node and every C_k is the same."""
    from overtake_tdc.layout import pex
    text = xc.page(DL_PAGE)
    ff = committed("cells/srff/postlayout.json")
    tt, ss, ff_ = xc.numbers(text, r"phi \({n} ps at typical, {n} ps at ss_1p08_120, {n} ps at ff_1p32_m40\)", DL_PAGE)
    for num, c in ((tt, "tt_1p20_27"), (ss, "ss_1p08_120"), (ff_, "ff_1p32_m40")):
        num.check(f"phi {c}", dl["phi_ps"][c])
        assert dl["phi_ps"][c] == pytest.approx(ff["corners"][c]["pre"]["offset_ps"], abs=0.1), c
    post, = xc.numbers(text, r"The extracted flip-flop's own threshold is {n} ps at tt", DL_PAGE)
    post.check("extracted flip-flop threshold", ff["corners"]["tt_1p20_27"]["post"]["offset_ps"])
    more, = xc.numbers(text, r"that moves every transition by another\s+{n} ps", DL_PAGE)
    more.check("threshold difference", ff["corners"]["tt_1p20_27"]["post"]["offset_ps"] - dl["phi_ps"]["tt_1p20_27"])
    assert "extresist" not in pex._MAGIC_SCRIPT
    for c in CORNERS:
        assert np.ptp(dl["corners"][c]["post"]["c_ps"]) < 0.005


def test_comparisons_catch_a_factor_2(dl):
    """Every comparison above, fed a doubled or a halved figure, fails."""
    c = kit.corner("tt_1p20_27")
    v = dl["corners"][c.name]
    growth = v["post"]["lsb_ps"] / v["pre"]["lsb_ps"] - 1
    c_tap = np.mean([v for k, v in dl["pex"]["taps_fF"].items() if k not in ("sa", "sb")]) * 1e-15
    hand = lm.line_growth(c, ts.unit_inverter(6), _flop_gate(c), c_tap)
    xc.agree("growth", growth, hand)
    for f in (2.0, 0.5):
        with pytest.raises(xc.CrossCheckError):
            xc.agree("growth", f * growth, hand)
        with pytest.raises(xc.CrossCheckError):
            xc.Number(31.01, 2).check("LSB post", f * 31.01)
        with pytest.raises(xc.CrossCheckError):
            xc.agree("tap capacitance", f * 6.87, 5.5 / xc.CAP_BIAS)
    with pytest.raises(ValueError):
        xc.agree("too loose", 1.0, 1.0, tol=1.5)
    # a swapped pre/post or a minimum reported as the maximum
    bad = dict(v["post"], dnl_max_lsb=min(abs(x) for x in v["post"]["dnl_lsb"]))
    with pytest.raises(AssertionError):
        assert bad["dnl_max_lsb"] == pytest.approx(figures_by_hand(transitions(v["post"], dl["phi_ps"][c.name]))["dnl_max_lsb"], abs=1e-6)


# ------------------------------------------------------------------ the hand capacitance itself
def test_stack_from_the_kit_itf():
    st = handcap.stack()
    # Metal1 over the silicon: field oxide 0.4 um / 3.95, nitride 0.04 / 6.5, dummy oxide 0.64 / 4.1
    assert st.bottom["Metal1"] == pytest.approx(1.08)
    assert st.plate("Metal1", None) == pytest.approx(8.854 / (0.4 / 3.95 + 0.04 / 6.5 + 0.64 / 4.1), rel=1e-6)
    assert st.plate("Metal3", "Metal2") == pytest.approx(8.854 * 4.1 / (1.03 - 0.49), rel=1e-6)
    # an isolated Metal3 wire: plate and two edges, about 0.06-0.08 fF/um (Sakurai-Tamaru)
    per_um = 0.2 * st.plate("Metal3", None) + 2 * st.fringe("Metal3", None)
    assert 60 < per_um < 80


def test_stack_error_names_the_file(tmp_path):
    p = tmp_path / "x.itf"
    p.write_text("nothing here\n")
    with pytest.raises(handcap.StackError, match=str(p)):
        handcap.stack.__wrapped__(p)
