"""The fixed list of planted faults (tests/cases/faults/, read by tests/faultlib.py): exactly
these files, on every design, each marked as a deliberate test bug with the one check it must
fail, and each run by the test module that applies it (on every CI run). The loader refuses a
file it cannot read as a fault."""
import pytest

import faultlib

# design -> {fault file: target}. Schematic copies against the unchanged layout (LVS),
# edit scripts on a copy of the layout (LVS or DRC), netlist patches (the design's own check).
LAYOUT = {"w_step.patch": "lvs:size", "l_step.patch": "lvs:size", "ports_swapped.patch": "lvs:ports",
          "missized.py": "lvs:size", "short.py": "lvs:short", "open.py": "lvs:open"}
SPACING = {"inverter": "drc:M2.b", "srff": "drc:M1.b", "decoder": "drc:M2.b",
           "tdc_delayline": "drc:M3.b", "tdc_vernier": "drc:M3.b"}
NETLIST = {"inverter": "pmos_narrow.patch", "srff": "input_missized.patch", "decoder": "carry_gate_swapped.patch",
           "tdc_delayline": "stage_oversized.patch", "tdc_vernier": "stage_oversized.patch"}
# wire resistance only (the point-to-point check of the RC extraction, tests/test_p2p.py)
RESISTANCE = {"tdc_delayline": ("clock_via_single.patch",)}
RUN_BY = {"clock_via_single.patch": "tests/test_p2p.py", "w_step.patch": "tests/test_lvs_faults.py", "l_step.patch": "tests/test_lvs_faults.py",
          "ports_swapped.patch": "tests/test_lvs_faults.py", "missized.py": "tests/test_layout_faults.py",
          "short.py": "tests/test_layout_faults.py", "open.py": "tests/test_layout_faults.py",
          "spacing.py": "tests/test_layout_faults.py"}


def test_the_list_is_fixed_and_every_design_has_it():
    faults = faultlib.load_all()
    have = {(f.design, f.path.name) for f in faults}
    want = {(d, n) for d in faultlib.DESIGNS for n in (*LAYOUT, "spacing.py", NETLIST[d], *RESISTANCE.get(d, ()))}
    assert have == want, (sorted(have - want), sorted(want - have))
    for f in faults:
        if f.path.name in LAYOUT:
            assert f.target == LAYOUT[f.path.name], f.name
        elif f.path.name == "spacing.py":
            assert f.target == SPACING[f.design], f.name
        else:
            assert f.target.startswith(("spec:", "gate:", "check:")), f.name
        assert f.path.read_text().splitlines()[0].lstrip("#\"' ").startswith(faultlib.HEAD)


def test_every_fault_is_run_by_its_test_module():
    """Each fault's file name is what its module runs: the layout and LVS modules parametrise
    over the list (every design), the netlist module names its five patches."""
    from pathlib import Path
    root = Path(faultlib.REPO)
    netlist_tests = (root / "tests/test_netlist_faults.py").read_text()
    for f in faultlib.load_all():
        if f.path.name in RUN_BY:
            text = (root / RUN_BY[f.path.name]).read_text()
            assert "faultlib" in text and f.path.stem in text, (f.name, RUN_BY[f.path.name])
        else:
            assert f"{f.design}/{f.path.name}" in netlist_tests, f.name


def test_a_file_that_is_no_fault_is_refused(tmp_path):
    d = tmp_path / "srff"
    d.mkdir()
    cases = {"no_marker.patch": "a patch without its first line\ntarget: lvs:size\n",
             "no_target.patch": f"{faultlib.HEAD}: breaks nothing named\n",
             "two_targets.patch": f"{faultlib.HEAD}: x\ntarget: lvs:size\ntarget: lvs:open\n",
             "odd_target.patch": f"{faultlib.HEAD}: x\ntarget: lvs:everything\n",
             "script.txt": f"{faultlib.HEAD}: x\ntarget: lvs:size\n"}
    for name, text in cases.items():
        (d / name).write_text(text)
        with pytest.raises(faultlib.FaultFileError, match=name.replace(".", r"\.")):
            faultlib.read(d / name)
    other = tmp_path / "nokit_cell"
    other.mkdir()
    (other / "x.patch").write_text(f"{faultlib.HEAD}: x\ntarget: lvs:size\n")
    with pytest.raises(faultlib.FaultFileError, match="no design"):
        faultlib.read(other / "x.patch")
