"""Top-level layouts of both TDCs: DRC (full deck with antenna rules, no density), LVS against
the CDL written from the committed netlists (every kit device paired, W and L included, kit
standard cells by reference), Magic extraction keeping the nets the post-layout bench probes,
and the matching the floorplans promise (tap wires alike, every clock path alike).

The tools run side by side, at most one process per core, to keep within the CI budget.
"""
import os
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from overtake_tdc.layout import cdl, cellflow, topflow
from tdc_delayline import bench as dl_bench
from tdc_delayline import layout as dl_layout
from tdc_vernier import bench as vn_bench
from tdc_vernier import layout as vn_layout

BLOCKS = {"tdc_delayline": (dl_layout, dl_bench), "tdc_vernier": (vn_layout, vn_bench)}


@pytest.fixture(scope="module")
def blocks():
    out = {}
    for name, (lay, _) in BLOCKS.items():
        top, plan = lay.build()
        out[name] = (topflow.prepare(top, lay.NETLIST, lay.CELL), plan)
    steps = [s for r, _ in out.values() for s in (lambda r=r: topflow.run_drc(r), lambda r=r: cellflow.run_lvs(r),
                                                  lambda r=r: cellflow.run_pex(r))]
    with ThreadPoolExecutor(max_workers=max(1, len(os.sched_getaffinity(0)))) as pool:
        for f in [pool.submit(s) for s in steps]:
            f.result()
    return out


@pytest.mark.parametrize("name", BLOCKS)
def test_drc_clean_with_antenna_rules(blocks, name):
    r = blocks[name][0].drc
    print(r.summary())
    assert r.clean, r.summary()
    assert {"M1.b", "M3.b", "M4.b", "NW.b"} <= r.rules
    assert any(rule.startswith("Ant.") for rule in r.rules), "the antenna deck did not run"


@pytest.mark.parametrize("name", BLOCKS)
def test_lvs_matches_every_device_and_pin(blocks, name):
    res = blocks[name][0]
    lvs = res.lvs
    print(lvs.summary())
    text = res.cdl.read_text()
    n_dev, n_cells = text.count("\nM"), text.count("\nX")
    assert lvs.match, lvs.summary()
    # every kit device of the CDL paired (the count may include devices of kit cells the
    # deck pairs device by device)
    assert lvs.layout_devices == lvs.schematic_devices >= n_dev > 800
    assert lvs.layout_subcircuits == lvs.schematic_subcircuits == n_cells >= 50   # the decoder's kit cells
    assert not lvs.size_mismatches and not lvs.bad_pins
    assert cdl.ports(res.schematic, name) == "start stop q0 q1 q2 q3 ofs vdd vss".split()


@pytest.mark.parametrize("name", BLOCKS)
def test_extracted_view_keeps_the_probed_nets(blocks, name):
    """The post-layout bench reads v(xdut.<net>) of every flip-flop's d, db and clock."""
    res = blocks[name][0]
    text = res.netlist.read_text()
    d = BLOCKS[name][1].design()
    nets = {n for pair in d.flop_inputs for n in pair} | set(d.flop_clocks)
    words = set(re.findall(r"\S+", text))
    assert not sorted(nets - words), sorted(nets - words)
    assert f".subckt {name} {' '.join(cdl.ports(res.schematic, name))}\n" in text
    assert res.pex.devices >= res.lvs.schematic_devices   # kit cells' devices come on top


def test_delay_line_taps_are_alike(blocks):
    res, plan = blocks["tdc_delayline"]
    assert len(set(plan.tap_span.values())) == 1          # one length and height for all 32 wires
    assert len(set(plan.clock_leaf_len)) == 1 and len(plan.clock_leaf_len) == 16
    caps = [res.pex.cap_on(f"{l}{k}") for l in "ab" for k in range(1, 15)]
    print([round(c * 1e15, 3) for c in caps])
    assert 2e-15 < min(caps) and max(caps) - min(caps) < 0.01 * max(caps)
    # line A is line B mirrored: tap k of both lines at the flip-flop's two input tracks
    for k in range(1, 16):
        assert abs(plan.tap_x[f"a{k}"] - plan.tap_x[f"b{k}"]) == 3 * 510


def test_vernier_taps_and_clocks_are_alike(blocks):
    res, plan = blocks["tdc_vernier"]
    first = (vn_layout.node("sn", 0), vn_layout.node("s", 0))   # the input buffer's nodes
    spans = {v for k, v in plan.tap_span.items() if k not in first}
    assert len(spans) == 1 and len(plan.tap_span) == 2 * vn_layout.NFF
    assert len(set(plan.clock_len.values())) == 1 and len(plan.clock_len) == vn_layout.NFF
    for group in ([f"s{k}" for k in range(1, 15)], [f"sb{k}" for k in range(1, 15)],
                  [f"p{k}" for k in range(1, 15)]):
        caps = [res.pex.cap_on(n) for n in group]
        print(group[0], [round(c * 1e15, 3) for c in caps])
        assert 2e-15 < min(caps) and max(caps) - min(caps) < 0.02 * max(caps), group[0]
    # both tap wires of a stage carry the same wire: s_k and sb_k differ by the cells only
    s, sb = res.pex.cap_on("s5"), res.pex.cap_on("sb5")
    assert abs(s - sb) < 0.1 * max(s, sb)


def test_pictures_are_small(blocks):
    for res, _ in blocks.values():
        topflow.run_png(res)
        assert 5_000 < res.png.stat().st_size < 100_000
