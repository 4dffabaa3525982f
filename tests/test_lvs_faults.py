"""Schematic-copy faults against the unchanged layouts: LVS alone must fail a one-step W, a
one-step L and a port swap on all five designs, each for its own reason and nothing else.

Each fault is a patch (tests/cases/faults/<design>/{w_step,l_step,ports_swapped}.patch) applied
to a COPY of the netlist it names; the CDL is written from the copies and compared with the
layout GDS that the session's layout tests built and DRC-checked (conftest.py), which is not
touched. The faults run side by side, at most one LVS process per core.

Below them, the edges of the port-order check and of the LVS result reader: an order that
agrees passes, a layout without an order or with an index twice or missing cannot be checked
(ToolError), and a garbled .lvsdb or a log without the deck's verdict is an error, not a pass.
"""
import hashlib
import os
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as kdb
import pytest

import faultlib
from cells.decoder import layout as dec_layout
from cells.inverter import layout as inv_layout
from cells.srff import layout as ff_layout
from overtake_tdc import tdc
from overtake_tdc.layout import cdl, cellflow, export, inverter, lvs, ports, tools, topflow
from tdc_delayline import layout as dl_layout
from tdc_vernier import layout as vn_layout

# test workers (make test): the layout flow: one worker writes build/layout/ (cells and TDCs)
pytestmark = pytest.mark.xdist_group("layout")

FAULTS = ("w_step", "l_step", "ports_swapped")
# design folder -> (cell compared, its layout module)
DESIGNS = {"inverter": ("dinv6", inv_layout), "srff": ("srff", ff_layout), "decoder": ("therm2bin", dec_layout),
           "tdc_delayline": ("tdc_delayline", dl_layout), "tdc_vernier": ("tdc_vernier", vn_layout)}
TDCS = ("tdc_delayline", "tdc_vernier")
KIT_CDL = "kit/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"

# What each size fault must report, counted by hand from the netlists: (parameter, layout um,
# schematic um, how many devices). dinv6 is six unit inverters; the blocks' steps are in the
# flip-flop, of which the delay line holds 16 and the Vernier 24 (16 and 8 lead-in dummies).
# The decoder's step is inside the kit cell sg13g2_and2_1, compared once as a cell of its own
# (LVS keeps kit cells hierarchical), though the decoder holds one and2_1.
SIZE = {
    ("inverter", "w_step"): ("W", 1.0, 1.005, 6), ("inverter", "l_step"): ("L", 0.13, 0.135, 6),
    ("srff", "w_step"): ("W", 8.0, 8.005, 1), ("srff", "l_step"): ("L", 0.13, 0.135, 1),
    ("decoder", "w_step"): ("W", 0.74, 0.745, 1), ("decoder", "l_step"): ("L", 0.13, 0.135, 1),
    ("tdc_delayline", "w_step"): ("W", 8.0, 8.005, 16), ("tdc_delayline", "l_step"): ("L", 0.13, 0.135, 16),
    ("tdc_vernier", "w_step"): ("W", 8.0, 8.005, 24), ("tdc_vernier", "l_step"): ("L", 0.13, 0.135, 24),
}
# the two ports each swap exchanges in the .subckt line
SWAPPED = {"inverter": ("a", "y"), "srff": ("q", "qb"), "decoder": ("b0", "b1"),
           "tdc_delayline": ("start", "stop"), "tdc_vernier": ("q2", "q3")}


def _layout(design, cell_layouts, tdc_layouts) -> cellflow.CellResult:
    cell, _ = DESIGNS[design]
    return tdc_layouts[cell][0] if design in TDCS else cell_layouts[cell]


def write_cdl(design: str, res: cellflow.CellResult, out: Path, files: dict[str, Path]) -> Path:
    """The design's CDL as the layout flow writes it, from the patched copies in `files`
    ({repo path: copy}; the committed file where the fault patched none)."""
    cell, _ = DESIGNS[design]

    def pick(path: Path) -> Path:
        return files.get(str(Path(path).resolve().relative_to(faultlib.REPO)), Path(path))

    out.mkdir(parents=True, exist_ok=True)
    if design in TDCS:
        netlist = topflow.schematic(pick(res.schematic), cell, [pick(p) for p in tdc.CELL_NETLISTS],
                                    out / f"{cell}_schematic.sp")
        stdcells = True
    else:
        netlist, stdcells = pick(res.schematic), design == "decoder"
    path = out / f"{cell}.cdl"
    path.write_text(cdl.to_cdl(netlist, cell, stdcells=stdcells, stdcell_cdl=files.get(KIT_CDL)))
    return path


def _faults() -> dict[tuple[str, str], faultlib.Fault]:
    out = {}
    for design in DESIGNS:
        for name in FAULTS:
            out[design, name] = faultlib.read(faultlib.FAULTS_DIR / design / f"{name}.patch")
    return out


@pytest.fixture(scope="module")
def faulted(cell_layouts, tdc_layouts, tmp_path_factory):
    """{(design, fault): (LvsResult, CDL path)}: every fault's LVS on the unchanged layout."""
    jobs = {}
    for (design, name), fault in _faults().items():
        res = _layout(design, cell_layouts, tdc_layouts)
        d = tmp_path_factory.mktemp(f"{design}_{name}")
        path = write_cdl(design, res, d / "cdl", faultlib.apply_patch(fault, d / "copies"))
        jobs[design, name] = (res, path)

    def run(key):
        res, path = jobs[key]
        return lvs.run(res.gds, path, res.cell, cell=f"{res.cell}_fault_{key[1]}", options=("--no_simplify",))

    with ThreadPoolExecutor(max_workers=max(1, len(os.sched_getaffinity(0)))) as pool:
        done = dict(zip(jobs, pool.map(run, jobs)))
    return {k: (done[k], jobs[k][1]) for k in jobs}


def _shape(s: kdb.Shape) -> str:
    # a label by its string and place (the font of a kit PCell's label differs between copies)
    return f"text {s.text_string} {s.text_trans}" if s.is_text() else str(s.polygon)


def _cell_digest(gds: Path, cell: str) -> str:
    """Geometry of one cell and everything below it, whatever the cells are called."""
    ly = ports.read_layout(gds)
    memo = {}

    def digest(c: kdb.Cell) -> str:
        if c.cell_index() not in memo:
            items = []
            for li in ly.layer_indexes():
                items += [f"{ly.get_info(li)} {_shape(s)} {s.prop_id and s.properties()}"
                          for s in c.shapes(li).each()]
            items += [f"{digest(ly.cell(i.cell_index))} {i.cplx_trans} {i.a} {i.b} {i.na} {i.nb}"
                      for i in c.each_inst()]
            memo[c.cell_index()] = hashlib.sha256("\n".join(sorted(items)).encode()).hexdigest()
        return memo[c.cell_index()]
    return digest(ly.cell(cell))


@pytest.mark.parametrize("design", DESIGNS)
def test_layout_is_the_one_drc_passed(cell_layouts, tdc_layouts, design):
    """The faults change schematic copies only: the GDS they are compared with is the file the
    DRC of this session passed (the inverter cells: DRC-checked abutted in a row, whose copy of
    the cell has the same geometry)."""
    res = _layout(design, cell_layouts, tdc_layouts)
    if design == "inverter":
        row = cell_layouts["inv_row"]
        assert row["drc"].clean and cellflow.sha256(row["gds"]) == row["gds_sha256"]
        copy = f"{res.cell}_{row['cells'].index(res.cell)}"   # assemble.row's name of the copy
        assert _cell_digest(row["gds"], copy) == _cell_digest(res.gds, res.cell)
        assert _cell_digest(row["gds"], "dinv14_3") != _cell_digest(res.gds, res.cell)  # it tells cells apart
    else:
        assert res.drc.clean, res.drc.summary()
        assert cellflow.sha256(res.gds) == res.drc_gds_sha256


@pytest.mark.parametrize("design", DESIGNS)
def test_unpatched_schematic_matches(cell_layouts, tdc_layouts, design, tmp_path):
    """The same CDL writer without a patch writes the CDL the layout tests' LVS matched, with
    the layout's declared port order equal to the .SUBCKT line's."""
    res = _layout(design, cell_layouts, tdc_layouts)
    path = write_cdl(design, res, tmp_path, {})
    assert path.read_text() == res.cdl.read_text()
    assert res.lvs.match and res.lvs.ports_agree, res.lvs.summary()
    assert res.lvs.layout_ports == list(DESIGNS[design][1].PORTS if design != "inverter"
                                        else inv_layout.PORTS[res.cell])


@pytest.mark.parametrize("design", DESIGNS)
@pytest.mark.parametrize("fault", ("w_step", "l_step"))
def test_one_size_step_fails_on_the_stepped_devices_only(cell_layouts, tdc_layouts, faulted, design, fault):
    res, path = faulted[design, fault]
    committed = _layout(design, cell_layouts, tdc_layouts).cdl
    print(res.summary()[:3000])
    param, in_layout, in_schematic, count = SIZE[design, fault]
    assert not res.match and not res.log_says_match
    assert not (res.bad_nets or res.bad_devices or res.bad_pins), res.summary()[:3000]
    assert res.ports_agree
    assert (res.layout_nets, res.layout_devices) == (res.schematic_nets, res.schematic_devices)
    assert len(res.size_mismatches) == count
    for s in res.size_mismatches:
        assert (s.param, s.layout_value, s.schematic_value) == (param, pytest.approx(in_layout),
                                                                  pytest.approx(in_schematic)), str(s)
    # the devices named are the ones the patch stepped: a second count from the CDL itself
    named = sorted(s.schematic_device.upper() for s in res.size_mismatches)
    assert named == sorted(_stepped(path, committed, param))
    if design == "decoder":   # inside the kit cell, compared as a cell of its own
        assert {s.circuit.lower() for s in res.size_mismatches} == {"sg13g2_and2_1"}


def _stepped(path: Path, committed: Path, param: str) -> list[str]:
    """Devices to which the patched CDL (or the patched kit CDL copy it includes) gives another
    `param` than the committed one, named as LVS names them (without the M)."""
    inc = re.search(r'^\.INCLUDE "(.+)"', path.read_text(), re.M)
    if inc and Path(inc.group(1)) != faultlib.source(KIT_CDL):
        path, committed = Path(inc.group(1)), faultlib.source(KIT_CDL)
    key = re.compile(rf"\b{param}=(\S+)", re.I)
    out = []
    for new, old in zip(path.read_text().splitlines(), committed.read_text().splitlines()):
        if new != old and new[:1] == "M" and key.search(new).group(1) != key.search(old).group(1):
            out.append(new.split()[0][1:].upper())
    assert out, f"{path}: no device of another {param} than in {committed}"
    return out


@pytest.mark.parametrize("design", DESIGNS)
def test_swapped_ports_fail_on_port_order_only(cell_layouts, tdc_layouts, faulted, design):
    res, path = faulted[design, "ports_swapped"]
    print(res.summary())
    a, b = SWAPPED[design]
    layout = ports.read(_layout(design, cell_layouts, tdc_layouts).gds, DESIGNS[design][0])[1]
    swapped = [b if p == a else a if p == b else p for p in layout]
    assert not res.match and res.log_says_match   # the deck pairs pins by name: it passes
    assert not (res.bad_nets or res.bad_devices or res.bad_pins or res.size_mismatches or res.size_nets)
    assert (res.layout_ports, res.schematic_ports) == (layout, swapped)
    assert f"port order: layout ({' '.join(layout)}) vs schematic ({' '.join(swapped)})" in res.summary()


@pytest.mark.parametrize("design", DESIGNS)
def test_extracted_view_refuses_a_swapped_schematic(cell_layouts, tdc_layouts, design, tmp_path):
    """The extracted view takes the layout's order, and the post-layout flow refuses to write it
    when the schematic's differs (no extraction runs: the check comes first)."""
    res = _layout(design, cell_layouts, tdc_layouts)
    files = faultlib.apply_patch(faultlib.read(faultlib.FAULTS_DIR / design / "ports_swapped.patch"), tmp_path)
    (patched,) = files.values()
    probe = cellflow.CellResult(res.cell, res.gds, res.cdl, schematic=patched)
    with pytest.raises(tools.ToolError, match=r"declares the ports of .* the extracted view would not drop in"):
        cellflow.run_pex(probe)
    assert probe.pex is None and probe.netlist is None
    ordered = re.search(rf"^\.subckt {res.cell} (.*)$", res.netlist.read_text(), re.M | re.I).group(1).split()
    assert ordered == res.lvs.layout_ports   # the session's extracted view: the layout's order


# ---------------------------------------------------------------- edges of the port-order check
def _inverter_gds(tmp_path: Path, dsn=None, edit=None) -> Path:
    """The test inverter's GDS (tests/test_layout_lvs.py), optionally with its pin labels edited."""
    dsn = dsn or inverter.build()[0]
    ly, top = export.to_layout(dsn)
    if edit:
        for li in ly.layer_indexes():
            for s in list(top.shapes(li).each(kdb.Shapes.STexts)):
                edit(ly, s)
    path = tmp_path / "inverter.gds"
    ly.write(str(path))
    return path


CDL = Path(__file__).parent / "cases" / "layout" / "inverter.cdl"


def test_declared_order_is_read_from_the_pin_labels(tmp_path):
    cell, order = ports.read(_inverter_gds(tmp_path), "inverter")
    assert (cell, order) == ("inverter", list(inverter.PORTS))
    assert ports.subckt(CDL, "inverter") == ["a", "y", "vdd", "vss"]


def test_one_swapped_pair_of_the_test_inverter_fails(tmp_path):
    """Just past the check: the layout declares y a vdd vss, the CDL says a y vdd vss."""
    dsn, _ = inverter.build()
    export.declare_ports(dsn, ("y", "a", "vdd", "vss"))
    res = lvs.run(_inverter_gds(tmp_path, dsn), CDL, "inverter", cell="inv_swapped_order")
    print(res.summary())
    assert not res.match and res.log_says_match and not res.ports_agree
    assert not (res.bad_nets or res.bad_devices or res.bad_pins or res.size_mismatches)
    assert "port order: layout (y a vdd vss) vs schematic (a y vdd vss)" in res.summary()


def test_a_layout_without_a_declared_order_cannot_be_checked(tmp_path):
    dsn, _ = inverter.build()
    del dsn.port_order
    gds = _inverter_gds(tmp_path, dsn)
    with pytest.raises(tools.ToolError, match=r"has pins but declares no port order"):
        lvs.run(gds, CDL, "inverter", cell="inv_no_order")
    probe = cellflow.CellResult("inverter", gds, CDL, schematic=CDL)
    with pytest.raises(tools.ToolError, match=r"declares no port order"):
        cellflow.run_pex(probe)


def _set_index(net: str, value: str):
    def edit(ly, s):
        if s.text_string == net:
            s.prop_id = ly.properties_id({ports.PORT_ATTR: value})
    return edit


@pytest.mark.parametrize("net, value, message", [
    ("y", "0", r"declared twice over \(index 0: a, y"),       # two nets share an index
    ("vss", "7", r"leave out \[3\]"),                          # an index missing
    ("y", "one", r"port index 'one', not a number"),
])
def test_a_garbled_port_index_cannot_be_checked(tmp_path, net, value, message):
    with pytest.raises(tools.ToolError, match=message):
        lvs.run(_inverter_gds(tmp_path, edit=_set_index(net, value)), CDL, "inverter", cell="inv_bad_index")


def test_a_pin_label_without_an_index_cannot_be_checked(tmp_path):
    def drop_y(ly, s):
        if s.text_string == "y":
            s.prop_id = 0
    with pytest.raises(tools.ToolError, match=r"(leave out \[1\]|without a port index: y)"):
        ports.read(_inverter_gds(tmp_path, edit=drop_y), "inverter")


def test_one_net_with_two_indices_cannot_be_checked(tmp_path):
    dsn, _ = inverter.build()
    ly, top = export.to_layout(dsn)
    y = next(s for li in ly.layer_indexes() for s in top.shapes(li).each(kdb.Shapes.STexts) if s.text_string == "y")
    top.shapes(y.layer).insert(kdb.Text("y", y.text_trans), ly.properties_id({ports.PORT_ATTR: "4"}))
    ly.write(str(tmp_path / "two.gds"))
    with pytest.raises(tools.ToolError, match=r"y: indices \[1, 4\]"):
        ports.read(tmp_path / "two.gds", "inverter")


def test_writers_refuse_an_undeclared_or_unpinned_port():
    from overtake_tdc.layout.top import Top
    dsn, _ = inverter.build()
    export.declare_ports(dsn, ("a", "y", "vdd"))           # vss has a pin but no index
    with pytest.raises(export.ExportError, match="'vss' is not in the declared port list"):
        export.to_layout(dsn)
    export.declare_ports(dsn, ("a", "y", "vdd", "vss", "en"))  # en declared, never drawn
    with pytest.raises(export.ExportError, match=r"declared port\(s\) \['en'\] have no pin"):
        export.to_layout(dsn)
    with pytest.raises(export.ExportError, match="names each port once"):
        export.declare_ports(dsn, ("a", "a"))
    top = Top("blk", ("a", "y"))
    top.pin("a", "Metal2", 0, 0, 400, 200)
    with pytest.raises(ValueError, match="'z' is not in the declared port list"):
        top.pin("z", "Metal2", 0, 400, 400, 600)
    with pytest.raises(ValueError, match=r"declared port\(s\) \['y'\] have no pin"):
        top.write(Path("/nonexistent/blk.gds"))


def test_a_size_step_beside_an_open_still_names_the_open(tmp_path):
    """Nets the deck flags only for a device's size are told apart from connection errors by
    what hangs on them: with the output strap open as well, the open is still a bad net."""
    from overtake_tdc.layout import edit, technology
    dsn, parts = inverter.build(wn=1005)
    r12 = technology.load().grids["r12"]
    edit.drop(dsn, parts["y_strap"])
    dsn.route(grid=r12, mn=[[1, parts["gate_row"]], r12.mn.bottom_left(parts["pmos"].pins["D0"])])
    res = lvs.run(_inverter_gds(tmp_path, dsn), CDL, "inverter", cell="inv_open_wn5")
    print(res.summary())
    assert not res.match
    assert any(n.startswith("y/") or n.endswith("/Y") for n in res.bad_nets), res.bad_nets


# ---------------------------------------------------------------- a garbled LVS result
@pytest.fixture
def srff_run(cell_layouts, tmp_path):
    """A copy of the session's srff LVS run (log and .lvsdb) to garble."""
    r = cell_layouts["srff"].lvs
    log, db = tmp_path / "lvs.log", tmp_path / "srff.lvsdb"
    shutil.copy(r.log, log)
    shutil.copy(r.lvsdb, db)
    return log, db


def _fresh():
    return lvs.LvsResult("srff", False, False, top="srff", layout_ports=list(ff_layout.PORTS),
                         schematic_ports=list(ff_layout.PORTS))


def test_the_copied_run_reads_as_a_match(srff_run):
    log, db = srff_run
    res = lvs.judge(_fresh(), log, db)
    assert res.match and res.log_says_match and res.layout_devices == 29


def test_a_truncated_lvsdb_is_an_error(srff_run):
    log, db = srff_run
    text = db.read_text()
    db.write_text(text[: len(text) // 2])
    with pytest.raises(tools.ToolError, match=r"srff\.lvsdb does not read as an LVS database"):
        lvs.judge(_fresh(), log, db)


def test_an_lvsdb_without_its_cross_reference_is_an_error(srff_run):
    log, db = srff_run
    text = db.read_text()
    db.write_text(text[: text.index("\nZ(")] + "\n")   # Z(...): the cross-reference section
    with pytest.raises(tools.ToolError, match=r"holds no comparison of srff \(cross-reference missing\)"):
        lvs.judge(_fresh(), log, db)


@pytest.mark.parametrize("keep", ("none", "both"))
def test_a_log_without_one_verdict_is_an_error(srff_run, keep):
    log, db = srff_run
    lines = [l for l in log.read_text().splitlines() if "Netlists match" not in l]
    if keep == "both":
        lines += ["INFO : Congratulations! Netlists match.", "ERROR : Netlists don't match"]
    log.write_text("\n".join(lines))
    with pytest.raises(tools.ToolError, match=r"lvs\.log holds no verdict"):
        lvs.judge(_fresh(), log, db)
    log.unlink()
    with pytest.raises(tools.ToolError, match=r"lvs\.log is missing"):
        lvs.judge(_fresh(), log, db)


def test_a_cdl_without_the_top_subckt_is_an_error(tmp_path):
    bad = tmp_path / "other.cdl"
    bad.write_text(CDL.read_text().replace(".SUBCKT inverter", ".SUBCKT other"))
    with pytest.raises(tools.ToolError, match=r"0 '\.SUBCKT inverter' lines"):
        lvs.run(_inverter_gds(tmp_path), bad, "inverter", cell="inv_no_top")
