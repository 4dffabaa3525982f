"""Extraction of the inverter with Magic, then a transient in ngspice with the kit models:
the extracted cell inverts, and its parasitics make it slower than the schematic."""
from pathlib import Path

import pytest

from overtake_tdc import kit, runner
from overtake_tdc.layout import export, inverter, pex, tools

# test workers (make test): the layout flow: one worker writes build/layout/ (cells and TDCs)
pytestmark = pytest.mark.xdist_group("layout")

CDL = Path(__file__).parent / "cases" / "layout" / "inverter.cdl"


@pytest.fixture(scope="module")
def extracted():
    dsn, _ = inverter.build()
    gds = export.write_gds(dsn, runner.BUILD / "layout" / "inverter_pex" / "inverter.gds")
    return pex.extract(gds, "inverter", cell="inverter_pex")


def test_extraction_has_devices_ports_and_coupling(extracted):
    print(extracted.summary())
    assert sorted(extracted.ports) == ["a", "vdd", "vss", "y"]
    assert extracted.devices == 2
    nets = {frozenset((a, b)) for a, b, _ in extracted.caps}
    assert frozenset(("a", "y")) in nets  # gate-drain coupling (Miller) is there
    assert 0.05e-15 < extracted.cap_on("y") < 5e-15
    text = extracted.netlist.read_text()
    assert "sg13_lv_nmos" in text and "sg13_lv_pmos" in text and "ad=" in text


def test_extracted_inverter_simulates_and_inverts(extracted):
    c = kit.corner("tt_1p20_27")
    d = runner.BUILD / "layout" / "inverter_pex"
    post = pex.simulate(d / "sim_post", inverter.bench_deck(extracted.netlist.read_text(), extracted.ports, c),
                        inverter.BENCH_MEASURES)
    pre = pex.simulate(d / "sim_pre", inverter.bench_deck(inverter.schematic_subckt(CDL.read_text()),
                                                          ["a", "y", "vdd", "vss"], c), inverter.BENCH_MEASURES)
    print(f"inverter FO1 tt 1.2 V 27 C: tpHL {pre['tphl'] * 1e12:.2f} -> {post['tphl'] * 1e12:.2f} ps, "
          f"tpLH {pre['tplh'] * 1e12:.2f} -> {post['tplh'] * 1e12:.2f} ps (schematic -> extracted)")
    assert post["y_a_low"] > 0.95 * c.vdd and post["y_a_high"] < 0.05 * c.vdd
    for k in ("tphl", "tplh"):
        assert 5e-12 < post[k] < 100e-12
        assert post[k] > pre[k] + 0.5e-12  # the extracted capacitance costs time


def test_magic_missing_is_a_clear_error(monkeypatch, tmp_path):
    gds = tmp_path / "x.gds"
    gds.write_bytes(b"")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(tools.ToolError, match="needs magic"):
        pex.extract(gds)


def test_capacitors_in_one_order_whatever_magic_wrote():
    """Magic writes its capacitors in another order on every run: the canonical netlist is the
    same for any order of the same set, and keeps every capacitor and every other line."""
    from overtake_tdc.layout import pex
    head = ".subckt x a y vdd vss\nX0 y a vss vss sg13_lv_nmos w=1u l=0.13u\n"
    caps = ["C0 a y 0.1f", "C1 y vss 0.25f", "C2 a vdd 0.3f"]
    one = pex.canonical(head + "\n".join(caps) + "\n.ends\n")
    other = pex.canonical(head + "\n".join(caps[::-1]).replace("C2", "Cz") + "\n.ends\n")
    assert one == other
    assert one.startswith(head) and one.endswith(".ends\n")
    def body(line):                    # nodes in either order, and the value
        _, a, b, v = line.split()
        return (*sorted((a, b)), v)
    assert sorted(body(l) for l in one.splitlines() if l.startswith("C")) == sorted(body(c) for c in caps)
    assert [l.split()[0] for l in one.splitlines() if l.startswith("C")] == ["C0", "C1", "C2"]


def test_capacitor_nodes_in_one_order_whatever_magic_wrote():
    """Magic also writes a coupling capacitor's two nodes either way round (ls1 lsb1 and lsb1
    ls1 in two runs of the Vernier): the canonical netlist is the same for both."""
    from overtake_tdc.layout import pex
    head = ".subckt x a y vdd vss\nX0 y a vss vss sg13_lv_nmos w=1u l=0.13u\n"
    one = pex.canonical(head + "C0 a y 0.1f\nC1 y vss 0.25f\n.ends\n")
    other = pex.canonical(head + "C0 vss y 0.25f\nC1 y a 0.1f\n.ends\n")
    assert one == other
    assert "C0 a y 0.1f" in one and "C1 vss y 0.25f" in one
