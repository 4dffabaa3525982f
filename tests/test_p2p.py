"""Point-to-point resistance check (overtake_tdc/layout/p2p.py, p2p_targets.py, p2p_check.py,
p2p_bounds.py): the solver on networks worked by hand, the netlist reader's refusals, every
gate just past its limit on each side, the check on both TDCs' RC extraction, and the planted
fault tests/cases/faults/tdc_delayline/clock_via_single.patch (one Via3 of a clock bar left
out: LVS and the C-only view cannot see it, the clock spread gate must). The supply gate is on
the spread along each line and rail: a resistance every stage shares passes (it moves the LSB,
reported), one stage off the others fails."""
from __future__ import annotations

import re

import numpy as np
import pytest
import yaml

import faultlib
import p2p_rc
from overtake_tdc import kit, spec, unmet
from overtake_tdc.layout import p2p, p2p_bounds, p2p_check, p2p_targets, pex
from tdc_vernier import netlist as vernier_netlist

# test workers (make test): the RC extraction reads the session's TDC layouts (layout worker)
pytestmark = pytest.mark.xdist_group("layout")

GATES = [f"{b}.{g}" for b in p2p_check.BLOCKS for g in ("clock_spread_ohm", "stage_supply_spread_ohm")]
FAULT = p2p_rc.FAULT


def _netlist(tmp_path, body: str, name: str = "t.spice"):
    p = tmp_path / name
    p.write_text("* test network\n.subckt t p q t u v vss\n" + body.strip() + "\n.ends\n")
    return p


# p - a 1, a - t 1, p - b 2, b - t 2, a - b 5: a balanced bridge, no current in a - b, so
# R(p, t) = (1 + 1) || (2 + 2) = 4/3; u - v stands apart from the rest
BRIDGE = """
R1 p a 1
R2 a t 1
R3 p b 2
R4 b t 2k
R5 a b 5
R6 u v 1
X0 t.t0 q vss vss sg13_lv_nmos w=1u l=0.13u
"""


def test_bridge_by_hand(tmp_path):
    net = p2p.Network(p2p.parse(_netlist(tmp_path, BRIDGE.replace("2k", "2"))))
    assert net.resistance("p", ["t"])[0] == pytest.approx(4 / 3, rel=1e-12)
    # a and b shorted as the source: R(t) = 1 || 2 = 2/3, R(p) = 1 || 2 = 2/3
    assert net.resistance(["a", "b"], ["t", "p"]) == pytest.approx([2 / 3, 2 / 3], rel=1e-12)
    assert net.resistance("p", ["p"])[0] == 0.0


def test_suffixes_and_zero_ohm(tmp_path):
    # 2k on one arm: R(p, t) = (1 + 1) || (2 + 2000) with the 5 ohm bridge, solved densely here
    net = p2p.Network(p2p.parse(_netlist(tmp_path, BRIDGE)))
    g = np.zeros((4, 4))
    for i, j, r in ((0, 1, 1), (1, 3, 1), (0, 2, 2), (2, 3, 2000), (1, 2, 5)):
        g[i, i] += 1 / r; g[j, j] += 1 / r; g[i, j] -= 1 / r; g[j, i] -= 1 / r
    want = np.linalg.solve(g[1:, 1:], [0, 0, 1])[-1]
    assert net.resistance("p", ["t"])[0] == pytest.approx(want, rel=1e-10)
    z = p2p.Network(p2p.parse(_netlist(tmp_path, "R0 p p2 0\nR1 p2 t 1.5\n", "z.spice")))
    assert z.resistance("p", ["t", "p2"]) == pytest.approx([1.5, 0.0])


@pytest.mark.parametrize("body, why", [
    ("R1 p a one\n", "line 3"),                      # garbled value
    ("R1 p a\n", "line 3"),                          # no value
    ("R1 p a -2\n", "line 3"),                       # negative
    ("X0 a q vss vss sg13_lv_nmos w=1u\nR1 p a 1\n", "line 3"),   # MOS without l
    ("X0 a q vss sg13_lv_nmos w=1u l=1u\nR1 p a 1\n", "line 3"),  # MOS with three terminals
    ("C1 p a 1f\n", "no resistor"),                  # a C-only netlist
])
def test_a_garbled_netlist_is_an_error(tmp_path, body, why):
    with pytest.raises(p2p.P2PError, match=why):
        p2p.parse(_netlist(tmp_path, body))


def test_missing_or_cut_netlist_is_an_error(tmp_path):
    with pytest.raises(p2p.P2PError, match="no RC netlist"):
        p2p.parse(tmp_path / "none.spice")
    cut = tmp_path / "cut.spice"
    cut.write_text(".subckt t p a\nR1 p a 1\n")
    with pytest.raises(p2p.P2PError, match="no .ends"):
        p2p.parse(cut)
    with pytest.raises(p2p.P2PError, match="no single .subckt other"):
        p2p.parse(_netlist(tmp_path, "R1 p a 1\n"), "other")


def test_unknown_and_disconnected_nodes_are_errors(tmp_path):
    net = p2p.Network(p2p.parse(_netlist(tmp_path, BRIDGE)))
    with pytest.raises(p2p.P2PError, match="'nowhere' is not in"):
        net.resistance("p", ["nowhere"])
    with pytest.raises(p2p.P2PError, match="'nowhere' is not in"):
        net.resistance("nowhere", ["t"])
    r = net.resistance("p", ["u", "t.t0"])                  # another piece; a terminal on no resistor
    assert np.isinf(r).all()
    g = p2p.Groups.measure(net, "test", "p", {"A": ["t"], "B": ["u"]})
    with pytest.raises(p2p.P2PError, match="infinite resistance"):
        g.check()
    with pytest.raises(p2p.P2PError, match="no target node"):
        p2p.Groups.measure(net, "test", "p", {"A": []})
    with pytest.raises(p2p.P2PError, match="unjoined pieces"):
        net.resistance(["p", "u"], ["t"])


def _groups(worst: dict[str, float], what: str = "test") -> p2p.Groups:
    return p2p.Groups(what, ["pin"], {k: np.array([v]) for k, v in worst.items()},
                      {k: [f"{k}.t0"] for k in worst})


def _stage_names(block: str) -> list[str]:
    """Every stage instance of the block's schematic (without the X), as the check finds them."""
    return [i.name for i in p2p_targets.instances(p2p_check.schematic(block), block)
            if i.cell in p2p_targets.INVERTERS]


def _measured(block: str, ohm: dict[str, dict[str, float]] | None = None, base: float = 9.0) -> p2p_check.Measured:
    """A check's input without a layout: every stage and flip-flop at `base` ohm on both rails,
    except the {rail: {stage: ohm}} given; the clock balanced."""
    ohm = ohm or {}
    flops = {f"F{k}": 30.0 for k in range(16)}
    stages = {s: _groups({n: ohm.get(s, {}).get(n, base) for n in _stage_names(block)}, f"{s} to stages")
              for s in p2p_targets.SUPPLIES}
    return p2p_check.Measured(block, None, _groups({f"F{k}": 100.0 for k in range(16)}, "clock"), stages,
                              {s: _groups(flops) for s in p2p_targets.SUPPLIES})


def _line_stages(block: str, line: str) -> list[str]:
    return [n for n in _stage_names(block) if (p2p_check.position(block, n) or ("",))[0] == line]


@pytest.mark.parametrize("name", GATES)
def test_every_gate_just_past_its_limit_on_each_side(name):
    """Just under the limit passes, just over and at it ('lt') fail, for the spread made by one
    group above the rest and by one below; the stage gate on every line and rail."""
    g = spec.gate(name)
    v = g.value
    block = name.split(".")[0]
    if name.endswith("clock_spread_ohm"):
        cases = [lambda x, base=100.0, sign=sign: _groups({"F0": base, "F1": base + sign * x}).check(spread_gate=g)
                 for sign in (1, -1)]
    else:
        cases = [lambda x, base=9.0, rail=rail, stage=_line_stages(block, line)[k], sign=sign:
                 p2p_check.failures(_measured(block, {rail: {stage: base + sign * x}}, base))
                 for rail in p2p_targets.SUPPLIES for line in p2p_check.LINES[block]
                 for k in (0, 7, -1) for sign in (1, -1)]
    for check in cases:
        assert check(v * (1 - 1e-6)) == []
        assert len(check(v * (1 + 1e-6))) == 1 and name in check(v * (1 + 1e-6))[0]
        assert check(v, base=0.0) != []      # 'lt': the limit itself fails (from 0: no rounding)


@pytest.mark.parametrize("block", p2p_check.BLOCKS)
def test_one_planted_bad_flop_or_stage_among_good_ones(block):
    spread = spec.gate(f"{block}.clock_spread_ohm")
    flops = {f"F{k}": 90.0 for k in range(16)}
    assert _groups(flops).check(spread_gate=spread) == []
    flops["F5"] += 2 * spread.value
    (msg,) = _groups(flops).check(spread_gate=spread)
    assert "largest at F5" in msg
    # the supply: a ramp along every line just inside the gate passes; one stage of one line on
    # one rail 1 % past it fails, named, and only there
    gate = spec.gate(f"{block}.stage_supply_spread_ohm").value
    line = list(p2p_check.LINES[block])[1]
    names = _line_stages(block, line)
    ramp = {n: 9.0 + 0.99 * gate * p2p_check.position(block, n)[1] / p2p_check.TAPS for n in names}
    assert p2p_check.failures(_measured(block, {"vss": ramp, "vdd": ramp})) == []
    bad = names[len(names) // 2]
    for sign, where in ((1, "largest"), (-1, "smallest")):
        ohm = {n: 9.0 for n in names} | {bad: 9.0 + sign * 1.01 * gate}
        (msg,) = p2p_check.failures(_measured(block, {"vss": ohm}))
        assert msg.startswith(f"vss to {line} stages") and f"{where} at {bad}" in msg


@pytest.mark.parametrize("block", p2p_check.BLOCKS)
def test_what_all_stages_share_and_offset_stages_are_reported_not_gated(block):
    """The reviewer's point made a test: 50 ohm common to every stage moves the LSB (the table
    says by how much), not the INL: no failure; a stage outside the lines (input, lead-in, load
    stage, START split, STOP buffer) far off the rest: reported, no failure."""
    common = {s: {n: 59.0 for n in _stage_names(block)} for s in p2p_targets.SUPPLIES}
    m = _measured(block, common)
    assert p2p_check.failures(m) == []
    per_ohm = p2p_bounds.lsb_per_ohm(block)
    text = p2p_check.table(m)
    assert f"| {per_ohm['vss'][1] * 59.0:.3f} |" in text     # the LSB shift the model predicts
    others = [n for n in _stage_names(block) if p2p_check.position(block, n) is None]
    assert {p2p_check.group_of(block, n) for n in others} == set(p2p_check.OTHERS[block])
    for n in others:
        assert p2p_check.failures(_measured(block, {"vdd": {n: 90.0}})) == []
    assert len(others) == {"tdc_delayline": 7, "tdc_vernier": 40}[block]


def test_worst_values_do_not_depend_on_order():
    for a, b in ((1.0, 5.0), (5.0, 1.0)):
        s = _groups({"A": a, "B": b}).summary()
        assert (s["largest"], s["smallest"], s["spread"]) == (5.0, 1.0, 4.0)
    for nodes in ([3.0, 7.0], [7.0, 3.0]):          # a group's figure is its worst node
        g = p2p.Groups("t", ["pin"], {"A": np.array(nodes)}, {"A": ["x", "y"]})
        assert g.worst() == {"A": 7.0}
    # a line's spread and where it is, the largest stage first or last
    names = _line_stages("tdc_delayline", "line A")
    gate = spec.gate("tdc_delayline.stage_supply_spread_ohm").value
    for hi, lo in ((names[0], names[-1]), (names[-1], names[0])):
        (msg,) = p2p_check.failures(_measured("tdc_delayline", {"vdd": {hi: 9.0 + 2 * gate, lo: 9.0 - gate}}))
        assert f"spread {3 * gate:.3f} ohm (largest at {hi}, smallest at {lo})" in msg
    # the model's INL: a ramp up or down the line, the same
    up = np.linspace(0.0, 1.0, p2p_check.TAPS)
    assert p2p_bounds.model_inl_lsb(up, 1e-5) == pytest.approx(p2p_bounds.model_inl_lsb(up[::-1], 1e-5), rel=1e-4)


def test_missing_or_garbled_inputs_are_errors():
    m = _measured("tdc_delayline")
    del m.stages["vss"].ohm["A7"]                 # a measuring stage the netlist did not give
    with pytest.raises(p2p.P2PError, match=r"line A: stages at positions .*not 1..15"):
        p2p_check.failures(m)
    with pytest.raises(p2p.P2PError, match="fits 0 report groups"):
        p2p_check.group_of("tdc_delayline", "Q3")     # a renamed instance does not drop out
    with pytest.raises(p2p.P2PError, match="no group"):
        _groups({"A": 1.0}).subset("t", ["B"])
    with pytest.raises(p2p.P2PError, match="no group asked for"):
        _groups({"A": 1.0}).subset("t", [])
    m = _measured("tdc_vernier")
    m.stages["vdd"].ohm["P3a"] = np.array([np.inf])   # a stage no resistor reaches
    with pytest.raises(p2p.P2PError, match="infinite resistance"):
        p2p_check.failures(m)
    for bad in ([0.0] * 15, [0.0] * 14 + [np.nan], [0.0, 1.0]):
        with pytest.raises(ValueError):
            p2p_bounds.accumulation(bad)
    with pytest.raises(ValueError):
        p2p_bounds.model_inl_lsb([1.0, np.nan, 2.0, 3.0], 0.01)
    with pytest.raises(ValueError):
        p2p_bounds.supply_bound_ohm([20.0], [0.0], [2.0], [1e-3])
    with pytest.raises(ValueError):
        p2p_bounds.spread_bound_ohm([20.0], [20.0], [np.nan], [1e-3])


# ------------------------------------------------------------------ the bounds
def test_accumulation_of_a_ramp_by_numpy():
    """The INL a linear ramp of stage delay along a line accumulates, by the project's own INL
    (endpoint fit): (N - 1)/8 of the ramp's spread, under the continuous N/8; its DNL half of
    it; a step at mid-line of the same spread twice the ramp's (the gate assumes the ramp)."""
    n = p2p_bounds.N_STAGES
    assert n == vernier_netlist.STAGES == len(_line_stages("tdc_delayline", "line A"))
    f = p2p_bounds.accumulation()
    assert f == pytest.approx((n - 1) / 8, rel=1e-5) and f < n / 8
    assert p2p_bounds.accumulation(np.linspace(3.0, -1.0, n)) == pytest.approx(f, rel=1e-5)  # down, scaled
    assert p2p_bounds.accumulation((np.arange(n) >= n // 2).astype(float)) == pytest.approx(24 / 7, rel=1e-5)
    # by hand on the spread e = 1: widths grow by 1/14 per stage, the INL is quadratic with its
    # peak at the middle transition: (1/14)/2 x 7 x 7 = 1.75
    assert (1 / 14) / 2 * 7 * 7 == pytest.approx(f, rel=1e-5)
    # the model's INL from a line's resistances is the same thing
    assert p2p_bounds.model_inl_lsb(np.linspace(0, 1, n), 1e-6) == pytest.approx(f * 1e-6, rel=1e-4)


def test_gates_are_the_derivation_of_their_inputs():
    assert p2p_bounds.gates() == {n: spec.gate(n).value for n in GATES}
    # 0.02 x 18.983 ps / (16 x 15.84 fF + 145.9 fF): by hand 0.3797 ps / 399.4 fF = 0.951 ohm
    assert p2p_bounds.skew_bound_ohm(18.983, 399.4) == pytest.approx(0.9506, abs=1e-4)
    assert p2p_bounds.round_down(0.9507) == 0.95 and p2p_bounds.round_down(0.27899) == 0.27
    assert p2p_bounds.round_down(2.0775) == 2.0
    # the delay line at ff_1p32_m40 on vss by hand: 0.02 x 18.983 / (1.9887 x 21.26 x 2.4699e-3) / 1.75
    one = 0.02 * 18.983 / (1.9887 * 21.26 * 2.4699e-3)
    assert p2p_bounds.spread_bound_ohm(18.983, 21.26, 1.9887, 2.4699e-3) == pytest.approx(one / 1.75, rel=1e-4)
    # the supply bound is the worst case, whichever order the cases come in
    for order in ((0, 1), (1, 0)):
        lsb, td, s, i = (np.array(x)[list(order)] for x in ([20.0, 10.0], [20.0, 40.0], [2.0, 2.0], [1e-3, 2e-3]))
        assert p2p_bounds.supply_bound_ohm(lsb, td, s, i) == pytest.approx(0.02 * 10 / (2 * 40 * 2e-3))
        assert p2p_bounds.spread_bound_ohm(lsb, td, s, i) == pytest.approx(0.02 * 10 / (2 * 40 * 2e-3) / 1.75, rel=1e-5)
    # the LSB per ohm the table uses is the same model at its worst corner
    for block in p2p_check.BLOCKS:
        per = p2p_bounds.lsb_per_ohm(block)
        bound = p2p_bounds.derive(block, p2p_bounds.stored_sensitivity(p2p_bounds.CELL_OF[block]),
                                  **p2p_bounds.BOUND_INPUTS[block])["stage_ohm"]
        assert max(x for _, x in per.values()) * bound == pytest.approx(p2p_bounds.FRACTION, rel=1e-9)


def test_sensitivity_bench_reproduces_the_stored_figures(build_dir):
    """The bench the supply gates rest on, re-run at typical: the stored inputs are today's."""
    got = p2p_bounds.sensitivity("dinv6", kit.corners("typical"))["tt_1p20_27"]
    want = p2p_bounds.stored_sensitivity("dinv6")["tt_1p20_27"]
    for k in want:
        assert got[k] == pytest.approx(want[k], rel=0.01), k
    assert 1.0 < want["s_vdd"] < 4.0 and 0.5e-3 < want["i_vss"] < 3e-3   # per volt; a dinv6's mA


# ------------------------------------------------------------------ both TDCs
@pytest.fixture(scope="session")
def rc_netlists(tdc_layouts):
    return {b: p2p_rc.extract(res.gds, b, b) for b, (res, _) in tdc_layouts.items()}


FLOPS = {"tdc_delayline": 16, "tdc_vernier": 24}
STAGES = {"tdc_delayline": 37, "tdc_vernier": 100}


@pytest.mark.parametrize("block", p2p_check.BLOCKS)
def test_both_tdcs_against_their_gates(rc_netlists, block):
    m = p2p_check.measure(rc_netlists[block], block)
    print(p2p_check.table(m))
    assert len(m.clock.ohm) == FLOPS[block]
    assert all(len(m.stages[s].ohm) == STAGES[block] and len(m.flops[s].ohm) == FLOPS[block]
               for s in p2p_targets.SUPPLIES)
    per_line = {"tdc_delayline": 15, "tdc_vernier": 30}[block]
    assert all(len(g.ohm) == per_line for s in p2p_targets.SUPPLIES for g in p2p_check.lines(m, s).values())
    clock = m.clock.summary()
    assert 20 < clock["smallest"] <= clock["largest"] < 500       # ohm: wires and vias, not opens
    for s in p2p_targets.SUPPLIES:                                 # and the supply's
        assert 1 < m.stages[s].summary()["smallest"] <= m.stages[s].summary()["largest"] < 100
    assert not [f for f in p2p_check.failures(m) if "clock_spread_ohm" in f]


@pytest.mark.parametrize("block", p2p_check.BLOCKS)
def test_stage_supply_spread_within_gate(rc_netlists, block):
    """The supply's spread along every line, on both rails, within the gate; no p2p_supply row
    stays on the unmet list."""
    m = p2p_check.measure(rc_netlists[block], block)
    fails = [f for f in p2p_check.failures(m) if "stage_supply_spread_ohm" in f]
    assert fails == []
    rows = yaml.safe_load(unmet.LIST_PATH.read_text())["unbuilt"]
    assert not [r["id"] for r in rows if r["id"].startswith("p2p_supply")]


def test_a_stage_that_is_not_there_is_an_error(rc_netlists, tmp_path):
    src = rc_netlists["tdc_delayline"]
    rc = p2p.parse(src, "tdc_delayline")
    found = p2p_targets.find(rc, p2p_check.schematic("tdc_delayline"), "tdc_delayline")
    gone = {d.name for d in found.stages["A8"][:1]}
    cut = tmp_path / "cut.spice"
    cut.write_text("\n".join(l for l in src.read_text().splitlines() if l.split()[:1] != [next(iter(gone))]))
    with pytest.raises(p2p.P2PError, match="stage A8"):
        p2p_check.measure(cut, "tdc_delayline")
    with pytest.raises(p2p.P2PError, match="no TDC"):
        p2p_check.measure(src, "tdc_other")   # no such block: refused before any figure


# ------------------------------------------------------------------ the planted fault
def test_clock_via_fault_fails_the_spread_gate_only_there(tdc_layouts, rc_netlists, tmp_path):
    assert faultlib.read(FAULT).target == "gate:tdc_delayline.clock_spread_ohm"
    top = p2p_rc.faulty_delayline(tmp_path)
    gds = top.write(tmp_path / "tdc_delayline.gds")
    # the C-only view is blind to it: the same devices on the same nets, the clock's C within 1 %
    committed = tdc_layouts["tdc_delayline"][0].pex
    conly = pex.extract(gds, "tdc_delayline", cell="p2p_fault_delayline")
    dev = lambda p: sorted(l for l in p.read_text().splitlines() if l.startswith("X"))  # noqa: E731
    assert dev(conly.netlist) == dev(committed.netlist)
    assert conly.cap_on("clk") == pytest.approx(committed.cap_on("clk"), rel=0.01)
    # the resistance check sees it, at flip-flop 5 and nowhere else
    m = p2p_check.measure(p2p_rc.extract(gds, "tdc_delayline", "p2p_fault_delayline"), "tdc_delayline")
    fails = p2p_check.failures(m)
    clock = [f for f in fails if "clock_spread_ohm" in f]
    assert len(clock) == 1 and "largest at F5" in clock[0], fails
    w = m.clock.worst()
    others = [v for k, v in w.items() if k != "F5"]
    assert max(others) - min(others) < spec.gate("tdc_delayline.clock_spread_ohm").value
    good = p2p_check.measure(rc_netlists["tdc_delayline"], "tdc_delayline")
    assert not [f for f in p2p_check.failures(good) if "clock_spread_ohm" in f]
    assert re.search(r"Via3", FAULT.read_text().splitlines()[0])
