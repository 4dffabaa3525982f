"""Vernier TDC, short form: every figure of the specification at typical and extremes plus 20
Monte Carlo seeds, held against spec/tdc.yaml; the composite form against the committed
literal reference (the lead-in leaves the racing edges no bow); LSB drift over the corners."""
import re

import numpy as np
import pytest

from overtake_tdc import check, spec, tdc_flow, unmet
from tdc_vernier import bench

# test workers (make test): the TDC benches: one worker characterises both TDCs (tests/conftest.py)
pytestmark = pytest.mark.xdist_group("tdc")

BLOCK = "tdc_vernier"


@pytest.fixture
def data(vernier_data):
    return vernier_data


def test_specification_verdicts(data):
    lines = check.evaluate(spec.load(), "ci", [BLOCK])
    assert lines and not [l for l in lines if l.status in ("MISSING", "REFUSED")]
    # every figure that is not met stands on the unmet list, nowhere else is it excused
    unlisted = [(l.row, l.corner, l.value) for l in unmet.verdict("ci").unlisted if l.block == BLOCK]
    assert not unlisted, unlisted


def test_lsb_tracks_supply_and_temperature(data):
    lsb = {n: f["lsb_ps"] for n, f in data["transfer"].items()}
    assert 9 < lsb["tt_1p20_27"] < 13                       # designed for about 11 ps
    assert lsb["ss_1p08_120"] > lsb["tt_1p20_27"] > lsb["ff_1p32_m40"]
    assert max(lsb.values()) < 20


def test_mismatch_is_seen_and_accumulates(data):
    samples = data["mc"]["tt_1p20_27"]
    assert len(samples) >= 20
    t = np.array([s["transitions_ps"] for s in samples])
    spread = t.std(axis=0, ddof=1)
    assert spread[-1] > spread[0]            # INL accumulates along the lines
    assert np.diff(t, axis=1).std(axis=0, ddof=1).mean() > 0.05


def test_composite_agrees_with_literal_reference(data):
    ref = data.get("reference")
    assert ref is not None, f"missing {bench.REFERENCE}: run python -m tdc_vernier.bench --reference"
    assert spec.gate("tdc.literal_agreement_lsb").holds(ref["max_rel_diff_lsb"]), ref["max_rel_diff_lsb"]


def test_lead_in_leaves_no_bow(data):
    """The literal curve (racing edges through the decoder) is straight: the interaction of the
    racing edges is an offset (0.15 LSB of INL without the lead-in, docs/tdc_vernier.md). The
    figures the check holds at typical are the literal curve's own."""
    ref = data["reference"]
    assert ref["literal"]["inl_max_lsb"] < 0.05 and ref["literal"]["dnl_max_lsb"] < 0.05
    typ = data["transfer"]["tt_1p20_27"]
    assert typ["interaction"] == "literal"
    for key in ("lsb_ps", "dnl_max_lsb", "inl_max_lsb"):
        assert typ[key] == pytest.approx(ref["literal"][key], rel=1e-6), key
    assert all(s["interaction"] == "literal" for s in data["mc"]["tt_1p20_27"])


def test_conversion_time_fits_the_period(data):
    for name, pc in data["power_conversion"].items():
        assert 0.5 < pc["conversion_ns"] < 5, name


def test_iso_variant_takes_every_flop_off_the_lines():
    """Netlist only: in the iso variant no flip-flop pin touches a line node; in the committed
    design flop k reads START tap k, the stage's inner node and STOP tap k directly."""
    from tdc_vernier import netlist
    def flops(text):   # the measuring flip-flops XF0..XF15 (not the lead-in dummies XFL*)
        return [l.split()[1:4] for l in text.splitlines() if re.match(r"XF\d", l)]
    line_nodes = {n for k in range(17) for n in (f"s{k}", f"sb{k}", f"p{k}", f"pb{k}")} | {"sn", "pn"}
    plain, iso = flops(netlist.netlist()), flops(netlist.netlist(iso=True))
    assert len(plain) == len(iso) == 16
    assert plain[3] == ["s3", "sb3", "p3"]
    assert not {n for pins in iso for n in pins} & line_nodes
    text = netlist.netlist(iso=True)
    for k in range(16):   # each buffered pin is driven by exactly ISO_UNITS unit inverters
        for pin in (f"fd{k}", f"fdb{k}", f"fck{k}"):
            drivers = [l for l in text.splitlines() if l.startswith("XB") and l.split()[2] == pin]
            assert len(drivers) == netlist.ISO_UNITS, pin


def test_monte_carlo_draws_mismatch_for_every_measuring_device():
    """Deck text only: in a Monte Carlo deck the lead-in (whose mismatch delays every tap of a
    line alike: offset) calls the no-mismatch cells, every measuring stage, load and flip-flop
    keeps its own unit devices with mismatch; a nominal deck merges the units."""
    from overtake_tdc import kit
    from overtake_tdc import tdc_bench as tb
    from tdc_vernier import netlist
    d, c = bench.design(), kit.TYPICAL[0]
    mc = tb.taps_deck(d, c, mismatch=True, seed=1).splitlines()
    inst = {l.split()[0]: l.split() for l in mc if l.startswith("X")}
    lead = [n for n in inst if n.startswith(netlist.LEAD_INSTANCES)]
    assert len(lead) == netlist.LEAD * 2 * 2 + netlist.LEAD * 2 + netlist.LEAD   # stages, loads, flops
    assert all(inst[n][-1].endswith("_nom") or inst[n][-2].endswith("_nom") for n in lead)
    measuring = [n for n in inst if n.startswith(("XS", "XP", "XF")) and n not in lead and not n.startswith(("XSI", "XPI"))]
    assert len(measuring) >= 16 * 4 + 16 * 2 * netlist.DLOAD + 16
    assert not [n for n in measuring if "_nom" in " ".join(inst[n]) or any(t.startswith("m=") for t in inst[n])]
    assert "mos_tt_mismatch" in "\n".join(mc)
    nom = tb.taps_deck(d, c)
    assert "mm_ok" not in nom and "gload_unit m=7" in nom


def test_monte_carlo_window_keeps_the_edges_apart_enough(data):
    """Monte Carlo and jitter runs launch STOP RACE_GUARD_LSB behind the last transition, so
    the two edges overlap in time: the nominal taps in that window have the shape of the
    edges-apart run (the guard is outside the kick's reach)."""
    from overtake_tdc import kit, runner
    from overtake_tdc import tdc_bench as tb
    d, c = bench.design(), kit.TYPICAL[0]
    win = tdc_flow.windows(d, [c])[c.name]
    assert win[0] < 0.5 * d.settle                      # the window is overlapped indeed
    far, near = runner.run([tb.taps_job(d, c, bench="taps_far"), tb.taps_job(d, c, bench="taps_window", window=win)],
                           progress=False)
    t0 = np.subtract(*tb.tap_times(far))
    t1 = np.subtract(*tb.tap_times(near))
    lsb = (t0[-1] - t0[1]) / 14
    shape = (t1 - t0) - (t1 - t0).mean()
    assert np.abs(shape).max() < 0.02 * lsb, shape / lsb
