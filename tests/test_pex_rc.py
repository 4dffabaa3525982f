"""The RC view (overtake_tdc/layout/pex_rc.py) of every cell and both TDCs: each capacitance
counted once (total and per probed net within pex_rc.TOLERANCE of the C-only view), every port
and probed net named, every net labelled at one place; and the errors a missing tool or a
missing or garbled file must give. Planted copies sit just past each limit on either side."""
import functools
import os
import re
from concurrent.futures import ThreadPoolExecutor

import klayout.db as kdb
import pytest

from overtake_tdc import tdc_postlayout
from overtake_tdc.layout import cellflow, pex, pex_rc, tools
from tdc_delayline import bench as dl_bench
from tdc_delayline import layout as dl_layout
from tdc_vernier import bench as vn_bench

pytestmark = pytest.mark.xdist_group("layout")

TOL = pex_rc.TOLERANCE
CELLS = ("dinv_unit", "dinv6", "dinv14", "gload_unit", "srff", "therm2bin")
BENCHES = {"tdc_delayline": dl_bench, "tdc_vernier": vn_bench}


@pytest.fixture(scope="module")
def views(cell_layouts, tdc_layouts):
    """{name: CellResult} with both extracted views, the RC ones made here from the session's
    C-only extraction (the TDCs with their layout plan's probes)."""
    out = {c: cell_layouts[c] for c in CELLS}
    out.update({b: r for b, (r, _) in tdc_layouts.items()})
    probes = {b: getattr(plan, "probes", None) for b, (_, plan) in tdc_layouts.items()}
    with ThreadPoolExecutor(max_workers=max(1, len(os.sched_getaffinity(0)))) as pool:
        for f in [pool.submit(cellflow.run_pex_rc, r, probes.get(n)) for n, r in out.items()]:
            f.result()
    return out


def probed(name: str, res) -> list[str]:
    """The nets a bench reads on the view: a TDC's flip-flop inputs and clocks, a cell's ports."""
    if name in BENCHES:
        d = BENCHES[name].design()
        aliases = set(dl_plan_probes()) if name == "tdc_delayline" else set()
        return sorted({n for p in d.flop_inputs for n in p} | set(d.flop_clocks) | aliases)
    return list(res.rc.ports)


# ------------------------------------------------------------------ capacitance counted once
@pytest.mark.parametrize("name", CELLS + tuple(BENCHES))
def test_rc_view_counts_capacitance_once(views, name):
    res = views[name]
    print(res.rc.summary())
    assert res.rc.resistors > 0 and res.rc.devices == res.pex.devices
    problems = pex_rc.check_counted_once(res.rc_netlist, res.netlist, name, probed(name, res))
    assert not problems, problems


@pytest.mark.parametrize("name", ("tdc_delayline", "tdc_vernier"))
def test_magic_own_rc_netlist_double_counts(views, name):
    """Magic's own RC netlist, the view the module replaces, fails the same check."""
    res = views[name]
    problems = pex_rc.check_counted_once(res.rc.raw, res.netlist, name)
    print(problems)
    assert problems and problems[0].startswith("total")
    assert res.rc.raw_total_f > 1.3 * res.pex.total_cap_f


def _scaled(src, dst, factor, only=None):
    """A copy whose capacitors are multiplied by `factor` (all, or those of lines `only` picks)."""
    lines = []
    for line in src.read_text().splitlines():
        m = re.match(r"^(C\S*\s+\S+\s+\S+\s+)(\S+)$", line)
        if m and (only is None or only(line)):
            line = f"{m.group(1)}{pex.value(m.group(2)) * factor:.9e}"
        lines.append(line)
    dst.write_text("\n".join(lines) + "\n")
    return dst


@pytest.mark.parametrize("factor,ok", [(1 - 1.01 * TOL, False), (1 - 0.99 * TOL, True),
                                       (1 + 0.99 * TOL, True), (1 + 1.01 * TOL, False)])
def test_total_gate_edges(views, tmp_path, factor, ok):
    res = views["tdc_delayline"]
    copy = _scaled(res.rc_netlist, tmp_path / "rc.sp", factor)
    problems = pex_rc.check_counted_once(copy, res.netlist, "tdc_delayline")
    assert (not problems) == ok, problems


@pytest.mark.parametrize("factor,ok", [(1 - 1.01 * TOL, False), (1 - 0.99 * TOL, True),
                                       (1 + 0.99 * TOL, True), (1 + 1.01 * TOL, False)])
def test_per_net_gate_edges(views, tmp_path, factor, ok):
    """Only the clock's capacitors scaled: the total moves less than the clock's share."""
    res = views["tdc_delayline"]
    on_clk = lambda line: any(pex_rc.net_of(n) == "clk" for n in line.split()[1:3])  # noqa: E731
    copy = _scaled(res.rc_netlist, tmp_path / "rc.sp", factor, on_clk)
    problems = pex_rc.check_counted_once(copy, res.netlist, "tdc_delayline", ["clk", "a5"])
    assert (not problems) == ok, problems
    if not ok:
        assert all(p.startswith("net clk") for p in problems), problems


# ------------------------------------------------------------------ names
@pytest.mark.parametrize("name", CELLS + tuple(BENCHES))
def test_every_port_and_probed_net_named(views, name):
    res = views[name]
    assert not pex_rc.check_names(res.rc_netlist, name, probed(name, res) + res.rc.ports)
    assert pex.parse_netlist(res.rc_netlist, name)[0] == pex.parse_netlist(res.netlist, name)[0]


def test_delay_line_clock_read_at_every_flip_flop(views):
    """One clock net, 16 probe nodes on it at the bars; the RC bench design reads them."""
    res = views["tdc_delayline"]
    nodes = pex_rc.node_names(res.rc_netlist, "tdc_delayline")
    probes = [f"clk.ff{k}" for k in range(16)]
    assert set(probes) <= nodes and "clk" in nodes
    d = tdc_postlayout.post_design(dl_bench.design(), res.rc_netlist, "rc")
    assert d.flop_clocks == probes
    assert tdc_postlayout.post_design(dl_bench.design(), res.netlist).flop_clocks == ["clk"] * 16


@pytest.mark.parametrize("old", ["a5", "clk.ff3", "q0"])
def test_renamed_net_fails(views, tmp_path, old):
    res = views["tdc_delayline"]
    copy = tmp_path / "rc.sp"
    copy.write_text(re.sub(rf"(?<=\s){re.escape(old)}(?=\s)", old + "_x", res.rc_netlist.read_text()))
    problems = pex_rc.check_names(copy, "tdc_delayline", probed("tdc_delayline", res) + res.rc.ports)
    assert problems and old in problems[0], problems
    if old != "q0":   # a port renamed inside leaves the .subckt line naming a dead port
        with pytest.raises(tools.ToolError, match=re.escape(old)):
            tdc_postlayout.post_design(dl_bench.design(), copy, "rc")


def _raw_inputs(res):
    d = res.rc.raw.parent
    return pex_rc.read_raw(res.rc.raw, res.cell), pex_rc.read_nodes(d / f"{res.cell}.res.ext")


def test_lost_name_comes_back_at_its_label(views):
    """A labelled net Magic left only on suffixed nodes gets its name on the node at its label."""
    res = views["tdc_delayline"]
    raw, rnodes = _raw_inputs(res)
    hide = lambda n: "a5.n999" if n == "a5" else n  # noqa: E731
    raw.resistors = [(hide(a), hide(b), v) for a, b, v in raw.resistors]
    raw.devices = [[hide(t) for t in d] for d in raw.devices]
    rnodes["a5.n999"] = rnodes.pop("a5")
    labels = pex_rc.top_labels(res.pex.flat, res.cell)
    text, _ = pex_rc.build(raw, rnodes, res.pex.caps, res.cell, labels, dl_plan_probes())
    assert re.search(r"\sa5\s", text) and "a5.n999" not in text
    text, _ = pex_rc.build(raw, rnodes, res.pex.caps, res.cell, [], dl_plan_probes())
    assert not re.search(r"\sa5\s", text)       # without its label: lost, and check_names says so


@functools.lru_cache(maxsize=1)
def dl_plan_probes() -> dict:
    """The delay line's RC probe points (clk.ff<k>: the clock at each flip-flop's bar)."""
    return dl_layout.build()[1].probes


# ------------------------------------------------------------------ one label per net
@pytest.mark.parametrize("name", CELLS + tuple(BENCHES))
def test_committed_layouts_label_every_net_once(views, name):
    assert pex_rc.labels_once(views[name].gds, name) == []


def _with_label(src, dst, cell, text, layer, x, y, port=None):
    ly = kdb.Layout()
    ly.read(str(src))
    shapes = ly.cell(cell).shapes(ly.layer(layer, 25))
    t = kdb.Text(text, x, y)
    shapes.insert(t) if port is None else shapes.insert(t, ly.properties_id([[1, port]]))
    ly.write(str(dst))
    return dst


def test_second_label_on_a_net_fails(views, tmp_path):
    """The delay line's old second clock label (Metal3, first tree level) and a plain second
    label on a port both fail; the same position twice is one place."""
    res = views["tdc_delayline"]
    probes = dl_plan_probes()
    x, y = probes["clk.ff0"][1:]
    bad = _with_label(res.gds, tmp_path / "clk2.gds", "tdc_delayline", "clk", 30, x, y)
    assert [p for p in pex_rc.labels_once(bad, "tdc_delayline") if p.startswith("clk ")]
    q0 = _with_label(res.gds, tmp_path / "q0.gds", "tdc_delayline", "q0", 30, x, y)
    assert [p for p in pex_rc.labels_once(q0, "tdc_delayline") if p.startswith("q0 ")]
    labels = pex_rc.top_labels(res.gds, "tdc_delayline")
    n, lx, ly_, _ = next(lb for lb in labels if lb[0] == "a5")
    same = _with_label(res.gds, tmp_path / "same.gds", "tdc_delayline", "a5", 30, lx, ly_)
    assert pex_rc.labels_once(same, "tdc_delayline") == []


def test_doubled_label_in_magic_nodes_fails(views):
    """Magic's node file with one name at two places (the symptom of a second label): refused."""
    res = views["tdc_delayline"]
    raw, rnodes = _raw_inputs(res)
    rnodes["clk"] = rnodes["clk"] + [(1.0, 0.0, 0.0)]
    with pytest.raises(tools.ToolError, match=r"\['clk'\] labelled at more than one place"):
        pex_rc.build(raw, rnodes, res.pex.caps, res.cell)
    rnodes["vdd"] = rnodes["vdd"] + [(1.0, 0.0, 0.0)]   # a port's several pins: joined outside
    rnodes["clk"] = rnodes["clk"][:-1]
    pex_rc.build(raw, rnodes, res.pex.caps, res.cell)


# ------------------------------------------------------------------ missing and garbled inputs
def test_magic_missing_is_a_clear_error(views, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(tools.ToolError, match="needs magic"):
        pex_rc.extract(views["dinv6"].pex, "dinv6", cell="dinv6_nomagic")


@pytest.mark.parametrize("damage", ["missing", "truncated", "bad value", "no resistor"])
def test_garbled_rc_netlist_is_a_clear_error(views, tmp_path, damage):
    src = views["tdc_delayline"].rc.raw
    f = tmp_path / "rc.spice"
    text = src.read_text()
    if damage == "truncated":
        f.write_text(text[: len(text) // 3])
    elif damage == "bad value":
        f.write_text(re.sub(r"^(R\S+ \S+ \S+ )\S+", r"\1ohm", text, count=1, flags=re.M))
    elif damage == "no resistor":
        f.write_text("\n".join(line for line in text.splitlines() if not line.startswith("R")))
    with pytest.raises(tools.ToolError, match=re.escape(str(f))):
        pex_rc.read_raw(f, "tdc_delayline")


@pytest.mark.parametrize("damage", ["missing", "no rnode", "no scale"])
def test_garbled_node_file_is_a_clear_error(views, tmp_path, damage):
    res = views["tdc_delayline"]
    f = tmp_path / "x.res.ext"
    text = (res.rc.raw.parent / "tdc_delayline.res.ext").read_text()
    if damage == "no rnode":
        f.write_text(re.sub(r"^rnode.*\n", "", text, flags=re.M))
    elif damage == "no scale":
        f.write_text(re.sub(r"^scale.*\n", "", text, flags=re.M))
    with pytest.raises(tools.ToolError, match=re.escape(str(f))):
        pex_rc.read_nodes(f)


@pytest.mark.parametrize("damage", ["missing", "no capacitor"])
def test_capacitance_check_of_a_missing_or_garbled_view_fails(views, tmp_path, damage):
    res = views["tdc_delayline"]
    f = tmp_path / "rc.sp"
    if damage == "no capacitor":
        f.write_text("\n".join(l for l in res.rc_netlist.read_text().splitlines() if not l.startswith("C")))
    with pytest.raises(tools.ToolError, match=re.escape(str(f))):
        pex_rc.check_counted_once(f, res.netlist, "tdc_delayline")
    with pytest.raises(tools.ToolError, match=re.escape(str(f))):
        pex_rc.check_counted_once(res.rc_netlist, f, "tdc_delayline")


def test_c_only_net_missing_from_rc_view_fails(views):
    res = views["tdc_delayline"]
    raw, rnodes = _raw_inputs(res)
    caps = res.pex.caps + [("ghost_net", "vss", 1e-15)]
    with pytest.raises(tools.ToolError, match="ghost_net"):
        pex_rc.build(raw, rnodes, caps, res.cell)


def test_missing_rc_view_in_the_bench_fails(tmp_path):
    with pytest.raises(tools.ToolError, match=re.escape(str(tmp_path / "none.sp"))):
        tdc_postlayout.post_design(dl_bench.design(), tmp_path / "none.sp", "rc")
