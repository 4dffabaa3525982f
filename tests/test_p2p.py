"""Point-to-point resistance check (overtake_tdc/layout/p2p.py, p2p_targets.py, p2p_check.py,
p2p_bounds.py): the solver on networks worked by hand, the netlist reader's refusals, every
gate just past its limit on each side, the check on both TDCs' RC extraction, and the planted
fault tests/cases/faults/tdc_delayline/clock_via_single.patch (one Via3 of a clock bar left
out: LVS and the C-only view cannot see it, the clock spread gate must)."""
from __future__ import annotations

import importlib.util
import re
import sys

import numpy as np
import pytest
import yaml

import faultlib
import p2p_rc
from overtake_tdc import kit, spec, unmet
from overtake_tdc.layout import p2p, p2p_bounds, p2p_check, p2p_targets, pex

# test workers (make test): the RC extraction reads the session's TDC layouts (layout worker)
pytestmark = pytest.mark.xdist_group("layout")

GATES = [f"{b}.{g}" for b in p2p_check.BLOCKS for g in ("clock_spread_ohm", "stage_supply_ohm")]
FAULT = faultlib.FAULTS_DIR / "tdc_delayline" / "clock_via_single.patch"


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


def _groups(worst: dict[str, float]) -> p2p.Groups:
    return p2p.Groups("test", ["pin"], {k: np.array([v]) for k, v in worst.items()},
                      {k: [f"{k}.t0"] for k in worst})


@pytest.mark.parametrize("name", GATES)
def test_every_gate_just_past_its_limit_on_each_side(name):
    g = spec.gate(name)
    v = g.value
    if name.endswith("spread_ohm"):
        check = lambda x: _groups({"F0": 100.0, "F1": 100.0 + x}).check(spread_gate=g)  # noqa: E731
    else:
        check = lambda x: _groups({"A1": x, "A2": 0.5 * v}).check(largest_gate=g)  # noqa: E731
    assert check(v * (1 - 1e-6)) == []
    assert len(check(v * (1 + 1e-6))) == 1 and name in check(v * (1 + 1e-6))[0]
    assert check(v) != []            # 'lt': the limit itself fails


@pytest.mark.parametrize("block", p2p_check.BLOCKS)
def test_one_planted_bad_flop_or_stage_among_good_ones(block):
    spread, largest = spec.gate(f"{block}.clock_spread_ohm"), spec.gate(f"{block}.stage_supply_ohm")
    flops = {f"F{k}": 90.0 for k in range(16)}
    assert _groups(flops).check(spread_gate=spread) == []
    flops["F5"] += 2 * spread.value
    (msg,) = _groups(flops).check(spread_gate=spread)
    assert "largest at F5" in msg
    stages = {f"A{k}": 0.5 * largest.value for k in range(1, 17)}
    assert _groups(stages).check(largest_gate=largest) == []
    stages["A9"] = 1.01 * largest.value
    (msg,) = _groups(stages).check(largest_gate=largest)
    assert "(at A9)" in msg


def test_worst_values_do_not_depend_on_order():
    for a, b in ((1.0, 5.0), (5.0, 1.0)):
        s = _groups({"A": a, "B": b}).summary()
        assert (s["largest"], s["smallest"], s["spread"]) == (5.0, 1.0, 4.0)
    for nodes in ([3.0, 7.0], [7.0, 3.0]):          # a group's figure is its worst node
        g = p2p.Groups("t", ["pin"], {"A": np.array(nodes)}, {"A": ["x", "y"]})
        assert g.worst() == {"A": 7.0}


# ------------------------------------------------------------------ the bounds
def test_gates_are_the_derivation_of_their_inputs():
    assert p2p_bounds.gates() == {n: spec.gate(n).value for n in GATES}
    # 0.02 x 18.983 ps / (16 x 15.84 fF + 145.9 fF): by hand 0.3797 ps / 399.4 fF = 0.951 ohm
    assert p2p_bounds.skew_bound_ohm(18.983, 399.4) == pytest.approx(0.9506, abs=1e-4)
    assert p2p_bounds.round_down(0.9507) == 0.95 and p2p_bounds.round_down(0.48999) == 0.48
    # the supply bound is the worst case, whichever order the cases come in
    for order in ((0, 1), (1, 0)):
        lsb, td, s, i = (np.array(x)[list(order)] for x in ([20.0, 10.0], [20.0, 40.0], [2.0, 2.0], [1e-3, 2e-3]))
        assert p2p_bounds.supply_bound_ohm(lsb, td, s, i) == pytest.approx(0.02 * 10 / (2 * 40 * 2e-3))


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


def _listed(block: str) -> bool:
    rows = yaml.safe_load(unmet.LIST_PATH.read_text())["unbuilt"]
    return any(r["id"] == f"p2p_supply_{block.split('_')[1]}" for r in rows)


@pytest.mark.parametrize("block", p2p_check.BLOCKS)
def test_both_tdcs_against_their_gates(rc_netlists, block):
    m = p2p_check.measure(rc_netlists[block], block)
    print(p2p_check.table(m))
    assert len(m.clock.ohm) == FLOPS[block]
    assert all(len(m.stages[s].ohm) == STAGES[block] and len(m.flops[s].ohm) == FLOPS[block]
               for s in p2p_targets.SUPPLIES)
    clock = m.clock.summary()
    assert 20 < clock["smallest"] <= clock["largest"] < 500       # ohm: wires and vias, not opens
    fails = p2p_check.failures(m)
    assert not [f for f in fails if "clock_spread_ohm" in f], fails
    supply = [f for f in fails if "stage_supply_ohm" in f]
    # the supply finding is on the unmet list exactly while the check fails it
    assert bool(supply) == _listed(block), (supply, "spec/unmet.yaml p2p_supply_*")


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
def _faulty_layout(tmp_path):
    """tdc_delayline.layout from a patched copy of its file (the product code is not touched)."""
    fault = faultlib.read(FAULT)
    assert fault.target == "gate:tdc_delayline.clock_spread_ohm"
    path = faultlib.apply_patch(fault, tmp_path)["tdc_delayline/layout.py"]
    spec_ = importlib.util.spec_from_file_location("tdc_delayline._p2p_fault_layout", path)
    mod = importlib.util.module_from_spec(spec_)
    sys.modules[spec_.name] = mod          # dataclasses look their module up here
    try:
        spec_.loader.exec_module(mod)
        return mod.build()[0]
    finally:
        sys.modules.pop(spec_.name, None)


def test_clock_via_fault_fails_the_spread_gate_only_there(tdc_layouts, rc_netlists, tmp_path):
    top = _faulty_layout(tmp_path)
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
