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

# test workers (make test): the layout flow: one worker writes build/layout/ (cells and TDCs)
pytestmark = pytest.mark.xdist_group("layout")

REPO = Path(__file__).resolve().parent.parent
CORNERS = ("tt_1p20_27", "ss_1p08_120", "ff_1p32_m40", "sf_1p08_m40", "fs_1p08_m40")   # the five CI corners:
TDC_CORNERS = CORNERS                       # the flip-flop's post-layout run and the TDCs' long form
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
    assert [r[0] for r in rows] == list(TDC_CORNERS), rows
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
    assert list(res["corners"]) == list(TDC_CORNERS)
    for c in TDC_CORNERS:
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


def test_delay_line_lsb_growth_printed(dl):
    """The growth itself is held by the hand model in tests/test_tdc_layouts.py (it needs the
    extraction's couplings); here the page against the run."""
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
    for c in kit.corners(",".join(TDC_CORNERS)):
        v = dl["corners"][c.name]
        dc0 = v["post"]["c_ps"][0] - v["pre"]["c_ps"][0]
        dx0 = v["post"]["x_ps"][0] - v["pre"]["x_ps"][0]
        added = clk + lm.drains_change(c, 14)          # the tree, less XC2's shared drains
        # 14 unit pmos pull the tree up: the charge of one fourteenth on one unit
        xc.agree(f"C_0 shift {c.name} (clock tree on the STOP buffer)", dc0,
                 lm.load_shift(c, "p", big.wp, added / big.units) * 1e12)
        # the split's two stages carry about a tap's wire each: they slow down like the line's
        # stages do in the same run (no hand model of the split itself: weak, see the report)
        line = v["post"]["lsb_ps"] / v["pre"]["lsb_ps"] - 1
        xc.agree(f"X_0 shift {c.name} (START split as line stages)", dx0, line * v["pre"]["x_ps"][0])
        shift = v["post"]["offset_ps"] - v["pre"]["offset_ps"]
        assert shift < 0 and abs(shift - (dx0 - dc0)) < 1.0, (c.name, shift, dx0 - dc0)


def test_delay_line_phi_and_skew(dl):
    """phi per corner: the flip-flop page's pre-layout threshold (its own bench); the extracted
    flip-flop's threshold: its page's post-layout run; clock skew 0: no wire resistance is
    extracted (pex.py has no extresist), so the clock is one node and every C_k is the same."""
    from overtake_tdc.layout import pex
    text = xc.page(DL_PAGE)
    ff = committed("cells/srff/postlayout.json")
    tt, ss, ff_, sf, fs = xc.numbers(text, r"phi \({n} ps at typical, {n} ps at ss_1p08_120, {n} ps at ff_1p32_m40, "
                                     r"{n} ps at\s+sf_1p08_m40, {n} ps at fs_1p08_m40\)", DL_PAGE)
    for num, c in zip((tt, ss, ff_, sf, fs), TDC_CORNERS):
        num.check(f"phi {c}", dl["phi_ps"][c])
        if c in ff["corners"]:       # the flip-flop's post-layout run holds three of them
            assert dl["phi_ps"][c] == pytest.approx(ff["corners"][c]["pre"]["offset_ps"], abs=0.1), c
    post, = xc.numbers(text, r"The extracted flip-flop's own threshold is {n} ps at tt", DL_PAGE)
    post.check("extracted flip-flop threshold", ff["corners"]["tt_1p20_27"]["post"]["offset_ps"])
    more, = xc.numbers(text, r"that moves every transition by another\s+{n} ps", DL_PAGE)
    more.check("threshold difference", ff["corners"]["tt_1p20_27"]["post"]["offset_ps"] - dl["phi_ps"]["tt_1p20_27"])
    assert "extresist" not in pex._MAGIC_SCRIPT
    for c in TDC_CORNERS:
        assert np.ptp(dl["corners"][c]["post"]["c_ps"]) < 0.005


def test_vernier_text_figures(vn):
    """The Vernier page's figures beside its table: the LSB's growth, the slow corner against
    the specification's limit, the window of the bench against the extracted lines' latest
    edges, the offset's sign (eight lead-in stages of td1 - td2 before flip-flop 0)."""
    from overtake_tdc import spec
    from tdc_vernier import bench as vb
    text = xc.page(VN_PAGE)
    tt, ss = vn["corners"]["tt_1p20_27"], vn["corners"]["ss_1p08_120"]
    g, = xc.numbers(text, r"the LSB, their difference, changes by {n} %", VN_PAGE)
    g.check("Vernier LSB growth (%)", 100 * (tt["post"]["lsb_ps"] / tt["pre"]["lsb_ps"] - 1))
    limit, worst = xc.numbers(text, r"stays under the {n} ps limit at ss_1p08_120\s+\({n} ps\)", VN_PAGE)
    worst.check("Vernier LSB at ss", ss["post"]["lsb_ps"])
    assert max(v["post"]["lsb_ps"] for v in vn["corners"].values()) == ss["post"]["lsb_ps"] < limit.value
    row = next(r for r in spec.committed().rows if r.id == "resolution_pvt")
    assert (row.limit.value, row.limit.compare) == (limit.value, "lt")
    settle, = xc.numbers(text, r"\(`settle` {n} ns in `tdc_vernier/bench.py`\)", VN_PAGE)
    settle.check("settle (ns)", vb.design().settle * 1e9)
    x15, c15, x15_pre, c15_pre = xc.numbers(
        text, r"START tap 15 crosses {n} ns after the START pin and STOP tap 15 rises {n} ns after the\s+"
              r"STOP pin at ss_1p08_120 \({n} and {n} ns before layout\)", VN_PAGE)
    for num, val in ((x15, ss["post"]["x_ps"][15]), (c15, ss["post"]["c_ps"][15]),
                     (x15_pre, ss["pre"]["x_ps"][15]), (c15_pre, ss["pre"]["c_ps"][15])):
        num.check("tap 15 (ns)", val / 1000)
    for v in vn["corners"].values():   # every edge inside the window, the offset positive
        assert max(v["post"]["x_ps"] + v["post"]["c_ps"]) < vb.design().settle * 1e12
        assert v["pre"]["offset_ps"] > 0 and v["post"]["offset_ps"] > 0
    secs, = xc.numbers(text, r"the extracted view's five runs {n} s with", VN_PAGE)
    secs.check("run time (s)", vn["seconds"])
    more, = xc.numbers(text, r"would move it by another\s+{n} ps", VN_PAGE)
    ff = committed("cells/srff/postlayout.json")["corners"]["tt_1p20_27"]
    more.check("extracted flip-flop threshold difference", ff["post"]["offset_ps"] - ff["pre"]["offset_ps"])


SRFF_PAGE = "cells/srff/README.md"


def _two_point_tau(c2d: dict) -> float:
    """tau from the decision delay at 0.3 and 1 ps either side of the threshold:
    t(0.3) - t(1) = tau ln(10/3). Not 0.1 ps: the ordinary bench's threshold scatters by up
    to about 0.05 ps with any change of the circuit (the redesign study's sensitivity runs,
    cells/srff/study_sigma.json), half of a 0.1 ps overdrive."""
    return np.mean([(c2d[f"{s}0.3"] - c2d[f"{s}1"]) / np.log(1 / 0.3) for s in "+-"])


def test_srff_postlayout_as_printed_and_by_a_second_way():
    """The flip-flop page's pre/post table is the committed run (cells/srff/postlayout.json);
    its tau agrees with a two-point estimate from the same delays and, before layout, with the
    cell's own characterisation (README's measured section, a bench with more points); the
    threshold with that section's; the limits are the specification's gates."""
    from cells.srff import bench as fb
    res = committed("cells/srff/postlayout.json")
    text = xc.page(SRFF_PAGE, "Layout")
    rows = xc.table(text, "corner")
    assert [r[0] for r in rows] == [f"{c} {t}" for c in CORNERS for t in ("pre", "post")]
    measured = {r[0]: r for r in xc.table(xc.page(SRFF_PAGE, "Measured"), "corner")}
    growth = []
    for r in rows:
        corner, tag = r[0].split()
        v = res["corners"][corner][tag]
        xc.numbers(r[1], r"{n}")[0].check(f"{r[0]} offset", v["offset_ps"])
        for cell, (a, b) in ((r[2], ("-10", "+10")), (r[3], ("-1", "+1"))):
            na, nb = xc.pair(cell)
            na.check(f"{r[0]} c2d {a}", v["c2d_ps"][a])
            nb.check(f"{r[0]} c2d {b}", v["c2d_ps"][b])
        xc.numbers(r[4], r"{n}")[0].check(f"{r[0]} tau", v["tau_ps"])
        xc.numbers(r[5], r"{n}")[0].check(f"{r[0]} window", v["window_fs_3ns"])
        xc.agree(f"{r[0]} tau, fit vs two points", v["tau_ps"], _two_point_tau(v["c2d_ps"]))
        if tag == "pre":
            m = measured[corner]
            assert v["offset_ps"] == pytest.approx(float(m[1]), abs=0.1), corner
            xc.agree(f"{corner} tau, layout bench vs characterisation", v["tau_ps"], float(m[4]))
        else:
            pre = res["corners"][corner]["pre"]["c2d_ps"]
            growth += [v["c2d_ps"][k] / pre[k] - 1 for k in ("-10", "+10")]
    lo, hi = xc.numbers(text, r"clock to decision grows by {n}-{n} %", SRFF_PAGE)
    assert (round(100 * min(growth)), round(100 * max(growth))) == (lo.value, hi.value), growth
    t_lo, t_hi, wire, dev = xc.numbers(text, r"tau by {n}-{n} % \(sm/sp carry {n} fF of wire on about {n} fF of devices\)",
                                       SRFF_PAGE)
    taus = [res["corners"][c]["post"]["tau_ps"] / res["corners"][c]["pre"]["tau_ps"] - 1 for c in CORNERS]
    assert (round(100 * min(taus)), round(100 * max(taus))) == (t_lo.value, t_hi.value), taus
    c_wire = np.mean(res["caps_fF"]["sm"]) * 1e-15          # sm and sp, as extracted
    wire.check("sm/sp wire (fF)", c_wire * 1e15)
    for c in CORNERS:
        c_dev = _sm_devices(c)
        if c == "tt_1p20_27":
            dev.check("sm/sp devices (fF)", c_dev * 1e15)
        v = res["corners"][c]
        # regeneration: tau = C / gm of the latch, C the sm/sp node: the wire scales it
        xc.agree(f"{c} tau after layout, run vs tau before x node capacitance", v["post"]["tau_ps"],
                 v["pre"]["tau_ps"] * (1 + c_wire / c_dev))
        for tag in ("pre", "post"):    # the window from tau and the 1 ps delays, two ways
            t1 = np.mean([v[tag]["c2d_ps"][f"{s_}1"] for s_ in "+-"])
            w = 2 * 1e3 * np.exp(-(3000 - t1) / _two_point_tau(v[tag]["c2d_ps"]))
            _windows_agree(f"{c} {tag} window (fs), fit vs two points", v[tag]["window_fs_3ns"], w)
    c2d, lim = xc.numbers(text, r"slowest clock to decision at 10 ps overdrive, {n} ps, stays inside its limit \({n} ps\)",
                          SRFF_PAGE)
    win, wlim, win_pre, tau_ss = xc.numbers(
        text, r"The window undecided at 3 ns meets its\s+limit\*\*: {n} fs at the worst corner after layout against the {n} fs "
              r"limit \({n} fs\s+at ss_1p08_120 before layout\), from tau {n} ps at ss_1p08_120", SRFF_PAGE)
    post = [res["corners"][c]["post"] for c in CORNERS]
    ss = res["corners"]["ss_1p08_120"]
    c2d.check("slowest c2d at 10 ps", max(max(v["c2d_ps"]["-10"], v["c2d_ps"]["+10"]) for v in post))
    win.check("largest window", max(v["window_fs_3ns"] for v in post))
    win_pre.check("ss window before layout", ss["pre"]["window_fs_3ns"])
    tau_ss.check("ss tau after layout", ss["post"]["tau_ps"])
    assert (lim.value, wlim.value) == (fb.LIMITS["nominal_ps"], fb.LIMITS["window_fs_3ns"])
    assert c2d.value < lim.value and win.value < wlim.value      # as the page says: both inside
    a, b = xc.numbers(text, r"offset\) grows from {n} to {n} ps at tt", SRFF_PAGE)
    tt = res["corners"]["tt_1p20_27"]
    a.check("offset pre", tt["pre"]["offset_ps"])
    b.check("offset post", tt["post"]["offset_ps"])


WINDOW_NEAR_GATE_FS = 1e-9        # three decades under the srff.window_fs_3ns gate


def _windows_agree(what: str, fit: float, second: float) -> None:
    """Two estimates of a window exp(-(3 ns - t1) / tau): their exponents within 15 % (a
    factor 2 on tau doubles it); a window near the gate (>= 1e-9 fs) also within the usual
    ratio. Far under it the exponent is what can be held: at tau 33 ps a 1 % difference in tau
    moves a 1e-35 fs window by a factor 2.5."""
    xc.agree(what + ", exponent", -np.log(fit), -np.log(second), tol=1.15)
    if max(fit, second) >= WINDOW_NEAR_GATE_FS:
        xc.agree(what, fit, second)


def test_window_check_catches_a_doubled_tau_and_a_factor_2_near_the_gate():
    w = 2e3 * np.exp(-3000 / 60.0)
    _windows_agree("same", w, w * 1.3)
    for tau in (30.0, 120.0):                      # tau halved or doubled: the exponent doubles or halves
        with pytest.raises(xc.CrossCheckError):
            _windows_agree("tau", 2e3 * np.exp(-3000 / tau), w)
    for f in (2.0, 0.5):                           # near the gate a factor 2 on the window itself
        with pytest.raises(xc.CrossCheckError):
            _windows_agree("near", 3e-7 * f, 3e-7)
    # the near-gate term's edge: a factor 2 just under 1e-9 fs is held by the exponent only
    _windows_agree("under", 0.99 * WINDOW_NEAR_GATE_FS, 0.495 * WINDOW_NEAR_GATE_FS)
    with pytest.raises(xc.CrossCheckError):
        _windows_agree("at", WINDOW_NEAR_GATE_FS, 0.5 * WINDOW_NEAR_GATE_FS)
    # the exponent's edge, 15 % either way
    x = -np.log(w)
    for r, ok in ((1.14, True), (1.16, False), (1 / 1.14, True), (1 / 1.16, False)):
        if ok:
            _windows_agree("exp", np.exp(-x * r), w)
        else:
            with pytest.raises(xc.CrossCheckError):
                _windows_agree("exp", np.exp(-x * r), w)


def _sm_devices(corner: str) -> float:
    """The sm (sp) node of srff.sp by the device table: drains of M3 (n 2 um), M5 (p 1.4 um),
    R1 (p 0.3 um); gates of M4 (n 2 um), M6 (p 1.4 um) and the buffer BP1/BN1 (0.45 / 0.3 um)."""
    n, p = dm.Device(corner, "n"), dm.Device(corner, "p")

    def drain(d, w):
        return 0.5 * (d.at("cdd_off", w) + d.at("cdd_on", w))
    return (drain(n, 2.0) + drain(p, 1.4) + drain(p, 0.3) + n.at("cgg_avg", 2.0) + p.at("cgg_avg", 1.4)
            + p.at("cgg_avg", 0.45) + n.at("cgg_avg", 0.3))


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
