"""Planted faults in every layout (tests/cases/faults/<design>/*.py): each edit script, run on a
copy of the design's GDS, fails exactly the check its `target:` line names, for the reason it
plants, and the other check passes on the same copy.

* lvs:size, lvs:short, lvs:open -- the flow's LVS (cellflow.run_lvs: every device its own, W
  and L compared) names the device and W, shows the two nets merged, or one net split; the
  flow's DRC finds nothing in the copy.
* drc:<rule> -- the flow's DRC names that rule and no other, at the edit; LVS still matches.

How the DRC runs (the cost): the copies are checked in two runs of the flow's own DRC step
instead of one run each -- every cell-layout copy in one run of cellflow.run_drc (full deck,
extra rules), every TDC copy in one run of topflow.run_drc (the same with the antenna deck).
Each copy is placed as it is, unflattened, in a wrapper cell, 100 um from the next (five times
the latch-up distance of 20 um, the farthest reach of the deck's distance rules on the layers
drawn here; no net joins two copies). Nothing of the deck is cut. The deck reports
a violation in the cell that holds it, so each marker is laid to its copy by its cell: the
copy's own top cell or a cell only that copy places (an edited private copy); a marker in a
cell two copies share, or in the wrapper, fails the test. Measured on one core: the eight TDC
copies in one run 172 s, each alone 57-90 s (590 s for the eight); the twelve cell copies in
one run 64 s, each alone 15-36 s. Each copy alone gave the same verdict as in the wrapper.
"""
from __future__ import annotations

import dataclasses
import hashlib
import importlib.util
import os
import re
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as kdb
import pytest

import faultlib
from cells.decoder import layout as dec_layout
from cells.inverter import layout as inv_layout
from cells.srff import layout as ff_layout
from overtake_tdc import runner
from overtake_tdc.layout import cellflow, drc, rules, tools, topflow
from tdc_delayline import layout as dl_layout
from tdc_vernier import layout as vn_layout

# test workers (make test): the layout flow: one worker writes build/layout/ (cells and TDCs)
pytestmark = pytest.mark.xdist_group("layout")

# design folder -> (the flow's GDS and CDL of it, the kind of DRC it signs off with)
DESIGNS = {
    "inverter": (lambda: cellflow.prepare(inv_layout.build("dinv6"), inv_layout.NETLIST, "dinv6"), "cells"),
    "srff": (lambda: cellflow.prepare(ff_layout.build(), ff_layout.NETLIST, ff_layout.CELL), "cells"),
    "decoder": (lambda: cellflow.prepare(dec_layout.build(), dec_layout.NETLIST, dec_layout.CELL, stdcells=True),
                "cells"),
    "tdc_delayline": (lambda: topflow.prepare(dl_layout.build()[0], dl_layout.NETLIST, dl_layout.CELL), "tdcs"),
    "tdc_vernier": (lambda: topflow.prepare(vn_layout.build()[0], vn_layout.NETLIST, vn_layout.CELL), "tdcs"),
}
SIGNOFF_DRC = {"cells": cellflow.run_drc, "tdcs": topflow.run_drc}
NAMES = ("missized", "short", "open", "spacing")
APART = 100_000  # nm between copies in a wrapper


@dataclasses.dataclass(frozen=True)
class Size:          # lvs:size -- one device pair differs in one parameter
    device: str      # the schematic device's name (regular expression)
    param: str
    layout: float    # um
    schematic: float


@dataclasses.dataclass(frozen=True)
class Short:         # lvs:short -- two nets of the schematic are one net in the layout
    nets: frozenset


@dataclasses.dataclass(frozen=True)
class Open:          # lvs:open -- one net of the schematic is two nets in the layout
    net: str


EXPECT = {
    "inverter/missized.py": Size(r"\d+_N", "W", 1.005, 1.0),       # one of the six unit nmos
    "inverter/short.py": Short(frozenset({"a", "y"})),
    "inverter/open.py": Open("y"),
    "srff/missized.py": Size("M3", "W", 2.005, 2.0),
    "srff/short.py": Short(frozenset({"sm", "sp"})),
    "srff/open.py": Open("x"),
    "decoder/missized.py": Size("N1", "W", 0.745, 0.74),           # the kit nand2's MN1, gate B
    "decoder/short.py": Short(frozenset({"t2", "t3"})),
    "decoder/open.py": Open("fa1_g"),
    "tdc_delayline/missized.py": Size(r"A5_\d+_N", "W", 1.005, 1.0),  # line A stage 5
    "tdc_delayline/short.py": Short(frozenset({"a5", "b5"})),
    "tdc_delayline/open.py": Open("a5"),
    "tdc_vernier/missized.py": Size(r"S5B_\d+_N", "W", 1.005, 1.0),   # START stage 5, inverter b
    "tdc_vernier/short.py": Short(frozenset({"s5", "sb5"})),
    "tdc_vernier/open.py": Open("s5"),
}


@dataclasses.dataclass
class Copy:
    fault: faultlib.Fault
    base: cellflow.CellResult
    gds: Path
    edit: str                     # what the script says it changed
    name: str                     # its top cell in the DRC wrapper
    changed: set[str]             # cells besides the top whose content differs from the base's
    edit_box: kdb.DBox | None     # where the top cell's own shapes differ from the base's (um)
    insts_changed: bool           # the top cell places other cells than the base's
    lvs: object = None
    drc: dict = dataclasses.field(default_factory=dict)   # rule -> [(cell, marker box)] of this copy


def _digest(layout: kdb.Layout, cell: kdb.Cell) -> str:
    """Content of one cell: its shapes per layer and its placements (by cell name)."""
    parts = []
    for li in layout.layer_indexes():
        shapes = sorted(str(s) for s in cell.shapes(li).each())
        if shapes:
            parts.append(f"{layout.get_info(li)}: " + ";".join(shapes))
    parts += sorted(f"{i.cell.name} {i.dcplx_trans} {i.a} {i.b} {i.na} {i.nb}" for i in cell.each_inst())
    return hashlib.sha256("\n".join(parts).encode()).hexdigest()


def _load_script(fault: faultlib.Fault):
    spec = importlib.util.spec_from_file_location(f"fault_{fault.design}_{fault.path.stem}", fault.path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    if not callable(getattr(mod, "apply", None)):
        raise faultlib.FaultFileError(f"{fault.path}: defines no apply(layout, top)")
    return mod


def _top_difference(base: kdb.Layout, copy: kdb.Layout, top: str) -> tuple[kdb.DBox | None, bool]:
    """Where the top cell's own shapes differ (um), and whether its placements differ."""
    b, c = base.cell(top), copy.cell(top)
    box = kdb.Box()
    for li in copy.layer_indexes():
        info = copy.get_info(li)
        bi = base.find_layer(info)
        old = kdb.Region(b.shapes(bi)) if bi is not None else kdb.Region()
        box += (kdb.Region(c.shapes(li)) ^ old).bbox()
    insts = lambda ly, cell: sorted(f"{i.cell.name} {i.dcplx_trans}" for i in cell.each_inst())  # noqa: E731
    return (box.to_dtype(copy.dbu) if not box.empty() else None), insts(base, b) != insts(copy, c)


def _make_copy(fault: faultlib.Fault, base: cellflow.CellResult, folder: Path) -> Copy:
    """The design's GDS copied, the script applied to the copy, the copy written next to it."""
    folder.mkdir(parents=True, exist_ok=True)
    src = folder / f"{fault.path.stem}.orig.gds"
    shutil.copyfile(base.gds, src)
    ly = kdb.Layout()
    ly.read(str(src))
    edit = _load_script(fault).apply(ly, ly.cell(base.cell))
    if not isinstance(edit, str) or not edit:
        raise faultlib.FaultFileError(f"{fault.path}: apply() must return what it changed")
    out = folder / f"{fault.path.stem}.gds"
    ly.write(str(out))
    orig = kdb.Layout()
    orig.read(str(src))
    changed = {c.name for c in orig.each_cell() if c.name != base.cell
               and (ly.cell(c.name) is None or _digest(orig, c) != _digest(ly, ly.cell(c.name)))}
    box, insts = _top_difference(orig, ly, base.cell)
    return Copy(fault, base, out, edit, f"{fault.design}__{fault.path.stem}", changed, box, insts)


def _wrapper(copies: list[Copy], path: Path, top: str) -> kdb.Layout:
    """One layout placing every copy as it is, APART from the next. A cell that two copies
    both hold under one name is placed once if its content is the same, else renamed."""
    w = kdb.Layout()
    w.dbu = 0.001
    wrap = w.create_cell(top)
    known: dict[str, str] = {}
    y = 0
    for cp in copies:
        ly = kdb.Layout()
        # reading rebuilds kit PCells, not thread-safe: the two wrappers and the LVS runs'
        # port reads are made side by side (tools.GDS_READ_LOCK). Read without the lock, the
        # cells' wrapper held inverter copies whose geometry was not their files' (DRC then
        # found Gat.d, Act.d and Cnt.g in all four, and the four tests failed).
        with tools.GDS_READ_LOCK:
            ly.read(str(cp.gds))
        if ly.dbu != w.dbu:
            raise ValueError(f"{cp.gds}: database unit {ly.dbu}, not {w.dbu}")
        for ci in ly.each_cell_bottom_up():          # children first: a renamed child changes its parents
            c = ly.cell(ci)
            if c.name == cp.base.cell:
                c.name = cp.name
                continue
            d = _digest(ly, c)
            if known.setdefault(c.name, d) != d:
                c.name = f"{cp.name}__{c.name}"
                known[c.name] = d
        tmp = cp.gds.with_suffix(".wrap.gds")
        ly.write(str(tmp))
        opt = kdb.LoadLayoutOptions()
        opt.cell_conflict_resolution = kdb.LoadLayoutOptions.SkipNewCell   # same name: same content (above)
        with tools.GDS_READ_LOCK:
            w.read(str(tmp), opt)
        cell = w.cell(cp.name)
        bb = cell.bbox()
        wrap.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(-bb.left, y - bb.bottom)))
        y += bb.height() + APART
    if [c.name for c in w.top_cells()] != [top]:
        raise ValueError(f"wrapper {top}: more than one top cell")
    w.write(str(path))
    return w


def _owners(w: kdb.Layout, copies: list[Copy]) -> dict[str, set[str]]:
    """cell name -> the copies that hold it"""
    out: dict[str, set[str]] = {}
    for cp in copies:
        top = w.cell(cp.name)
        for ci in [top.cell_index(), *top.called_cells()]:
            out.setdefault(w.cell(ci).name, set()).add(cp.name)
    return out


def _lvs_chain(copies: list[Copy], times: dict) -> None:
    """The flow's LVS of each copy of one design, one after the other (they share its run
    folder; each result is moved beside its copy)."""
    for cp in copies:
        res = dataclasses.replace(cp.base, gds=cp.gds, lvs=None)
        cellflow.run_lvs(res)
        d = res.lvs.lvsdb.parent
        dest = cp.gds.parent / f"{cp.fault.path.stem}.lvs"
        shutil.move(str(d), str(dest))
        cp.lvs = dataclasses.replace(res.lvs, lvsdb=dest / res.lvs.lvsdb.name, log=dest / res.lvs.log.name)
        times[f"lvs {cp.fault.name}"] = res.lvs.seconds


def _attribute(res: drc.DrcResult, owners: dict[str, set[str]], copies: list[Copy], unplaced: list) -> None:
    """Each marker to the one copy that holds its cell; the others to `unplaced`."""
    by_name = {cp.name: cp for cp in copies}
    for rule, cells in res.marker_cells.items():
        for cell, box in zip(cells, res.markers[rule]):
            who = owners.get(cell, set())
            if len(who) == 1:
                by_name[next(iter(who))].drc.setdefault(rule, []).append((cell, box))
            else:
                unplaced.append((rule, cell, box, sorted(who)))


def _drc_run(kind: str, copies: list[Copy], root: Path, runs: dict, unplaced: list) -> None:
    top = f"fault_copies_{kind}"
    gds = root / f"{top}.gds"
    w = _wrapper(copies, gds, top)
    res = cellflow.CellResult(top, gds, Path("-"))
    SIGNOFF_DRC[kind](res)
    _attribute(res.drc, _owners(w, copies), copies, unplaced)
    runs[kind] = res.drc


@pytest.fixture(scope="module")
def checked(tmp_path_factory):
    """Every layout fault applied to its own copy; LVS of each copy, DRC of all copies."""
    root = tmp_path_factory.mktemp("layout_faults")
    times: dict[str, float] = {}
    unplaced: list = []
    runs: dict[str, drc.DrcResult] = {}
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(runner, "BUILD", root / "build")       # the flows' run folders: private
        t0 = time.monotonic()
        bases = {}
        for design, (prepare, _) in DESIGNS.items():
            t = time.monotonic()
            bases[design] = prepare()
            times[f"build {design}"] = time.monotonic() - t
        copies = []
        for fault in (f for f in faultlib.load_all() if f.kind == "layout"):
            t = time.monotonic()
            copies.append(_make_copy(fault, bases[fault.design], root / "copies" / fault.design))
            times[f"edit {fault.name}"] = time.monotonic() - t
        kinds = {k: [c for c in copies if DESIGNS[c.fault.design][1] == k] for k in SIGNOFF_DRC}
        tasks = [lambda k=k, cs=cs: _drc_run(k, cs, root, runs, unplaced) for k, cs in sorted(kinds.items(), reverse=True)]
        tasks += [lambda d=d: _lvs_chain([c for c in copies if c.fault.design == d], times) for d in DESIGNS]
        with ThreadPoolExecutor(max_workers=max(1, len(os.sched_getaffinity(0)))) as pool:
            for f in [pool.submit(t) for t in tasks]:
                f.result()
        times.update({f"drc {k} ({len(kinds[k])} copies)": r.seconds for k, r in runs.items()})
        times["wall"] = time.monotonic() - t0
    print("\n".join(f"{k}: {v:.1f} s" for k, v in times.items()))
    return {c.fault.name: c for c in copies}, unplaced, runs


def _layout_faults() -> list[str]:
    return [f.name for f in faultlib.load_all() if f.kind == "layout"]


def test_every_layout_has_its_four_faults():
    """Each design folder holds the four layout faults, each aiming at the check of its name."""
    found = {f.name: f for f in faultlib.load_all() if f.kind == "layout"}
    for design in DESIGNS:
        for name in NAMES:
            f = found.get(f"{design}/{name}.py")
            assert f is not None, f"missing tests/cases/faults/{design}/{name}.py"
            want = {"missized": "lvs:size", "short": "lvs:short", "open": "lvs:open"}.get(name, "drc:")
            assert f.target.startswith(want), (f.name, f.target)
    assert set(found) == {f"{d}/{n}.py" for d in DESIGNS for n in NAMES}, sorted(found)
    assert {n for n in found if not n.endswith("spacing.py")} == set(EXPECT)


@pytest.mark.parametrize("name", _layout_faults())
def test_fault_fails_its_target_only(checked, name):
    copies, _, _ = checked
    cp = copies[name]
    print(cp.edit)
    res = cp.lvs
    print(res.summary())
    found = {rule: len(m) for rule, m in cp.drc.items()}
    print(f"DRC markers in the copy: {found or 'none'}")
    check, what = cp.fault.target.split(":")
    if DESIGNS[cp.fault.design][1] == "tdcs":
        # one instance edited: every cell the base holds is as it was, but the top
        assert not cp.changed, f"{name} edits shared cells in place: {sorted(cp.changed)}"
    if check == "drc":
        assert res.match and res.log_says_match, res.summary()
        assert set(found) == {what}, f"{name}: DRC found {found}, expected {what} alone"
        assert cp.edit_box is not None and not cp.insts_changed, "a spacing fault adds a shape at the top"
        reach = rules.RULES.get(what, 1000) / 1000 + 0.01
        for cell, box in cp.drc[what]:
            assert cell == cp.name, (cell, box)
            assert box.overlaps(cp.edit_box.enlarged(reach, reach)), f"{what} marker {box} away from the edit {cp.edit_box}"
        return
    assert not found, f"{name}: the LVS fault trips DRC: {found}"
    assert not res.match and not res.log_says_match, res.summary()
    exp = EXPECT[name]
    if isinstance(exp, Size):
        assert (res.layout_nets, res.layout_devices) == (res.schematic_nets, res.schematic_devices), res.summary()
        (s,) = res.size_mismatches
        assert re.fullmatch(exp.device, s.schematic_device) and s.param == exp.param, str(s)
        assert s.layout_value == pytest.approx(exp.layout) and s.schematic_value == pytest.approx(exp.schematic), str(s)
        return
    assert not res.size_mismatches, res.summary()
    layout_names = [n.split("/")[0] for n in res.bad_nets]
    if isinstance(exp, Short):
        assert res.layout_nets == res.schematic_nets - 1, res.summary()
        assert any(set(n.split(",")) == exp.nets for n in layout_names), res.bad_nets
    else:
        assert res.layout_nets == res.schematic_nets + 1, res.summary()
        assert exp.net in layout_names, res.bad_nets


def test_every_marker_belongs_to_one_copy(checked):
    """No violation in a cell that copies share (it would be in every copy) or in the wrapper."""
    _, unplaced, _ = checked
    assert not unplaced, unplaced


def test_copies_ran_the_signoff_decks(checked):
    """The DRC of the copies is the flow's: full deck with extra rules, antenna rules for the
    TDCs only, no density."""
    _, _, runs = checked
    for kind, res in runs.items():
        print(res.summary())
        assert {"M1.b", "M2.b", "M3.b", "Gat.c", "Act.c", "Cnt.f", "M2.d"} <= res.rules, kind
        assert any(r.startswith("Ant.") for r in res.rules) == (kind == "tdcs"), kind
        assert not {"M1.j", "M1.k"} & res.rules, kind      # the density deck (Metal1 density) did not run


def _cell_gds(path: Path, top: str, boxes: dict[str, list[tuple[int, int, int, int]]]) -> Copy:
    """A small GDS: top places the given cells (each one Metal1 box list) side by side."""
    ly = kdb.Layout()
    t = ly.create_cell(top)
    for k, (name, bl) in enumerate(boxes.items()):
        c = ly.create_cell(name)
        for b in bl:
            c.shapes(ly.layer(8, 0)).insert(kdb.Box(*b))
        t.insert(kdb.CellInstArray(c.cell_index(), kdb.Trans(k * 5000, 0)))
    ly.write(str(path))
    base = cellflow.CellResult(top, path, Path("-"))
    fault = faultlib.Fault(path, "inverter", "lvs:open", "-")
    return Copy(fault, base, path, "-", f"c_{path.stem}", set(), None, False)


def test_wrapper_keeps_shared_cells_once_and_lays_markers_to_their_copy(tmp_path):
    """Two copies: a cell both hold unchanged is placed once (shared), a cell of the same name
    but other content is renamed (its copy's own), a new cell is its copy's own; a marker is
    laid to the copy owning its cell, one in a shared cell or the wrapper to no copy."""
    a = _cell_gds(tmp_path / "a.gds", "blk", {"shared": [(0, 0, 300, 300)], "edited": [(0, 0, 300, 300)]})
    b = _cell_gds(tmp_path / "b.gds", "blk", {"shared": [(0, 0, 300, 300)], "edited": [(0, 0, 305, 300)],
                                               "private": [(0, 0, 400, 400)]})
    w = _wrapper([a, b], tmp_path / "w.gds", "wrap")
    names = {c.name for c in w.each_cell()}
    assert names == {"wrap", "c_a", "c_b", "shared", "edited", "c_b__edited", "private"}, names
    owners = _owners(w, [a, b])
    assert owners["shared"] == {"c_a", "c_b"} and owners["c_b__edited"] == {"c_b"} and owners["private"] == {"c_b"}
    box = kdb.DBox(0, 0, 0.1, 0.1)
    res = drc.DrcResult("wrap", {"M1.b": 4}, {"M1.b"}, {"M1.b": [box] * 4},
                        {"M1.b": ["c_a", "private", "shared", "wrap"]})
    unplaced: list = []
    _attribute(res, owners, [a, b], unplaced)
    assert [c for c, _ in a.drc["M1.b"]] == ["c_a"] and [c for c, _ in b.drc["M1.b"]] == ["private"]
    assert [(u[1], u[3]) for u in unplaced] == [("shared", ["c_a", "c_b"]), ("wrap", [])]
