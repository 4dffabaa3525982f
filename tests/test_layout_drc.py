"""DRC with the kit's full deck: the inverter and the routing grids are clean; a Metal1 gap
cut 10 nm below minimum is caught as M1.b at that gap and nowhere else; Metal1 and Metal2
bars one grid step under their minimum width fail M1.a/M2.a there, at the minimum they pass;
a missing or garbled report is an error naming it."""
import klayout.db as kdb
import klayout.rdb as krdb
import laygo2.object as lo
import pytest

from overtake_tdc import runner
from overtake_tdc.layout import drc, export, inverter, rules, technology, tools
from overtake_tdc.layout.grids import COL, ROW, TRACK0

# test workers (make test): the layout flow: one worker writes build/layout/ (cells and TDCs)
pytestmark = pytest.mark.xdist_group("layout")


def _gds(dsn, tag):
    return export.write_gds(dsn, runner.BUILD / "layout" / tag / f"{dsn.cellname}.gds")


def test_inverter_is_clean_on_the_full_deck():
    dsn, _ = inverter.build()
    res = drc.run(_gds(dsn, "inverter"), "inverter", cell="inverter")
    print(res.summary())
    assert res.clean, res.summary()
    # main and extra rules both ran (M1.b is a main rule, M1.d and Gat.c extra ones);
    # density did not (a lone block would fail it).
    assert {"M1.b", "Cnt.a", "M1.d", "Gat.c", "pSD.j"} <= res.rules
    assert not any(r.startswith(("M1.j", "M1Fil")) for r in res.violations)


def test_metal1_gap_below_minimum_fails_as_m1b_there():
    dsn, parts = inverter.build()
    space = rules.rule("M1.b")
    y0, y1 = (parts["gate_row"] - 1) * ROW, (parts["gate_row"] + 1) * ROW
    strap_right = TRACK0 + COL + technology.load().grids["r12"].vwidth[0] // 2
    # probe 1: 10 nm closer than M1.b to the output strap (the fault)
    bad_x0 = strap_right + space - 10
    dsn.append(lo.Rect(xy=[[bad_x0, y0], [bad_x0 + 300, y1]], layer=["Metal1", "drawing"]))
    # probe 2: exactly M1.b from the gate pad on the other side (must pass)
    pad_left = TRACK0 - 150
    dsn.append(lo.Rect(xy=[[pad_left - space - 300, y0], [pad_left - space, y1]], layer=["Metal1", "drawing"]))
    res = drc.run(_gds(dsn, "inv_m1_space"), "inverter", cell="inv_m1_space")
    print(res.summary())
    assert set(res.violations) == {"M1.b"}, res.summary()
    # every marker sits in the 170 nm gap, none at the legal 180 nm one
    for box in res.markers["M1.b"]:
        assert strap_right / 1000 - 0.001 <= box.left and box.right <= bad_x0 / 1000 + 0.001, box
        assert box.bottom < y1 / 1000 and box.top > y0 / 1000, box  # beside the probe


def test_width_one_grid_step_below_minimum_fails_there():
    """A second rule kind: Metal1 and Metal2 bars beside the inverter, each once at its minimum
    width (M1.a, M2.a: must pass) and once one grid step (5 nm) narrower (must fail, there)."""
    dsn, _ = inverter.build()
    step = rules.rule("grid")
    x0 = 6 * COL                        # right of the cell, clear of its shapes
    probes = {}
    for k, (layer, name) in enumerate((("Metal1", "M1.a"), ("Metal2", "M2.a"))):
        w = rules.rule(name)
        for j, width in enumerate((w, w - step)):
            x = x0 + (2 * k + j) * 1500
            dsn.append(lo.Rect(xy=[[x, 0], [x + width, 2000]], layer=[layer, "drawing"]))
            probes[(name, width)] = (x, x + width)
    res = drc.run(_gds(dsn, "inv_width"), "inverter", cell="inv_width")
    print(res.summary())
    assert set(res.violations) == {"M1.a", "M2.a"}, res.summary()
    for name in ("M1.a", "M2.a"):
        bad_x0, bad_x1 = probes[(name, rules.rule(name) - step)]
        assert res.markers[name], name
        for box in res.markers[name]:       # on the narrow bar, none on the one at minimum
            assert bad_x0 / 1000 - 0.001 <= box.left and box.right <= bad_x1 / 1000 + 0.001, (name, box)


def test_routing_grids_are_correct_by_construction():
    """Every track of r12/r23 filled, with a via12 and a via23 stacked at every crossing."""
    tech = technology.load()
    r12, r23 = tech.grids["r12"], tech.grids["r23"]
    dsn = lo.Design(name="grids", libname="t")
    cols, rows = 5, 7
    for c in range(cols):
        dsn.route(grid=r12, mn=[[c, 0], [c, rows - 1]])
        dsn.route(grid=r23, mn=[[c, 0], [c, rows - 1]])
        for r in range(rows):
            dsn.via(grid=r12, mn=[c, r])
            dsn.via(grid=r23, mn=[c, r])
    for r in range(rows):
        dsn.route(grid=r12, mn=[[0, r], [cols - 1, r]])
    # templates beside it: multi-finger devices abutted, mirrored about y, with tap rows
    pg = tech.grids["placement"]
    x = cols + 1
    ptap = tech.templates["ptap"].generate(name="PT", shape=[9, 1])
    dsn.place(ptap, pg, [x, 0])
    row_n = 2
    for k, (nf, tr) in enumerate([(1, "R0"), (2, "R0"), (3, "MY")]):
        n = tech.templates["nmos"].generate(name=f"N{k}", params=dict(w=nf * 600, nf=nf), transform=tr)
        p = tech.templates["pmos"].generate(name=f"P{k}", params=dict(w=nf * 800, nf=nf),
                                            transform="MX" if tr == "R0" else "R180")
        w = pg.mn.width(n)
        mx = x + (w if tr == "MY" else 0)
        gate_row = row_n + pg.mn.height(n)
        dsn.place(n, pg, [mx, row_n])
        dsn.place(p, pg, [mx, gate_row + pg.mn.height(p)])
        x += w
    ntap = tech.templates["ntap"].generate(name="NT", shape=[9, 1], transform="MX")
    dsn.place(ntap, pg, [cols + 1, gate_row + pg.mn.height(p) + 2])
    res = drc.run(_gds(dsn, "grids"), "grids", cell="grids")
    print(res.summary())
    assert res.clean, res.summary()


def test_missing_layout_and_broken_input_are_clear_errors(tmp_path, monkeypatch):
    from overtake_tdc.layout import tools
    with pytest.raises(tools.ToolError, match="no layout at"):
        drc.run(tmp_path / "none.gds")
    junk = tmp_path / "junk.gds"
    junk.write_bytes(b"not a gds file")
    with pytest.raises(tools.ToolError, match=r"junk\.gds.*read .*drc\.log"):
        drc.run(junk, cell="junk_drc")
    monkeypatch.setattr(tools, "EDA_PYTHON", tmp_path / "no" / "python")
    with pytest.raises(tools.ToolError, match=r"needs .*no/python.*TDC_EDA_PYTHON"):
        drc.run(junk, cell="junk_drc")


def _fake_drc(monkeypatch, report, exit_code=0):
    """drc.run with the kit's script replaced: it writes `report` (None: nothing, str: these
    bytes, a callable: the report it saves at the path) as x_x_full.lyrdb and exits."""
    def fake_run(cmd, cwd, log_name, stdin=None):
        (cwd / log_name).write_text("fake DRC run\n")
        path = cwd / "x_x_full.lyrdb"
        if callable(report):
            report(path)
        elif report is not None:
            path.write_text(report)
        return tools.Run(exit_code, cwd / log_name, 0.1)
    monkeypatch.setattr(tools, "run", fake_run)
    monkeypatch.setattr(tools, "need", lambda program, what: str(program))


def _report(path, violations=0):
    """A well-formed report of one rule, M1.b, with `violations` markers."""
    db = krdb.ReportDatabase("drc")
    cat = db.create_category("M1.b")
    cell = db.create_cell("x")
    for k in range(violations):
        db.create_item(cell.rdb_id(), cat.rdb_id()).add_value(kdb.DBox(k, 0, k + 0.1, 0.1))
    db.save(str(path))


def test_drc_report_missing_or_garbled_is_a_clear_error(tmp_path, monkeypatch, build_dir):
    """The verdict comes from the report: a run that leaves none, or one that cannot be read
    (empty, not a report, cut short, no rule in it), fails naming the report file; a readable
    report is read as it says (clean, or one M1.b marker)."""
    gds = tmp_path / "x.gds"
    ly = kdb.Layout()
    ly.create_cell("x")
    ly.write(str(gds))
    _fake_drc(monkeypatch, _report)
    res = drc.run(gds, "x", cell="x")
    assert res.clean and res.rules == {"M1.b"}, res.summary()
    _fake_drc(monkeypatch, lambda p: _report(p, 1), exit_code=1)
    res = drc.run(gds, "x", cell="x")
    assert res.violations == {"M1.b": 1} and res.marker_cells == {"M1.b": ["x"]}, res.summary()
    cut = '<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n <categories>\n  <category>\n'
    for bad in (None, "", "not a report", cut, "<report-database></report-database>"):
        _fake_drc(monkeypatch, bad)
        with pytest.raises(tools.ToolError, match=r"x_x_full\.lyrdb") as err:
            drc.run(gds, "x", cell="x")
        print(repr(bad)[:30], "->", err.value)
    with pytest.raises(tools.ToolError, match=r"none\.lyrdb is missing"):
        drc.read_report(tmp_path / "none.lyrdb")
    (tmp_path / "cut.lyrdb").write_text(cut)
    with pytest.raises(tools.ToolError, match=r"cut\.lyrdb cannot be read"):
        drc.read_report(tmp_path / "cut.lyrdb")
