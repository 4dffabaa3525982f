"""DRC with the kit's full deck: the inverter and the routing grids are clean; a Metal1 gap
cut 10 nm below minimum is caught as M1.b at that gap and nowhere else; Metal1 and Metal2
bars one grid step under their minimum width fail M1.a/M2.a there, at the minimum they pass."""
import laygo2.object as lo
import pytest

from overtake_tdc import runner
from overtake_tdc.layout import drc, export, inverter, rules, technology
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
