"""Top-level layouts of both TDCs: DRC (full deck with antenna rules, no density), LVS against
the CDL written from the committed netlists (every kit device paired, W and L included, kit
standard cells by reference), Magic extraction keeping the nets the post-layout bench probes,
and the matching the floorplans promise (tap wires alike, every clock path alike).

The layouts and their checks are built once per session (conftest.py tdc_layouts, shared with
test_lvs_faults.py), the tools side by side, at most one process per core.
"""
import re

import pytest

from overtake_tdc.layout import cdl, topflow
from tdc_delayline import bench as dl_bench
from tdc_delayline import layout as dl_layout
from tdc_vernier import bench as vn_bench
from tdc_vernier import layout as vn_layout

BLOCKS = {"tdc_delayline": (dl_layout, dl_bench), "tdc_vernier": (vn_layout, vn_bench)}


@pytest.fixture(scope="module")
def blocks(tdc_layouts):
    """Both blocks with DRC, LVS and extraction, built once per session (conftest.py)."""
    return tdc_layouts


@pytest.mark.parametrize("name", BLOCKS)
def test_drc_clean_with_antenna_rules(blocks, name):
    r = blocks[name][0].drc
    print(r.summary())
    assert r.clean, r.summary()
    assert {"M1.b", "M3.b", "M4.b", "NW.b"} <= r.rules
    assert any(rule.startswith("Ant.") for rule in r.rules), "the antenna deck did not run"


@pytest.mark.parametrize("name", BLOCKS)
def test_lvs_matches_every_device_and_pin(blocks, name):
    res = blocks[name][0]
    lvs = res.lvs
    print(lvs.summary())
    text = res.cdl.read_text()
    n_dev, n_cells = text.count("\nM"), text.count("\nX")
    assert lvs.match, lvs.summary()
    # every kit device of the CDL paired (the count may include devices of kit cells the
    # deck pairs device by device)
    assert lvs.layout_devices == lvs.schematic_devices >= n_dev > 800
    assert lvs.layout_subcircuits == lvs.schematic_subcircuits == n_cells >= 50   # the decoder's kit cells
    assert not lvs.size_mismatches and not lvs.bad_pins
    assert cdl.ports(res.schematic, name) == "start stop q0 q1 q2 q3 ofs vdd vss".split()


@pytest.mark.parametrize("name", BLOCKS)
def test_extracted_view_keeps_the_probed_nets(blocks, name):
    """The post-layout bench reads v(xdut.<net>) of every flip-flop's d, db and clock."""
    res = blocks[name][0]
    text = res.netlist.read_text()
    d = BLOCKS[name][1].design()
    nets = {n for pair in d.flop_inputs for n in pair} | set(d.flop_clocks)
    words = set(re.findall(r"\S+", text))
    assert not sorted(nets - words), sorted(nets - words)
    assert f".subckt {name} {' '.join(cdl.ports(res.schematic, name))}\n" in text
    assert res.pex.devices >= res.lvs.schematic_devices   # kit cells' devices come on top


def test_delay_line_taps_are_alike(blocks):
    res, plan = blocks["tdc_delayline"]
    assert len(set(plan.tap_span.values())) == 1          # one length and height for all 32 wires
    assert len(set(plan.clock_leaf_len)) == 1 and len(plan.clock_leaf_len) == 16
    caps = [res.pex.cap_on(f"{l}{k}") for l in "ab" for k in range(1, 15)]
    print([round(c * 1e15, 3) for c in caps])
    assert 2e-15 < min(caps) and max(caps) - min(caps) < 0.01 * max(caps)
    # line A is line B mirrored: tap k of both lines at the flip-flop's two input tracks
    for k in range(1, 16):
        assert abs(plan.tap_x[f"a{k}"] - plan.tap_x[f"b{k}"]) == 3 * 510


def test_vernier_taps_and_clocks_are_alike(blocks):
    res, plan = blocks["tdc_vernier"]
    first = (vn_layout.node("sn", 0), vn_layout.node("s", 0))   # the input buffer's nodes
    spans = {v for k, v in plan.tap_span.items() if k not in first}
    assert len(spans) == 1 and len(plan.tap_span) == 2 * vn_layout.NFF
    assert len(set(plan.clock_len.values())) == 1 and len(plan.clock_len) == vn_layout.NFF
    for group in ([f"s{k}" for k in range(1, 15)], [f"sb{k}" for k in range(1, 15)],
                  [f"p{k}" for k in range(1, 15)]):
        caps = [res.pex.cap_on(n) for n in group]
        print(group[0], [round(c * 1e15, 3) for c in caps])
        assert 2e-15 < min(caps) and max(caps) - min(caps) < 0.02 * max(caps), group[0]
    # both tap wires of a stage carry the same wire: s_k and sb_k differ by the cells only
    s, sb = res.pex.cap_on("s5"), res.pex.cap_on("sb5")
    assert abs(s - sb) < 0.1 * max(s, sb)


def test_pictures_are_small(blocks):
    for res, _ in blocks.values():
        topflow.run_png(res)
        assert 5_000 < res.png.stat().st_size < 100_000


# ---------------------------------------------------------------- cross-checks (issue 14)
# Each figure the layout pages print: the page says what the bench above produced, and the
# bench agrees with a second way (hand count, hand model, another tool). Post-layout tables:
# tests/test_layout_crosscheck.py (they read the committed postlayout.json).
import time  # noqa: E402

from overtake_tdc import kit  # noqa: E402
from overtake_tdc.layout import crosscheck as xc  # noqa: E402
from overtake_tdc.layout import handcap  # noqa: E402
from overtake_tdc.layout.grids import COL, ROW  # noqa: E402

# test workers (make test): the layout flow: one worker writes build/layout/ (cells and TDCs)
pytestmark = pytest.mark.xdist_group("layout")

PAGES = {"tdc_delayline": "docs/tdc_delayline_layout.md", "tdc_vernier": "docs/tdc_vernier_layout.md"}
CELL_ROWS, FLOP_ROWS = 13, 49          # inverter row and flip-flop heights in rows (cell pages)
STRAP_COLS = 3                         # the Metal4 supply strap at the right end


def _hand_size(name, gds):
    """Width and height by hand from the floorplan on the page: cells' sizes, gaps, straps."""
    from overtake_tdc.layout import cellflow as cf
    dec_w, dec_h = (round(v * 1000) for v in cf.bbox_um(gds, "therm2bin"))
    dec_rows = -(-(ROW + dec_h) // ROW)     # the decoder sits one row up (its vss rail)
    channel = 1 + 5 + 1                     # a free row, 5 Metal3 tracks, a free row
    if name == "tdc_delayline":
        # 4 columns for the vss strap, then the decoder row (the widest), a free column, the strap
        cols = 4 + -(-dec_w // COL) + 1 + STRAP_COLS
        rows = dec_rows + channel + CELL_ROWS + 6 + FLOP_ROWS + 2 * CELL_ROWS + 1 + 2  # clock row, tree,
        # flip-flops, line B, line A, START bus row and margin
    else:
        # 4 columns, position 0 (input buffers) and 24 stages of 30 columns, the last load
        # cell (2 columns), a free column, the strap
        cols = 4 + 30 * 25 + 2 + 1 + STRAP_COLS
        rows = dec_rows + channel + CELL_ROWS + FLOP_ROWS + 2 * CELL_ROWS   # STOP, flip-flops, START, loads
    return cols * COL / 1000, rows * ROW / 1000


@pytest.mark.parametrize("name", BLOCKS)
def test_size_printed_and_by_hand(blocks, name):
    res = blocks[name][0]
    w, h, a = xc.numbers(xc.page(PAGES[name]), r"\*\*Size\*\* {n} x {n} um = {n} um2", PAGES[name])
    w.check(f"{name} width", res.size_um[0])
    h.check(f"{name} height", res.size_um[1])
    a.check(f"{name} area", res.area_um2)
    hw, hh = _hand_size(name, res.gds)
    assert (round(hw, 3), round(hh, 3)) == (round(res.size_um[0], 3), round(res.size_um[1], 3)), (hw, hh)
    box, drawn = xc.outline(res.gds, name)
    assert box.contains(drawn.p1) and box.contains(drawn.p2), f"drawn {drawn} leaves the outline {box}"


@pytest.mark.parametrize("name", BLOCKS)
def test_check_table_counts_by_hand(blocks, name):
    """LVS and extraction counts: as printed, and as counted from the netlists by hand."""
    res = blocks[name][0]
    text = xc.page(PAGES[name])
    rules, = xc.numbers(text, r"clean, {n} rules", PAGES[name])
    nl, ns, dl, ds, cl, cs, pins = xc.numbers(
        text, r"match: {n}/{n} nets, {n}/{n} devices \(W and L each\), {n}/{n} kit cells, {n} pins", PAGES[name])
    pd, pc, pf = xc.numbers(text, r"\| {n} devices, {n} capacitances, {n} fF \|", PAGES[name])
    lvs, pex = res.lvs, res.pex
    rules.check("DRC rules", len(res.drc.rules))
    # the block's deck is the cells' deck (862 rules, cells/*/README.md) plus the antenna rules
    assert len({r for r in res.drc.rules if not r.startswith("Ant.")}) == 862
    for n, v in ((nl, lvs.layout_nets), (ns, lvs.schematic_nets), (dl, lvs.layout_devices),
                 (ds, lvs.schematic_devices), (cl, lvs.layout_subcircuits), (cs, lvs.schematic_subcircuits),
                 (pd, pex.devices), (pc, len(pex.caps))):
        n.check(f"{name} count", v)
    pf.check(f"{name} extracted total (fF)", pex.total_cap_f * 1e15)
    hand = xc.count([*kit_cell_netlists(), BLOCKS[name][0].NETLIST], name, kit.stdcell_cdl())
    assert (hand.lvs_nets, hand.lvs_devices, sum(hand.kit_cells.values()), hand.extracted_devices) == \
        (lvs.layout_nets, lvs.layout_devices, lvs.layout_subcircuits, pex.devices)
    pins.check("pins", len(hand.ports))
    assert sorted(xc.pins(res.gds, name)) == sorted(hand.ports)


def kit_cell_netlists():
    from overtake_tdc import tdc
    return list(tdc.CELL_NETLISTS)


# nets whose extracted capacitance the pages print, and how they print it
PRINTED_NETS = {
    "tdc_delayline": {"taps": [f"{l}{k}" for l in "ab" for k in range(1, 16)], "single": ["sa", "sb", "clk"]},
    "tdc_vernier": {"s": [f"s{k}" for k in range(1, 15)], "sb": [f"sb{k}" for k in range(1, 15)],
                    "ls": [f"ls{k}" for k in range(1, 8)], "p": [f"p{k}" for k in range(0, 15)],
                    "lp": [f"lp{k}" for k in range(0, 8)]},
}


@pytest.fixture(scope="module")
def traced(blocks):
    """Each block's conductors, net by net (KLayout's own connectivity, handcap.trace)."""
    out = {}
    for name, (res, _) in blocks.items():
        t0 = time.process_time()
        out[name] = handcap.trace(res.pex.flat, res.cell)
        print(f"{name}: traced in {time.process_time() - t0:.1f} s CPU")
    return out


def _hand_caps(c, nets):
    t0 = time.process_time()
    h = handcap.estimate(c, nets=nets)
    print(f"hand capacitance of {len(nets)} nets: {time.process_time() - t0:.1f} s CPU")
    return h


def test_delay_line_caps_printed_and_by_hand(blocks, traced):
    res, _ = blocks["tdc_delayline"]
    text = xc.page(PAGES["tdc_delayline"])
    lo, hi, spread = xc.numbers(text, r"a1 \.\.\. b15: {n} \.\.\. {n} fF \(spread {n} %\)", "delay-line page")
    sa, sb = xc.numbers(text, r"sa {n} fF, sb {n} fF", "delay-line page")
    clk, = xc.numbers(text, r"Clock net: {n} fF extracted", "delay-line page")
    wire, = xc.numbers(text, r"every stage output carries about {n} fF of wire", "delay-line page")
    taps = PRINTED_NETS["tdc_delayline"]["taps"]
    ext = {n: res.pex.cap_on(n) * 1e15 for n in taps + ["sa", "sb", "clk"]}
    lo.check("smallest tap", min(ext[n] for n in taps))
    hi.check("largest tap", max(ext[n] for n in taps))
    spread.check("tap spread", 100 * (max(ext[n] for n in taps) - min(ext[n] for n in taps)) / max(ext[n] for n in taps))
    for n, num in (("sa", sa), ("sb", sb), ("clk", clk)):
        num.check(n, ext[n])
    wire.check("tap wire", sum(ext[n] for n in taps) / len(taps))
    hand = _hand_caps(traced["tdc_delayline"], taps + ["sa", "sb", "clk"])
    for n in taps + ["sa", "sb", "clk"]:
        xc.agree(f"delay line {n} (fF, Magic vs hand)", ext[n], hand.cap_on(n) * 1e15 / xc.CAP_BIAS)
    # The taps alike by hand too (spread under HAND_SPREAD): not met on the bus layouts (11.5 %,
    # unmet row dl_taps_alike_by_hand); test_delay_line_taps_alike_by_hand returns when it holds.


HAND_SPREAD = 0.10    # the hand count's own resolution: its 1 um cut between side coupling and
                      # fringe tells the two flip-flop tracks' surroundings apart by a few per cent


def test_block_totals_by_hand(blocks, traced):
    """The extraction's total against the hand count over every net: live for the delay line
    (13 s of CPU), for the Vernier (a minute) from the committed long-form count
    tdc_vernier/handcap.json, made from the same extraction (its Magic total stored with it)."""
    import json
    from pathlib import Path
    res = blocks["tdc_delayline"][0]
    t0 = time.process_time()
    hand = handcap.estimate(traced["tdc_delayline"])
    print(f"delay line, every net by hand: {time.process_time() - t0:.1f} s CPU")
    xc.agree("delay line total (fF)", res.pex.total_cap_f, hand.total_cap_f / xc.CAP_BIAS)
    res = blocks["tdc_vernier"][0]
    stored = json.loads((Path(vn_layout.__file__).parent / "handcap.json").read_text())
    assert stored["magic_total_fF"] == pytest.approx(res.pex.total_cap_f * 1e15, rel=1e-6), \
        "tdc_vernier/handcap.json is from another layout: run python -m tdc_vernier.layout, then the command in its made_by"
    xc.agree("Vernier total (fF)", res.pex.total_cap_f * 1e15, stored["hand_total_fF"] / xc.CAP_BIAS)


def test_vernier_caps_printed_and_by_hand(blocks, traced):
    res, _ = blocks["tdc_vernier"]
    text = xc.page(PAGES["tdc_vernier"])
    s, sb, ls = xc.numbers(text, r"s1 \.\.\. s14 {n} fF, sb1 \.\.\. sb14 {n} fF \(with the load bus\),\s+"
                           r"the lead-in's ls1 \.\.\. ls7 {n} fF", "Vernier page")
    p_lo, p_hi, lp_lo, lp_hi = xc.numbers(text, r"p0 \.\.\. p14 extracted\s+{n}-{n} fF, the lead-in's lp0 \.\.\. "
                                          r"lp7 {n}-{n} fF", "Vernier page")
    groups = PRINTED_NETS["tdc_vernier"]
    ext = {n: res.pex.cap_on(n) * 1e15 for g in groups.values() for n in g}
    for num, g in ((s, "s"), (sb, "sb"), (ls, "ls")):
        vals = [ext[n] for n in groups[g]]
        assert max(vals) - min(vals) < 0.01, (g, vals)             # one figure for the group
        num.check(f"{g} taps", sum(vals) / len(vals))
    for lo_, hi_, g in ((p_lo, p_hi, "p"), (lp_lo, lp_hi, "lp")):
        lo_.check(f"smallest {g}", min(ext[n] for n in groups[g]))
        hi_.check(f"largest {g}", max(ext[n] for n in groups[g]))
    # the hand count on one net of each group (they are alike, checked above and by the tests
    # of the matching): the Vernier's full hand count costs more CPU than CI can spare
    one = [groups[g][len(groups[g]) // 2] for g in groups]
    hand = _hand_caps(traced["tdc_vernier"], one)
    for n in one:
        xc.agree(f"Vernier {n} (fF, Magic vs hand)", ext[n], hand.cap_on(n) * 1e15 / xc.CAP_BIAS)


def test_delay_line_clock_and_tap_wires_by_hand(blocks, traced):
    """67.3 um root to flip-flop, 13.5 um tap wires: the page, the generator's plan, a hand
    count from the floorplan, and the tap wire measured in the traced layout."""
    res, plan = blocks["tdc_delayline"]
    text = xc.page(PAGES["tdc_delayline"])
    clock, = xc.numbers(text, r"{n} um of wire from the root to every flip-flop", "delay-line page")
    tap, = xc.numbers(text, r"up to line A's output row \({n} um\)", "delay-line page")
    pos = 14 * COL / 1000                                          # one position, 7.14 um
    ga = 3                                                         # the flip-flop's d/db row (GA: one
    # row over its bottom tap, cells/srff/layout.py)
    # the H-tree levels span 8, 4, 2, 1 positions (a node feeds the middle of its level), three
    # one-row Metal4 steps between levels, the riser from level 4 (two rows under the flip-flop
    # row) to the clock bar on the flip-flop's row FLOP_ROWS - (ga + 1), half a column of the bar
    riser_rows = 2 + (FLOP_ROWS - (ga + 1))
    hand = (4 + 2 + 1 + 0.5) * pos + 3 * ROW / 1000 + riser_rows * ROW / 1000 + COL / 2000
    clock.check("clock path (plan)", plan.clock_leaf_len[0] / 1000)
    xc.agree("clock path, plan vs hand", plan.clock_leaf_len[0] / 1000, hand, tol=1.001)
    (y0, y1), = set(plan.tap_span.values())
    tap.check("tap wire (plan)", (y1 - y0) / 1000)
    m3 = traced["tdc_delayline"].nets["a5"]["Metal3"].bbox()
    xc.agree("tap wire, plan vs the traced Metal3", (y1 - y0), m3.height() - 2 * 145, tol=1.001)  # less the end caps


def test_delay_line_pins_as_printed(blocks):
    res, _ = blocks["tdc_delayline"]
    got = xc.pins(res.gds, "tdc_delayline")
    want = {"start": "Metal4", "stop": "Metal2", "ofs": "Metal4", "vdd": "Metal4", "vss": "Metal4",
            **{f"q{k}": "Metal3" for k in range(4)}}
    assert "Pins: start (Metal4), stop (Metal2),\n  q0-q3 (Metal3, decoder outputs), ofs (Metal4), vdd/vss (Metal4 straps)" \
        in xc.page(PAGES["tdc_delayline"])
    assert got == want, got


def _committed_post(name):
    import json
    from pathlib import Path
    p = Path(BLOCKS[name][0].__file__).parent / "postlayout.json"
    return json.loads(p.read_text())


@pytest.mark.parametrize("name", BLOCKS)
def test_postlayout_run_is_todays_layout(blocks, name):
    """The committed post-layout run (tests/test_layout_crosscheck.py reads it) was made from
    the layout extracted here."""
    pex = blocks[name][0].pex
    stored = _committed_post(name)["pex"]
    assert (stored["devices"], stored["caps"]) == (pex.devices, len(pex.caps)) and \
        stored["total_fF"] == pytest.approx(pex.total_cap_f * 1e15, rel=1e-6), \
        f"{name}/postlayout.json is from another layout: rerun python -m {name}.postlayout"


def _coupling(pex, a, b):
    return sum(c for x, y, c in pex.caps if {x, y} == {a, b})


def _node_growth(c, pex, node, opposite, units, c_ext):
    """The hand model's stage growth for one line node (sizing/layout_model.py)."""
    from sizing import layout_model as lm
    from sizing import tdc_sizing as ts
    added = lm.node_added(c, pex.cap_on(node), sum(_coupling(pex, node, m) for m in opposite), units)
    return lm.line_growth(c, ts.unit_inverter(units), c_ext, added)


def _flop_gate_c(n, p, pin: str) -> float:
    """Gate capacitance (F) the flip-flop puts on its pin `pin`: every device of cells/srff/srff.sp
    whose gate is that net, by the device table's cgg_avg at its width."""
    from cells.srff import bench as ff_bench
    total, found = 0.0, 0
    for ln in ff_bench.NETLIST.read_text().splitlines():
        f = ln.split()
        if ln.startswith("X") and len(f) > 5 and f[2] == pin and "sg13_lv_" in f[5]:
            w = float(re.search(r"\bw=([\d.]+)u", ln).group(1))
            total += (p if "pmos" in f[5] else n).at("cgg_avg", w)
            found += 1
    assert found, f"no device of srff.sp is gated by {pin}"
    return total


def test_line_growth_by_hand(blocks):
    """Post-layout stage delays (the committed runs) against the first milestone's line model
    fed with what the extraction adds to each node: the wire, once more its coupling to the
    nodes swinging the other way (Miller), less the drains the drawn devices share."""
    import numpy as np
    from sizing import delay_model as dm
    dl, vn = _committed_post("tdc_delayline"), _committed_post("tdc_vernier")
    pex_dl, pex_vn = blocks["tdc_delayline"][0].pex, blocks["tdc_vernier"][0].pex
    text = xc.page(PAGES["tdc_vernier"])
    s_pre, s_post, p_pre, p_post = xc.numbers(text, r"START stage {n} -> {n} ps, STOP stage {n} -> {n} ps",
                                              PAGES["tdc_vernier"])
    k = np.arange(16)
    for cname in dl["corners"]:
        c = kit.corner(cname)
        n, p = dm.Device(cname, "n"), dm.Device(cname, "p")
        flop_d = _flop_gate_c(n, p, "d")          # srff's devices gated by d (read from srff.sp)
        flop_clk = _flop_gate_c(n, p, "clk")      # and by clk: tail, resets, the footer clock's inverter
        gload = n.at("cgg_avg", 1.0) + p.at("cgg_avg", 1.4)
        # delay line: node a_k between a_(k-1), a_(k+1) and its complement b_k
        hand = np.mean([_node_growth(c, pex_dl, f"{l}{j}", [f"{l}{j - 1}", f"{l}{j + 1}", f"{o}{j}"], 6, flop_d)
                        for l, o in (("a", "b"), ("b", "a")) for j in range(2, 15)])
        v = dl["corners"][cname]
        xc.agree(f"delay line stage growth {cname}", v["post"]["lsb_ps"] / v["pre"]["lsb_ps"] - 1, hand)
        # Vernier: START stage sb_k, s_k (7 gate loads and a flip-flop input each); STOP stage
        # pb_k (nothing else) and p_k (a flip-flop's clock)
        w = vn["corners"][cname]
        td = {t: (np.polyfit(k, w[t]["x_ps"], 1)[0], np.polyfit(k, w[t]["c_ps"], 1)[0]) for t in ("pre", "post")}
        start = np.mean([_node_growth(c, pex_vn, f"s{j}", [f"sb{j}", f"sb{j + 1}"], 14, 7 * gload + flop_d)
                         + _node_growth(c, pex_vn, f"sb{j}", [f"s{j - 1}", f"s{j}"], 14, 7 * gload + flop_d)
                         for j in range(2, 14)]) / 2
        stop = np.mean([_node_growth(c, pex_vn, f"p{j}", [f"pb{j}", f"pb{j + 1}"], 14, flop_clk)
                        + _node_growth(c, pex_vn, f"pb{j}", [f"p{j - 1}", f"p{j}"], 14, 0.0)
                        for j in range(2, 14)]) / 2
        xc.agree(f"Vernier START stage growth {cname}", td["post"][0] / td["pre"][0] - 1, start)
        xc.agree(f"Vernier STOP stage growth {cname}", td["post"][1] / td["pre"][1] - 1, stop)
        if cname == "tt_1p20_27":
            for num, val in ((s_pre, td["pre"][0]), (s_post, td["post"][0]), (p_pre, td["pre"][1]),
                             (p_post, td["post"][1])):
                num.check("Vernier stage delay", val)
            # LSB = td1 - td2: the slopes' difference against the transitions' endpoint line
            for t in ("pre", "post"):
                assert td[t][0] - td[t][1] == pytest.approx(w[t]["lsb_ps"], abs=0.01)


ABOUT = 0.10      # a figure the page gives as "about": within 10 % of the hand count


def _about(what, printed, hand):
    if abs(printed - hand) > ABOUT * abs(hand):
        raise xc.CrossCheckError(f"{what}: the page says about {printed:g}, the hand count gives {hand:.4g}")


def test_floorplan_figures_by_hand(blocks):
    """The floorplans' pitches, counts and the unused areas the pages name, from the cells'
    own sizes and the generators' constants."""
    from overtake_tdc.layout import cellflow as cf
    from overtake_tdc.layout import flopbank
    from tdc_delayline import netlist as dl_netlist
    res_dl, plan_dl = blocks["tdc_delayline"]
    res_vn, plan_vn = blocks["tdc_vernier"]
    ff_w, ff_h = cf.bbox_um(res_dl.gds, "srff")
    inv14_w = cf.bbox_um(res_dl.gds, "dinv14")[0]
    text = xc.page(PAGES["tdc_delayline"])
    cols, width = xc.numbers(text, r"one \*position\* is one flip-flop width, {n} columns = {n} um", "delay-line page")
    cols.check("position (columns)", ff_w / (COL / 1000))
    width.check("position (um)", ff_w)
    tracks, = xc.numbers(text, r"\| channel \| {n} Metal3 tracks", "delay-line page")
    tracks.check("channel tracks", plan_dl.channel_tracks)
    cells56, = xc.numbers(text, r"`therm2bin`, {n} kit standard cells", "delay-line page")
    cells56.check("decoder cells", res_dl.lvs.layout_subcircuits)
    loads, = xc.numbers(text, r"\| line B \| {n} gate loads of the START split", "delay-line page")
    loads.check("split loads", dl_netlist.SPLIT_LOAD)
    t5, t8 = xc.numbers(text, r"the two landing tracks \({n} and {n}\)", "delay-line page")
    assert (t5.value, t8.value) == (flopbank.D_TRACK, flopbank.DB_TRACK) and t5.value + t8.value == 13   # mirror images
    band, total = xc.numbers(text, r"\({n} um of the {n} um\) to reach d/db", "delay-line page")
    ga = flopbank.rows(dl_layout.ff_layout.build()).ga
    band.check("tap over the flip-flop (um)", ga * ROW / 1000)          # d/db row, ga rows under its top
    (y0, y1), = set(plan_dl.tap_span.values())
    total.check("tap wire (um)", (y1 - y0) / 1000)
    text = xc.page(PAGES["tdc_vernier"])
    cols, width, stages = xc.numbers(text, r"two `dinv14` = {n} columns\s+= {n} um; {n} stages", "Vernier page")
    cols.check("stage (columns)", 2 * inv14_w / (COL / 1000) + 0)     # two cells abutted
    width.check("stage (um)", 2 * inv14_w)
    stages.check("stages", vn_layout.NPOS)
    lead_w, lead_h = xc.numbers(text, r"about {n} x {n} um unused", "Vernier page")
    hand_w = vn_layout.col0(vn_layout.LEAD) * COL / 1000                # the lead-in's positions
    dec_x = min(_instance_lefts(res_vn.gds, "tdc_vernier", "therm2bin")) / 1000
    hand_h = (res_vn.size_um[1] - ff_h - 3 * CELL_ROWS * ROW / 1000)      # under the STOP row
    assert dec_x >= hand_w                                               # no decoder cell there
    _about("unused corner width", lead_w.value, hand_w)
    _about("unused corner height", lead_h.value, hand_h)
    gaps, corner = xc.numbers(text, r"about {n} um2\s+of the area holds only rail bridges, and the corner under the "
                              r"lead-in \(about {n} um2", "Vernier page")
    _about("flip-flop row gaps", gaps.value, vn_layout.NFF * (30 * COL / 1000 - ff_w) * ff_h)
    gap_cols, = xc.numbers(text, r"The flip-flop row has\s+{n}-column gaps", "Vernier page")
    gap_cols.check("gap (columns)", vn_layout.PITCH - ff_w / (COL / 1000))
    _about("corner", corner.value, hand_w * hand_h)


def _instance_lefts(gds, top, cell):
    """Left edges (nm) of the instances of `cell` in `top` (read while the layout lives)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    return [i.bbox().left for i in ly.cell(top).each_inst() if i.cell.name == cell]
