"""Layouts of the cell library: DRC (full deck, no density), LVS against a CDL written from the
simulation netlist, Magic extraction, a post-layout smoke simulation.

The inverter cells are DRC-checked together, abutted in one row (some mirrored), which also
checks that they abut. The external tools run concurrently (one process per core), so the
whole module fits the CI budget on two cores.
"""
import os
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from cells.decoder import layout as dec_layout
from cells.inverter import bench as inv_bench
from cells.inverter import layout as inv_layout
from cells.srff import layout as ff_layout
from overtake_tdc import kit, runner
from overtake_tdc.layout import assemble, cdl, cellflow, drc
from overtake_tdc.layout.grids import COL

INVERTERS = ("dinv_unit", "dinv6", "dinv14", "gload_unit")
ROW = ("gload_unit", "dinv_unit", "dinv6", "dinv14", "dinv6", "dinv_unit", "gload_unit")
ROW_MIRRORED = (False, False, False, False, True, True, True)


@pytest.fixture(scope="module")
def cells():
    res = {c: cellflow.prepare(inv_layout.build(c), inv_layout.NETLIST, c) for c in INVERTERS}
    res["srff"] = cellflow.prepare(ff_layout.build(), ff_layout.NETLIST, "srff")
    res["therm2bin"] = cellflow.prepare(dec_layout.build(), dec_layout.NETLIST, "therm2bin", stdcells=True)
    row_gds = assemble.row([inv_layout.build(c) for c in ROW], "inv_row",
                           runner.BUILD / "layout" / "inv_row" / "inv_row.gds", ROW_MIRRORED)
    row = {}
    tasks = [lambda: row.setdefault("drc", drc.run(row_gds, "inv_row", cell="inv_row")),
             lambda: cellflow.run_drc(res["srff"]), lambda: cellflow.run_drc(res["therm2bin"])]
    for r in res.values():
        tasks += [lambda r=r: cellflow.run_lvs(r), lambda r=r: cellflow.run_pex(r)]
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        for f in [pool.submit(t) for t in tasks]:
            f.result()
    res["inv_row"] = row
    return res


def test_inverter_cells_abut_drc_clean(cells):
    res = cells["inv_row"]["drc"]
    print(res.summary())
    assert res.clean, res.summary()
    assert {"M1.b", "Gat.b", "NW.b", "pSD.d", "M2.b"} <= res.rules  # the full deck ran


@pytest.mark.parametrize("cell", ("srff", "therm2bin"))
def test_drc_clean(cells, cell):
    res = cells[cell].drc
    print(res.summary())
    assert res.clean, res.summary()


def test_decoder_is_kit_cells_by_reference_and_matches(cells):
    r = cells["therm2bin"]
    text = r.cdl.read_text()
    n_cells = text.count("\nX")
    assert n_cells > 20 and "sg13g2_stdcell.cdl" in text
    assert r.lvs.match, r.lvs.summary()
    assert r.lvs.layout_subcircuits == r.lvs.schematic_subcircuits == n_cells
    assert r.lvs.layout_devices == r.lvs.schematic_devices  # devices inside the kit cells
    # every port is a pin of the extracted view, in the schematic's order
    assert r.pex.devices > 6 * n_cells
    ports = cdl.ports(r.schematic, "therm2bin")
    assert f".subckt therm2bin {' '.join(ports)}\n" in r.netlist.read_text()


@pytest.mark.parametrize("cell", INVERTERS + ("srff",))
def test_lvs_matches_every_device(cells, cell):
    """Every kit device of the simulation netlist pairs with one drawn device, W and L included
    (no merging of parallel devices: a 6-unit inverter is 12 devices on both sides)."""
    r = cells[cell]
    print(r.lvs.summary())
    netlist = r.schematic
    n_dev = cdl.to_cdl(netlist, cell).count("\nM")
    assert r.lvs.match, r.lvs.summary()
    assert r.lvs.layout_devices == r.lvs.schematic_devices == n_dev
    assert not r.lvs.size_mismatches
    assert r.lvs.schematic_nets == r.lvs.layout_nets


def test_units_are_separate_devices_in_the_extracted_netlist(cells):
    expect = {"dinv_unit": 2, "dinv6": 12, "dinv14": 28, "gload_unit": 2, "srff": 24}
    for cell, n in expect.items():
        p = cells[cell].pex
        assert p.devices == n, (cell, p.devices)
        text = cells[cell].netlist.read_text()
        # ports in the schematic's order, so the extracted view drops into any bench
        assert f".subckt {cell} {' '.join(cdl.ports(cells[cell].schematic, cell))}\n" in text
    w = [float(v) for v in re.findall(r" w=([0-9.]+)u", cells["dinv14"].netlist.read_text())]
    assert sorted(set(w)) == [1.0, 1.4] and len(w) == 28


def test_srff_keeps_internal_net_names_and_symmetry(cells):
    p = cells["srff"].pex
    text = cells["srff"].netlist.read_text()
    for net in ("s", "r", "sm", "sp", "x", "y", "tail"):
        assert f" {net} " in text, net
    # the matched halves of the sense amplifier carry nearly equal parasitics
    for a, b in (("x", "y"), ("sm", "sp")):
        ca, cb = p.cap_on(a), p.cap_on(b)
        print(f"{a} {ca * 1e15:.3f} fF, {b} {cb * 1e15:.3f} fF")
        assert ca > 0.2e-15 and cb > 0.2e-15
        assert abs(ca - cb) < 0.1 * max(ca, cb), (a, ca, b, cb)


def test_srff_centre_line_is_a_mirror_axis():
    """Sense-amplifier devices of the two halves sit at mirror positions about the centre."""
    dsn = ff_layout.build()
    inst = {v.name: v for v in dsn.virtual_instances.values()}
    width = ff_layout.COLS * COL
    for a, b in (("M1", "M2"), ("M3", "M4"), ("M5", "M6"), ("R1", "R2"), ("R3", "R4")):
        ba, bb = np.asarray(inst[a].bbox), np.asarray(inst[b].bbox)
        assert ba[0][1] == bb[0][1] and ba[1][1] == bb[1][1]  # same rows
        assert ba[0][0] + ba[1][0] + bb[0][0] + bb[1][0] == 2 * width  # mirror about width/2
    for c in ("MT", "MS"):
        b = np.asarray(inst[c].bbox)
        assert b[0][0] + b[1][0] == width


def test_extracted_dinv6_chain_is_a_little_slower(cells):
    c = kit.TYPICAL
    pre = inv_bench.delays(c, "dinv6", inv_bench.NETLIST, bench="test_pre")["tt_1p20_27"]
    post = inv_bench.delays(c, "dinv6", cells["dinv6"].netlist, bench="test_post")["tt_1p20_27"]
    print(pre, post)
    for k in ("tphl", "tplh"):
        assert 15 < pre[k] < 40
        assert pre[k] + 0.2 < post[k] < 1.2 * pre[k]  # parasitics cost time, but not much


def test_cell_pictures_are_small(cells):
    for cell in ("dinv6", "srff"):
        cellflow.run_png(cells[cell])
        assert 2_000 < cells[cell].png.stat().st_size < 100_000


def test_cdl_flattens_to_kit_devices_and_keeps_stdcells(tmp_path):
    sp = tmp_path / "x.sp"
    sp.write_text("* test\n.subckt u a y vdd vss\nXP y a vdd vdd sg13_lv_pmos w=1.4u\n+ l=0.13u ng=1\n"
                  "XN y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1\n.ends u\n"
                  ".subckt top i o vdd vss\nX1 i m vdd vss u\nX2 m o vdd vss u\n"
                  "Xg o z vdd vss sg13g2_inv_1\n.ends top\n")
    text = cdl.to_cdl(sp, "top", stdcells=True)
    lines = text.splitlines()
    assert ".SUBCKT top i o vdd vss" in lines
    assert "M1_P 1_m i vdd vdd sg13_lv_pmos W=1.4u L=0.13u ng=1" not in lines  # inner net named by path
    assert "M1_P m i vdd vdd sg13_lv_pmos W=1.4u L=0.13u ng=1" in lines  # m is a port of both units
    assert "M2_N o m vss vss sg13_lv_nmos W=1u L=0.13u ng=1" in lines
    assert "Xg o g_z vdd vss sg13g2_inv_1" not in lines and "Xg o z vdd vss sg13g2_inv_1" in lines
    assert any(l.startswith(".INCLUDE") and "sg13g2_stdcell.cdl" in l for l in lines)
    assert cdl.devices(sp, "u") == {"P": ("sg13_lv_pmos", 1400, 130, 1), "N": ("sg13_lv_nmos", 1000, 130, 1)}
    with pytest.raises(cdl.CdlError, match="no .subckt nope"):
        cdl.to_cdl(sp, "nope")
