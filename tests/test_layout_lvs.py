"""LVS with the kit's deck against a hand-written CDL: the inverter matches; a short, an open,
a wrong transistor width and a width one grid step (5 nm) off each fail, each for its own
reason."""
from pathlib import Path

import laygo2.object as lo
import pytest

from overtake_tdc import runner
from overtake_tdc.layout import edit, export, inverter, lvs, technology
from overtake_tdc.layout.grids import COL, ROW, TRACK0

# test workers (make test): the layout flow: one worker writes build/layout/ (cells and TDCs)
pytestmark = pytest.mark.xdist_group("layout")

CDL = Path(__file__).parent / "cases" / "layout" / "inverter.cdl"


def _lvs(dsn, tag):
    gds = export.write_gds(dsn, runner.BUILD / "layout" / tag / "inverter.gds")
    res = lvs.run(gds, CDL, "inverter", cell=tag)
    print(res.summary())
    return res


def test_inverter_matches_its_schematic():
    dsn, _ = inverter.build()
    res = _lvs(dsn, "inverter")
    assert res.match and res.log_says_match
    assert (res.layout_nets, res.schematic_nets) == (4, 4)
    assert (res.layout_devices, res.schematic_devices) == (2, 2)
    assert not (res.bad_nets or res.bad_devices or res.bad_pins or res.size_mismatches)
    # the order the layout declares (inverter.PORTS) is the .SUBCKT line's
    assert res.layout_ports == res.schematic_ports == ["a", "y", "vdd", "vss"]


def test_short_between_input_and_output_fails():
    dsn, parts = inverter.build()
    y = parts["gate_row"] * ROW
    # Metal1 bar from the gate pad (track 0) to the output strap (track 1)
    dsn.append(lo.Rect(xy=[[TRACK0, y - 80], [TRACK0 + COL, y + 80]], layer=["Metal1", "drawing"]))
    res = _lvs(dsn, "inv_short")
    assert not res.match and not res.log_says_match
    assert (res.layout_nets, res.schematic_nets) == (3, 4)  # a and y became one net
    assert any(n.startswith("a,y/") or n.startswith("y,a/") for n in res.bad_nets), res.bad_nets
    assert not res.size_mismatches


def test_open_output_strap_fails():
    dsn, parts = inverter.build()
    r12 = technology.load().grids["r12"]
    edit.drop(dsn, parts["y_strap"])
    # redraw the strap from the gate line up only: the nmos drain is left hanging
    dsn.route(grid=r12, mn=[[1, parts["gate_row"]], r12.mn.bottom_left(parts["pmos"].pins["D0"])])
    res = _lvs(dsn, "inv_open")
    assert not res.match and not res.log_says_match
    assert (res.layout_nets, res.schematic_nets) == (5, 4)  # y split in two
    assert any(n.startswith("y/") or n.endswith("/Y") for n in res.bad_nets), res.bad_nets
    assert not res.size_mismatches


def test_wrong_nmos_width_fails_on_device_size():
    dsn, _ = inverter.build(wn=1200)  # the schematic says 1u
    res = _lvs(dsn, "inv_wn")
    assert not res.match and not res.log_says_match
    assert (res.layout_nets, res.schematic_nets) == (4, 4)  # connectivity is right
    (s,) = res.size_mismatches
    assert (s.schematic_device, s.param) == ("N0", "W")
    assert s.layout_value == pytest.approx(1.2) and s.schematic_value == pytest.approx(1.0)


def test_width_one_drawable_step_off_fails():
    """W 5 nm over the schematic's (the grid step, the smallest drawable change) fails LVS on W;
    the same layout at the schematic's W matches (test_inverter_matches_its_schematic)."""
    dsn, _ = inverter.build(wn=1005)
    res = _lvs(dsn, "inv_wn5")
    assert not res.match and not res.log_says_match
    (s,) = res.size_mismatches
    assert (s.schematic_device, s.param) == ("N0", "W")
    assert s.layout_value == pytest.approx(1.005) and s.schematic_value == pytest.approx(1.0)


def test_missing_inputs_are_clear_errors(tmp_path):
    from overtake_tdc.layout import tools
    with pytest.raises(tools.ToolError, match="no schematic CDL"):
        lvs.run(CDL, tmp_path / "none.cdl")
    junk = tmp_path / "junk.gds"
    junk.write_bytes(b"not a gds file")
    with pytest.raises(tools.ToolError, match=r"junk\.gds does not read as a layout"):
        lvs.run(junk, CDL, cell="junk_lvs")


def test_stdcell_include_names_the_kit_cdl():
    line = lvs.stdcell_include()
    assert line.startswith('.INCLUDE "') and line.endswith('sg13g2_stdcell.cdl"')
    assert Path(line.split('"')[1]).is_file()
