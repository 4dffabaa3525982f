"""The planted netlist faults of tests/cases/faults/ (read and applied by tests/faultlib.py):
each patch is applied to copies in a temporary folder, the design's real check runs on the
copy and must fail the one check the fault file names, while every other check judged at the
same corner keeps the committed design's verdict. A fault file that cannot be read as one (no
marker, no target, a patch that no longer applies) is refused with its name."""
import dataclasses
import importlib

import pytest

import faultlib
from overtake_tdc import check, kit, results, runner, spec

TYPICAL = kit.TYPICAL[0]


def _fault(name: str) -> faultlib.Fault:
    return faultlib.read(faultlib.FAULTS_DIR / name)


def _copy(fault: faultlib.Fault, tmp_path, rel: str):
    return faultlib.apply_patch(fault, tmp_path / "copy")[rel]


# ------------------------------------------------------------------------------ the TDCs
def _transfer_rows(block: str) -> dict[str, str]:
    """Verdict of every row the transfer bench gives, at typical (the checker, scope ci)."""
    sp = spec.load()
    rows = {r.id for r in sp.rows if r.bench == "transfer"}
    return {l.row: l.status for l in check.evaluate(sp, "ci", [block])
            if l.corner == TYPICAL.name and l.row in rows}


def _tdc_fault_verdicts(name: str, tmp_path, monkeypatch) -> tuple[dict, dict, str]:
    """(committed verdicts, copy's verdicts, target row): the copy's composite transfer at
    typical, under a block name of its own, its figures written to a private results folder."""
    from overtake_tdc import tdc_flow
    fault = _fault(name)
    kind, row = fault.target.split(":")
    assert kind == "spec"
    bench = importlib.import_module(f"{fault.design}.bench")
    committed = _transfer_rows(bench.BLOCK)        # the session's short form (tests/conftest.py)
    copy = _copy(fault, tmp_path, f"{fault.design}/{fault.design}.sp")
    d = dataclasses.replace(bench.design(), block=f"fault_{fault.design}_{fault.path.stem}",
                            netlist=copy, reference=None)
    figs = tdc_flow.transfer(d, [TYPICAL])[TYPICAL.name]
    monkeypatch.setattr(results, "results_dir", lambda: tmp_path / "results")
    results.write(d.block, "transfer", TYPICAL.name, figs)
    return committed, _transfer_rows(d.block), row


def _moved(committed: dict, faulty: dict) -> set[str]:
    assert set(committed) == set(faulty) and "dnl" in committed
    return {r for r in committed if committed[r] != faulty[r]}


@pytest.mark.xdist_group("tdc")
def test_delay_line_stage_drawn_wide_fails_dnl_and_inl(delayline_data, tmp_path, monkeypatch):
    committed, faulty, row = _tdc_fault_verdicts("tdc_delayline/stage_oversized.patch", tmp_path, monkeypatch)
    assert row == "dnl" and committed[row] == "PASS" and faulty[row] == "FAIL"
    # a code 0.66 LSB too wide bends the endpoint-fitted line by 0.46 LSB: INL fails with it
    # (the patch says so); LSB, codes and monotonicity keep their verdicts
    assert _moved(committed, faulty) == {"dnl", "inl"}


@pytest.mark.xdist_group("tdc")
def test_vernier_start_stage_drawn_wide_fails_dnl_and_inl(vernier_data, tmp_path, monkeypatch):
    committed, faulty, row = _tdc_fault_verdicts("tdc_vernier/stage_oversized.patch", tmp_path, monkeypatch)
    assert row == "dnl" and committed[row] == "PASS" and faulty[row] == "FAIL"
    assert _moved(committed, faulty) == {"dnl", "inl"}


# ------------------------------------------------------------------------------ the cells
@pytest.mark.xdist_group("srff")
def test_flip_flop_input_missized_fails_the_threshold_symmetry_only(tmp_path, monkeypatch):
    """No gate of spec/tdc.yaml sees a systematic input imbalance (spec/unmet.yaml): only the
    swept bench, whose two input polarities it pulls apart, catches it."""
    from cells.srff import bench, crosscheck
    fault = _fault("srff/input_missized.patch")
    assert fault.target == "check:srff.threshold_polarity"
    copy = _copy(fault, tmp_path, "cells/srff/srff.sp")

    def judged(netlist) -> dict[str, bool]:
        ch = bench.characterise([TYPICAL], TYPICAL, 0, netlist=netlist)
        sweep = bench.swept_threshold([TYPICAL], netlist=netlist)
        f = ch["corners"][TYPICAL.name]
        return {"check:srff.threshold_polarity": not crosscheck.threshold_errors({TYPICAL.name: f["offset_ps"]}, sweep),
                "check:srff.clk_to_decision": not crosscheck.clk_to_dec_errors(
                    {TYPICAL.name: f["nominal_ps"]}, sweep, f["overdrive_ps"]),
                **{f"gate:{bench.GATES[k]}": bench.gate(k).holds(f[k])
                   for k in ("state_dependence_ps", "nominal_ps", "window_fs_3ns")}}
    committed = judged(bench.NETLIST)     # the same runs as tests/test_srff.py's at typical
    with monkeypatch.context() as mp:     # the copy's runs would take the committed runs' folders
        mp.setattr(runner, "BUILD", tmp_path / "build")
        faulty = judged(copy)
    assert all(committed.values()), committed
    assert {k for k, ok in faulty.items() if not ok} == {fault.target}, faulty


def test_inverter_pmos_drawn_narrow_fails_the_edge_match_only(tmp_path):
    from cells.inverter import bench, crosscheck
    fault = _fault("inverter/pmos_narrow.patch")
    assert fault.target == "check:inverter.edge_match"
    copy = _copy(fault, tmp_path, "cells/inverter/inverter.sp")
    hand = crosscheck.hand_delays([TYPICAL], "dinv6")
    tol = spec.gate("milestone1.delay_model_error").value

    def judged(netlist, tag) -> dict[str, bool]:
        d = bench.delays([TYPICAL], "dinv6", netlist, bench=tag)
        return {"check:inverter.edge_match": bench.edges_match(d[TYPICAL.name]),
                "gate:milestone1.delay_model_error": not crosscheck.edge_errors(d, hand, tol),
                "check:inverter.skew": not crosscheck.skew_errors(d, hand)}
    committed = judged(bench.NETLIST, "chain")       # tests/test_inverter.py's deck
    faulty = judged(copy, "fault_chain")             # a folder of its own
    assert all(committed.values()), committed
    assert {k for k, ok in faulty.items() if not ok} == {fault.target}, faulty


def test_decoder_carry_gate_swapped_fails_the_logic_proof(tmp_path):
    """The gate-level proof against the rule; the same copy at transistor level, whose delay
    gate keeps its verdict, is tests/test_decoder.py's planted-fault deck."""
    from cells.decoder import model
    fault = _fault("decoder/carry_gate_swapped.patch")
    assert fault.target == "check:decoder.logic"
    copy = _copy(fault, tmp_path, "cells/decoder/therm2bin.sp")
    assert model.prove()["mismatches"] == 0
    bad = model.prove(copy)
    assert bad["mismatches"] > 0 and bad["first_mismatch"], bad


RUN_HERE = {"tdc_delayline/stage_oversized.patch", "tdc_vernier/stage_oversized.patch",
            "srff/input_missized.patch", "inverter/pmos_narrow.patch", "decoder/carry_gate_swapped.patch"}


# patches of a layout generator whose gate only another check can judge
RUN_ELSEWHERE = {"tdc_delayline/clock_via_single.patch": "tests/test_p2p.py"}


def test_every_netlist_fault_is_run_here():
    """Each patch whose target is a specification row, a gate or a design's check is one of the
    tests above; each design has one."""
    netlist = {f.name for f in faultlib.load_all() if f.kind == "patch" and f.target.split(":")[0]
               in ("spec", "gate", "check")}
    assert netlist - set(RUN_ELSEWHERE) == RUN_HERE
    assert set(RUN_ELSEWHERE) <= netlist
    assert {n.split("/")[0] for n in netlist} == set(faultlib.DESIGNS)


# ------------------------------------------------------------------------------ garbled fault files
def _write(tmp_path, text: str, name: str = "tdc_delayline/written.patch"):
    p = tmp_path / name
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text)
    return p


GOOD = (faultlib.FAULTS_DIR / "tdc_delayline" / "stage_oversized.patch").read_text()


def test_a_fault_file_reads_and_applies(tmp_path):
    f = faultlib.read(_write(tmp_path, GOOD))
    assert f.target == "spec:dnl" and f.design == "tdc_delayline" and f.what.startswith("stage 8")
    out = faultlib.apply_patch(f, tmp_path / "copy")
    assert out["tdc_delayline/tdc_delayline.sp"].read_text().count(" a7 a8 vdd vss dinv6") == 4


def test_a_patch_that_no_longer_applies_is_refused_by_name(tmp_path):
    stale = GOOD.replace(" XA7 a6 a7 vdd vss dinv6\n", " XA7 a6 a7 vdd vss dinv14\n")
    assert stale != GOOD
    p = _write(tmp_path, stale)
    with pytest.raises(faultlib.FaultFileError, match="does not apply") as e:
        faultlib.apply_patch(faultlib.read(p), tmp_path / "copy")
    assert str(p) in str(e.value)


def test_a_fault_file_without_its_marker_is_refused_by_name(tmp_path):
    p = _write(tmp_path, "stage 8 drawn wide\n" + GOOD.split("\n", 1)[1])
    with pytest.raises(faultlib.FaultFileError, match="DELIBERATE TEST BUG") as e:
        faultlib.read(p)
    assert str(p) in str(e.value)
    p = _write(tmp_path, "")
    with pytest.raises(faultlib.FaultFileError, match="DELIBERATE TEST BUG"):
        faultlib.read(p)


def test_a_fault_file_without_one_target_is_refused_by_name(tmp_path):
    lines = GOOD.splitlines(keepends=True)
    assert lines[1] == "target: spec:dnl\n"
    for text in ("".join(lines[:1] + lines[2:]),                       # none
                 "".join(lines[:1] + ["\n"] * 7 + lines[1:]),           # after the first 8 lines
                 "".join(lines[:2] + ["target: gate:srff.offset_sigma_ps\n"] + lines[2:])):   # two
        p = _write(tmp_path, text)
        with pytest.raises(faultlib.FaultFileError, match="one 'target: <check>' line") as e:
            faultlib.read(p)
        assert str(p) in str(e.value)
    p = _write(tmp_path, GOOD.replace("target: spec:dnl", "target: dnl"))
    with pytest.raises(faultlib.FaultFileError, match="unknown target") as e:
        faultlib.read(p)
    assert str(p) in str(e.value)


def test_a_fault_file_that_is_no_diff_or_names_no_committed_file_is_refused(tmp_path):
    p = _write(tmp_path, GOOD.split("--- a/")[0])
    with pytest.raises(faultlib.FaultFileError, match=r"no '\+\+\+ b/<path>'") as e:
        faultlib.apply_patch(faultlib.read(p), tmp_path / "copy")
    assert str(p) in str(e.value)
    p = _write(tmp_path, GOOD.replace("tdc_delayline/tdc_delayline.sp", "tdc_delayline/gone.sp"))
    with pytest.raises(faultlib.FaultFileError, match="not in the repository") as e:
        faultlib.apply_patch(faultlib.read(p), tmp_path / "copy")
    assert str(p) in str(e.value)
    with pytest.raises(faultlib.FaultFileError, match="no design"):
        faultlib.read(_write(tmp_path, GOOD, "elsewhere/x.patch"))
