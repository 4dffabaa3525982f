"""Layouts of the cell library: DRC (full deck, no density), LVS against a CDL written from the
simulation netlist, Magic extraction, a post-layout smoke simulation.

The inverter cells are DRC-checked together, abutted in one row (some mirrored), which also
checks that they abut. The layouts and their checks are built once per session (conftest.py
cell_layouts, shared with test_lvs_faults.py), the tools side by side, one process per core.
"""
import re

import klayout.db as kdb
import numpy as np
import pytest

from cells.decoder import layout as dec_layout
from cells.inverter import bench as inv_bench
from cells.inverter import layout as inv_layout
from cells.srff import layout as ff_layout
from overtake_tdc import kit
from overtake_tdc.layout import cdl, cellflow
from overtake_tdc.layout.grids import COL

INVERTERS = ("dinv_unit", "dinv6", "dinv14", "gload_unit")


@pytest.fixture(scope="module")
def cells(cell_layouts):
    """The cells' layouts with DRC, LVS and extraction, built once per session (conftest.py)."""
    return cell_layouts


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
    expect = {"dinv_unit": 2, "dinv6": 12, "dinv14": 28, "gload_unit": 2, "srff": 29}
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
    for net in ("s", "r", "sm", "sp", "x", "y", "tail", "clkd", "ckn"):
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
    for a, b in (("M1", "M2"), ("F1", "F2"), ("M3", "M4"), ("M5", "M6"), ("R1", "R2"), ("R3", "R4"),
                 ("BN2", "BN1"), ("BP2", "BP1")):
        ba, bb = np.asarray(inst[a].bbox), np.asarray(inst[b].bbox)
        assert ba[0][1] == bb[0][1] and ba[1][1] == bb[1][1]  # same rows
        assert ba[0][0] + ba[1][0] + bb[0][0] + bb[1][0] == 2 * width  # mirror about width/2
        assert inst[a].transform != inst[b].transform  # one the other's mirror image (MY)
    for c in ("MT",):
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


# ---------------------------------------------------------------- cross-checks (issue 14)
# The figures of the cells' Layout sections: the page says what the runs above produced, and
# each agrees with a second way (counts from the netlists, sizes from the grid and the kit's
# LEF, capacitances by hand from the geometry: overtake_tdc/layout/handcap.py).
from overtake_tdc.layout import crosscheck as xc  # noqa: E402
from overtake_tdc.layout import handcap  # noqa: E402
from overtake_tdc.layout import stdrow  # noqa: E402
from overtake_tdc.layout.grids import ROW as ROW_NM  # noqa: E402

# test workers (make test): the layout flow: one worker writes build/layout/ (cells and TDCs)
pytestmark = pytest.mark.xdist_group("layout")

SRFF, INV, DEC = "cells/srff/README.md", "cells/inverter/README.md", "cells/decoder/README.md"


def _layout(page):
    return xc.page(page, "Layout")


@pytest.fixture(scope="module")
def hand(cells):
    """Every net of every cell by hand (a few seconds of CPU, the decoder most)."""
    return {c: handcap.estimate(cells[c].pex.flat, c) for c in INVERTERS + ("srff", "therm2bin")}


def test_cell_sizes_printed_and_by_hand(cells):
    w, h, a, cols, rows = xc.numbers(_layout(SRFF), r"\*\*Size\*\* {n} x {n} um \({n} um2\), {n} columns by {n} rows", SRFF)
    size = cells["srff"].size_um
    for num, v in ((w, size[0]), (h, size[1]), (a, size[0] * size[1]), (cols, size[0] / (COL / 1000)),
                   (rows, size[1] / (ROW_NM / 1000))):
        num.check("srff size", v)
    assert (round(cols.value * COL), round(rows.value * ROW_NM)) == (round(size[0] * 1000), round(size[1] * 1000))
    rows_ = {r[0].strip("`"): r for r in xc.table(_layout(INV), "cell")}
    for cell, units in (("dinv_unit", 1), ("dinv6", 6), ("dinv14", 14), ("gload_unit", 1)):
        w, h, a = xc.numbers(rows_[cell][1], r"{n} x {n} um \({n} um2\)", INV)
        size = cells[cell].size_um
        # by hand: a source/drain column per unit and one more, the 13-row cell height
        assert (round((units + 1) * COL), 13 * ROW_NM) == (round(size[0] * 1000), round(size[1] * 1000)), cell
        for num, v in ((w, size[0]), (h, size[1]), (a, size[0] * size[1])):
            num.check(f"{cell} size", v)
        n_f, p_f = xc.numbers(rows_[cell][2], r"{n} n \+ {n} p finger", INV)
        assert n_f.value == p_f.value == cells[cell].lvs.layout_devices / 2 == units, cell
    w, h, a, a_cells = xc.numbers(_layout(DEC), r"\*\*Size\*\* {n} x {n} um \({n} um2; cells alone {n} um2\)", DEC)
    size = cells["therm2bin"].size_um
    lef = _kit_lef_sizes()
    inst = xc.count([dec_layout.NETLIST], "therm2bin", kit.stdcell_cdl()).kit_cells
    row_w = sum(n * lef[c][0] for c, n in inst.items())
    cell_h = max(lef[c][1] for c in inst)
    ntracks, = xc.numbers(_layout(DEC), r"under a routing channel of {n} Metal3 tracks", DEC)
    # by hand: the cells abutted (kit LEF widths); their height, the rail's overhang, a gap, the
    # tracks every other Metal3 pitch, a gap
    hand_h = cell_h + (stdrow.ROW_TOP_M1 + 2 * stdrow.CHANNEL_GAP + (ntracks.value - 1) * stdrow.TRACK_PITCH
                       + stdrow.M3W) / 1000
    assert (round(row_w, 3), round(hand_h, 3)) == (round(size[0], 3), round(size[1], 3)), (row_w, hand_h)
    for num, v in ((w, size[0]), (h, size[1]), (a, size[0] * size[1]), (a_cells, row_w * cell_h)):
        num.check("decoder size", v)
    n56, = xc.numbers(_layout(DEC), r"one row of the {n} kit cells", DEC)
    n56.check("kit cells", sum(inst.values()))
    tracks = _metal3_tracks(cells["therm2bin"])
    assert len(tracks) == ntracks.value, tracks


def _kit_lef_sizes():
    import re
    text = (kit.kit_dir() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef").read_text()
    return {m.group(1): (float(m.group(2)), float(m.group(3)))
            for m in re.finditer(r"^MACRO (\S+).*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S | re.M)}


def _metal3_tracks(res):
    """y of every horizontal Metal3 wire of the decoder's channel, and their total length (um)."""
    c = handcap.trace(res.pex.flat, res.cell)
    ys, length = set(), 0.0
    for net in c.nets.values():
        for p in net.get("Metal3", kdb.Region()).each():
            b = p.bbox()
            if b.width() > b.height():
                ys.add(b.center().y)
                length += b.width() * c.dbu
    _metal3_tracks.length = length
    return sorted(ys)


def test_decoder_wire_length_printed_and_measured(cells):
    ours, theirs = xc.numbers(_layout(DEC), r"{n} mm of Metal3 against {n} mm in netlist order", DEC)
    # the horizontal Metal3 measured in the layout (each net's track span, drawn end to end)
    _metal3_tracks(cells["therm2bin"])
    ours.check("decoder Metal3 (mm)", _metal3_tracks.length / 1000)
    # the router's own count for the cells in netlist order (no annealing)
    _, plain = stdrow.build(dec_layout.NETLIST, "therm2bin", tries=0)
    theirs.check("decoder Metal3 in netlist order (mm)", sum(b - a for a, b in plain.spans.values()) / 1e6)


def test_cell_counts_printed_and_by_hand(cells):
    nets = {"srff": 18}
    text = _layout(SRFF)
    rules, = xc.numbers(text, r"DRC clean on the full deck \({n} rules", SRFF)
    d1, d2, n1, n2 = xc.numbers(text, r"{n}/{n} devices with W and L, {n}/{n} nets", SRFF)
    pd, pc, pf = xc.numbers(text, r"Magic extraction: {n}\s+devices, {n} capacitances, {n} fF in all", SRFF)
    r = cells["srff"]
    hand = xc.count([ff_layout.NETLIST], "srff")
    rules.check("srff DRC rules", len(r.drc.rules))
    for num, v, h in ((d1, r.lvs.layout_devices, hand.lvs_devices), (d2, r.lvs.schematic_devices, hand.lvs_devices),
                      (n1, r.lvs.layout_nets, hand.lvs_nets), (n2, r.lvs.schematic_nets, nets["srff"]),
                      (pd, r.pex.devices, hand.extracted_devices)):
        num.check("srff count", v)
        assert v == h
    pc.check("srff capacitances", len(r.pex.caps))
    pf.check("srff total (fF)", r.pex.total_cap_f * 1e15)
    text = _layout(INV)
    for cell in ("dinv6", "dinv14"):
        a, b = xc.numbers(text, rf"`{cell}` {{n}}/{{n}}", INV)
        dev, tot = xc.numbers(text, rf"`{cell}` {{n}} devices and {{n}} fF", INV)
        h = xc.count([inv_layout.NETLIST], cell)
        for num in (a, b, dev):
            num.check(f"{cell} devices", cells[cell].lvs.layout_devices)
        assert cells[cell].lvs.layout_devices == cells[cell].pex.devices == h.lvs_devices
        tot.check(f"{cell} total (fF)", cells[cell].pex.total_cap_f * 1e15)
    rules, = xc.numbers(text, r"Clean on the full DRC deck\s+\({n} rules", INV)
    rules.check("inverter row DRC rules", len(cells["inv_row"]["drc"].rules))
    text = _layout(DEC)
    rules, = xc.numbers(text, r"DRC clean on the full deck \({n} rules", DEC)
    c1, c2, n1, n2 = xc.numbers(text, r"{n}/{n} cell instances,\s+{n}/{n} nets", DEC)
    dev, tot = xc.numbers(text, r"flattened row: {n} transistors, {n} fF", DEC)
    r = cells["therm2bin"]
    hand = xc.count([dec_layout.NETLIST], "therm2bin", kit.stdcell_cdl())
    rules.check("decoder DRC rules", len(r.drc.rules))
    for num, v, h in ((c1, r.lvs.layout_subcircuits, sum(hand.kit_cells.values())),
                      (c2, r.lvs.schematic_subcircuits, sum(hand.kit_cells.values())),
                      (n1, r.lvs.layout_nets, hand.lvs_nets), (n2, r.lvs.schematic_nets, hand.lvs_nets),
                      (dev, r.pex.devices, hand.extracted_devices)):
        num.check("decoder count", v)
        assert v == h
    tot.check("decoder total (fF)", r.pex.total_cap_f * 1e15)


def test_cell_capacitances_by_hand(cells, hand):
    """Every extracted capacitance the cell pages print, against the hand count (Magic's
    systematic excess divided out, crosscheck.CAP_BIAS)."""
    b = xc.CAP_BIAS
    for cell in INVERTERS[1:3] + ("srff", "therm2bin"):
        xc.agree(f"{cell} total (fF)", cells[cell].pex.total_cap_f, hand[cell].total_cap_f / b)
    rows = {r[0]: r for r in xc.table(_layout(SRFF), "net pair")}
    ff = cells["srff"].pex
    for a, c in (("d", "db"), ("x", "y"), ("sm", "sp"), ("s", "r"), ("q", "qb")):
        ca, cb = xc.pair(rows[f"{a} / {c}"][1])
        diff, = xc.numbers(rows[f"{a} / {c}"][2], r"{n}", SRFF)
        ca.check(a, ff.cap_on(a) * 1e15)
        cb.check(c, ff.cap_on(c) * 1e15)
        diff.check(f"{a} - {c}", ff.cap_on(a) * 1e15 - ff.cap_on(c) * 1e15)
        for n in (a, c):
            xc.agree(f"srff {n} (fF)", ff.cap_on(n), hand["srff"].cap_on(n) / b)
        # matched by hand too: within 0.1 fF (the latch band is drawn mirror-symmetric but for
        # its crossing, so q / qb as well)
        hd = hand["srff"].cap_on(a) - hand["srff"].cap_on(c)
        assert abs(hd) < 0.1e-15, (a, c, hd)
    keep, = xc.numbers(_layout(SRFF), r"cut their coupling from {n} to", SRFF)
    sm_sp = sum(c for x, y, c in ff.caps if {x, y} == {"sm", "sp"})
    keep.check("sm-sp coupling as drawn", sm_sp * 1e15)
    # The hand count sees side coupling only within handcap.SIDE_REACH_UM (1 um): sm's and sp's
    # drain strips, 1.3 um apart, couple 0.08 fF in Magic's extraction and nothing by hand. With
    # the wiring between sm and sp as short as drawn, that leaves the two counts 0.18 fF apart
    # on 0.35 fF, outside any ratio band: the coupling is held to a band in fF instead (the
    # previous layout's 0.82 fF, a third of it out of the hand count's reach, passed the ratio).
    hand_sm_sp = hand["srff"].between("sm", "sp") / b
    assert abs(sm_sp - hand_sm_sp) < 0.25e-15, (sm_sp, hand_sm_sp)
    ay, = xc.numbers(_layout(INV), r"raised the a-y \(Miller\) coupling from {n} to", INV)
    inv6 = sum(c for x, y, c in cells["dinv6"].pex.caps if {x, y} == {"a", "y"})
    ay.check("dinv6 a-y coupling", inv6 * 1e15)
    xc.agree("dinv6 a-y coupling", inv6, hand["dinv6"].between("a", "y") / b)


def test_postlayout_runs_are_todays_layout(cells):
    """The committed post-layout results (read by tests/test_layout_crosscheck.py) were made
    from the layout extracted here: their stored extraction figures are today's."""
    import json
    from pathlib import Path
    here = Path(__file__).resolve().parent.parent
    ff = json.loads((here / "cells/srff/postlayout.json").read_text())
    assert ff["total_fF"] == pytest.approx(cells["srff"].pex.total_cap_f * 1e15, rel=1e-6), \
        "cells/srff/postlayout.json is from another layout: rerun python -m cells.srff.postlayout"
    for a, (ca, _) in ff["caps_fF"].items():
        assert ca == pytest.approx(cells["srff"].pex.cap_on(a) * 1e15, rel=1e-6)
    inv = json.loads((here / "cells/inverter/postlayout.json").read_text())
    for cell in ("dinv6", "dinv14"):
        assert inv[cell]["cap_fF"] == pytest.approx(cells[cell].pex.total_cap_f * 1e15, rel=1e-6), \
            "cells/inverter/postlayout.json is from another layout: rerun python -m cells.inverter.postlayout"
    dec = json.loads((here / "cells/decoder/postlayout.json").read_text())
    assert dec["cap_fF"] == pytest.approx(cells["therm2bin"].pex.total_cap_f * 1e15, rel=1e-6), \
        "cells/decoder/postlayout.json is from another layout: rerun python -m cells.decoder.postlayout"


def test_inverter_chain_growth_by_hand(cells):
    """The committed chain runs (cells/inverter/postlayout.json): post / pre as printed, and
    against the first milestone's line model fed with what the extraction adds to a chain
    node -- the cell's y and the next cell's a, their a-y coupling once more (Miller), less the
    drains the drawn units share (sizing/layout_model.py)."""
    import json
    from pathlib import Path
    from sizing import delay_model as dm
    from sizing import layout_model as lm
    from sizing import tdc_sizing as ts
    res = json.loads((Path(__file__).resolve().parent.parent / "cells/inverter/postlayout.json").read_text())
    rows = xc.table(_layout(INV), "cell", "corner")
    assert len(rows) == 10
    growth = []
    for cell, corner, hl, lh, ratio in rows:
        pre, post = res[cell]["pre"][corner], res[cell]["post"][corner]
        for cell_txt, key in ((hl, "tphl"), (lh, "tplh")):
            a, b = xc.pair(cell_txt)
            a.check(f"{cell} {corner} {key} pre", pre[key])
            b.check(f"{cell} {corner} {key} post", post[key])
        r = (post["tphl"] + post["tplh"]) / (pre["tphl"] + pre["tplh"])
        xc.numbers(ratio, r"{n}")[0].check(f"{cell} {corner} post/pre", r)
        growth.append(r - 1)
        c = kit.corner(corner)
        units = int(cell[4:])
        pex = cells[cell].pex
        ay = sum(v for x, y, v in pex.caps if {x, y} == {"a", "y"})
        added = lm.node_added(c, pex.cap_on("y") + pex.cap_on("a"), 2 * ay, units)
        inv = ts.unit_inverter(units)
        xc.agree(f"{cell} {corner} chain growth", r - 1, lm.line_growth(c, inv, 0.0, added))
        # the pre-layout stage delay itself against the model (about 10 % pessimistic)
        xc.agree(f"{cell} {corner} stage delay pre", (pre["tphl"] + pre["tplh"]) / 2,
                 dm.line_stage(c, inv, 0.0).tp * 1e12)
    lo, hi = xc.numbers(_layout(INV), r"The extracted cell is {n}-{n} % slower at every corner", INV)
    assert (round(100 * min(growth)), round(100 * max(growth))) == (lo.value, hi.value), growth


def test_decoder_postlayout_as_printed_and_by_a_second_way(cells):
    """The decoder page's pre/post table is the committed run (cells/decoder/postlayout.json);
    each input's added capacitance, as its bench measures it (charge over V_DD), against the
    capacitance Magic extracted on that input net; the worst delay against its gate."""
    import json
    from pathlib import Path
    res = json.loads((Path(__file__).resolve().parent.parent / "cells/decoder/postlayout.json").read_text())
    text = _layout(DEC)
    rows = xc.table(text, "corner")
    assert [r[0] for r in rows] == list(res["corners"])
    pex = cells["therm2bin"].pex
    for r in rows:
        v = res["corners"][r[0]]
        for cell, key, scale in ((r[1], "errors", 1), (r[2], "delay_max_s", 1e12), (r[3], "cin_max_f", 1e15),
                                 (r[4], "e_step_mean_j", 1e15)):
            a, b = xc.pair(cell)
            a.check(f"decoder {r[0]} {key} pre", v["pre"][key] * scale)
            b.check(f"decoder {r[0]} {key} post", v["post"][key] * scale)
        assert v["patterns"] == 39 and v["post"]["errors"] == 0
        for k in range(16):
            added = v["post"]["cin_f"][f"t{k}"] - v["pre"]["cin_f"][f"t{k}"]
            xc.agree(f"decoder t{k} added input C at {r[0]}, bench vs Magic", added, pex.cap_on(f"t{k}"))
    words, = xc.numbers(text, r"the bench's ci form, {n} words\s+per corner", DEC)
    words.check("words", 39)
    lo, hi, ss_ns, limit = xc.numbers(text, r"the worst delay grows by {n}-{n} % \(ss: {n} ns against the {n} ns limit\)", DEC)
    growth = [v["post"]["delay_max_s"] / v["pre"]["delay_max_s"] - 1 for v in res["corners"].values()]
    assert (round(100 * min(growth)), round(100 * max(growth))) == (lo.value, hi.value), growth
    ss_ns.check("decoder worst delay at ss (ns)", res["corners"]["ss_1p08_120"]["post"]["delay_max_s"] * 1e9)
    assert limit.value * 1e-9 == spec_gate("decoder.delay_s").value > max(v["post"]["delay_max_s"] for v in res["corners"].values())
    c_pre, c_post = xc.numbers(text, r"the load on a flop output from {n} to {n} fF", DEC)
    tt = res["corners"]["tt_1p20_27"]
    c_pre.check("decoder input C pre", tt["pre"]["cin_max_f"] * 1e15)
    c_post.check("decoder input C post", tt["post"]["cin_max_f"] * 1e15)
    added, = xc.numbers(text, r"Of the {n} ps added at tt", DEC)
    added.check("delay added at tt", (tt["post"]["delay_max_s"] - tt["pre"]["delay_max_s"]) * 1e12)


def spec_gate(name):
    from overtake_tdc import spec
    return spec.gate(name)
