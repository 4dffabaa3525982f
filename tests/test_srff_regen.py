"""The flip-flop's regeneration model (sizing.srff_regen) on hand-written matrices with known
answers, and its refusals of garbled inputs. No simulation."""
from pathlib import Path

import numpy as np
import pytest

from sizing import srff_regen as m

C0 = 10e-15


def test_symmetric_latch_tau_is_c_over_gm_minus_go():
    gm, go = 100e-6, 10e-6
    G = np.array([[go, gm], [gm, go]])
    assert m.tau(G, C0 * np.eye(2)) == pytest.approx(C0 / (gm - go), rel=1e-9)


def test_asymmetric_pair_same_tau_in_both_orders():
    gA, gB, g1, g2 = 260e-6, 70e-6, 20e-6, 3e-6
    G = np.array([[g1, gA], [gB, g2]])
    C = np.diag([C0, C0])
    lam = (-(g1 + g2) + np.sqrt((g1 - g2) ** 2 + 4 * gA * gB)) / (2 * C0)
    swap = [1, 0]
    t1, t2 = m.tau(G, C), m.tau(G[np.ix_(swap, swap)], C[np.ix_(swap, swap)])
    assert t1 == pytest.approx(1 / lam, rel=1e-9)
    assert t2 == pytest.approx(t1, rel=1e-12)
    # the two-node estimate: no output conductance, C / sqrt(gA gB) either way round
    G0 = np.array([[0, gA], [gB, 0]])
    for order in ([0, 1], [1, 0]):
        two = m.two_node(G0[np.ix_(order, order)], C[np.ix_(order, order)])
        assert two["tau2"] == pytest.approx(C0 / np.sqrt(gA * gB), rel=1e-12)
        assert two["tau_strong"] == pytest.approx(C0 / gA, rel=1e-12)


def test_growing_mode_just_either_side_of_zero():
    go = 10e-6
    G = lambda gm: np.array([[go, gm], [gm, go]])  # noqa: E731
    assert m.tau(G(go * 1.001), C0 * np.eye(2)) == pytest.approx(C0 / (go * 0.001), rel=1e-6)
    with pytest.raises(ValueError, match="0 growing modes"):
        m.tau(G(go * 0.999), C0 * np.eye(2))


def test_reduce_eliminates_a_node_at_dc():
    # sm -- 1/g -- x -- 1/g -- ground: seen from sm, g/2
    g = 1e-4
    G = np.array([[g, -g], [-g, 2 * g]])
    Gr, Cr = m.reduce(G, np.eye(2), nodes=("sm", "x"), keep=("sm",))
    assert Gr[0, 0] == pytest.approx(g / 2)


def _nmos(name, d, g, s):
    return m.Mos(name, d, g, s, False)


PARAMS = dict.fromkeys(m.DEVICE_PARAMS, 0.0) | {"gm": 3e-4, "gds": 2e-5, "gmb": 4e-5}


def test_stamp_backwards_device_equals_the_device_drawn_the_other_way():
    fwd = m.stamp([_nmos("xa", "x", "vdd", "y")], {"xa": PARAMS}, nodes=("x", "y"))[0]
    back = m.stamp([_nmos("xa", "y", "vdd", "x")], {"xa": PARAMS}, nodes=("x", "y"), backwards={"xa"})[0]
    assert np.allclose(fwd, back)
    assert fwd[0, 0] == pytest.approx(2e-5) and fwd[1, 1] == pytest.approx(3.6e-4)
    assert m.reversed_devices([_nmos("xa", "x", "vdd", "y")], {"x": 0.0, "y": 0.2, "vdd": 1.2}) == {"xa"}
    assert m.reversed_devices([_nmos("xa", "x", "vdd", "y")], {"x": 0.2, "y": 0.0, "vdd": 1.2}) == set()


def test_missing_device_parameter_names_the_run(tmp_path):
    mos = [_nmos("xm3", "sm", "sp", "x")]
    values = {f"xm3_{p}": 1.0 for p in m.DEVICE_PARAMS}
    assert m.device_params(values, mos, tmp_path / "deck.cir")["xm3"]["gm"] == 1.0
    del values["xm3_gds"]
    with pytest.raises(ValueError, match=r"deck\.cir.*xm3_gds"):
        m.device_params(values, mos, tmp_path / "deck.cir")


def _sweep(path: Path, currents):
    v = np.linspace(-0.5, 0.5, len(currents))
    cols = [v, np.asarray(currents)] + [x for n in m.STATE for x in (v, np.full_like(v, 0.5) + (v if n == "sp" else 0))]
    np.savetxt(path, np.column_stack(cols))
    return path


def test_balance_interpolates_the_one_rising_crossing(tmp_path):
    got = m.balance(_sweep(tmp_path / "sweep.txt", [-2e-6, -1e-6, 1e-6, 3e-6, 0.5e-6]))
    assert got["sp"] == pytest.approx(0.5 - 0.125)   # halfway between v = -0.25 and v = 0
    assert got["sm"] == pytest.approx(0.5)


@pytest.mark.parametrize("currents", [[-2e-6, -1e-6, -0.5e-6], [-1e-6, 1e-6, -1e-6, 1e-6]])
def test_balance_refuses_no_or_two_crossings_naming_the_file(tmp_path, currents):
    with pytest.raises(ValueError, match=r"sweep\.txt: (0|2) rising"):
        m.balance(_sweep(tmp_path / "sweep.txt", currents))


def test_read_cell_refuses_a_cell_without_the_header(tmp_path):
    bad = tmp_path / "bad.sp"
    bad.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(ValueError, match="bad.sp"):
        m.read_cell(bad, {})


def test_read_cell_reads_the_committed_cell():
    mos, caps = m.read_cell(Path(__file__).resolve().parent.parent / "cells" / "srff" / "srff.sp", {})
    names = {x.name for x in mos}
    assert {"xm3", "xm4", "xm5", "xm6", "xf1", "xf2", "xm1", "xm2", "xmt"} <= names
    assert not caps
