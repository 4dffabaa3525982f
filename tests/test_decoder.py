"""therm2bin decoder: the rule's bubble bounds, the netlist against the rule on all 65536
words, the short pattern set's cell coverage, transistor level at the ci corners, and
planted faults that the checks must catch."""
import re

import pytest

from cells.decoder import bench, coverage, crosscheck, gates, model, rule, stimulus
from overtake_tdc import kit, report, runner, spec

# test workers (make test): one worker runs this file, so that the transistor-level fixture
# below (its decks in a private build folder, not shared through the runner's cache) is
# simulated once; ungrouped, its tests went to both workers and each ran the fixture.
pytestmark = pytest.mark.xdist_group("decoder")

CLEAN = [w for w, _ in rule.clean_words()]


def test_rule_bubble_bounds():
    assert [int(c) for c in rule.code(CLEAN)] == [0] + list(range(16))
    assert rule.worst_error(rule.swaps()) == 0          # a swap bubble reads exactly
    assert rule.worst_error(rule.single_flips()) == 1   # any one flip: at most one LSB
    assert rule.worst_error(rule.double_flips()) == 2   # any two flips: at most two
    assert rule.lipschitz_one()                         # ... from any word, not only clean ones
    # t0 only qualifies t1: a lone t1 without t0 reads 0, a missing t0 costs one LSB
    assert rule.code(0b10) == 0 and rule.code(0b11111110) == 6


def test_netlist_equals_rule_on_every_word():
    proof = model.prove()
    assert proof["words_checked"] == 65536 and proof["mismatches"] == 0, proof
    assert proof["lipschitz_one"] and proof["single_flip_error"] == 1


def test_netlist_is_kit_cells_by_reference_only():
    text = model.NETLIST.read_text()
    assert not re.search(r"^\s*\.subckt\s+sg13g2_", text, re.I | re.M)  # no copied kit cell
    assert not re.search(r"^\s*\.(include|lib)", text, re.I | re.M)     # the deck includes the kit
    _, insts = gates.parse(model.NETLIST, model.SUBCKT)
    cells = [c for _, c, _ in insts]
    assert len(cells) == 56 and cells.count("sg13g2_xor2_1") == 22
    assert cells.count("sg13g2_nand2_1") == 22 and cells.count("sg13g2_o21ai_1") == 11


def test_model_refuses_ideal_elements(tmp_path):
    bad = tmp_path / "therm2bin.sp"
    bad.write_text(model.NETLIST.read_text().replace(".ends", "Rx b0 vss 1k\n.ends"))
    with pytest.raises(gates.NetlistError, match="not a standard-cell instance"):
        model.netlist_codes([0], bad)


def test_short_set_applies_every_combination_to_every_cell():
    seq = stimulus.sequences("ci")["cover"]
    reachable = set().union(*coverage.combos(list(range(1 << 16))))
    assert set().union(*coverage.combos(seq)) == reachable and len(reachable) == 268
    assert set(CLEAN) <= set(seq)
    singles = {w for w, _ in rule.single_flips()}
    assert len(set(seq) & singles) >= 10


def _fault_variants(tmp_path):
    """One copy of the netlist per instance, that instance's function changed."""
    swap = {"sg13g2_xor2_1": "sg13g2_xnor2_1", "sg13g2_and2_1": "sg13g2_or2_1",
            "sg13g2_nand2_1": "sg13g2_nor2_1", "sg13g2_o21ai_1": "sg13g2_a21oi_1"}
    lines = model.NETLIST.read_text().splitlines()
    for i, line in enumerate(lines):
        f = line.split()
        if not f or not f[0].startswith("X"):
            continue
        f[-1] = swap[f[-1]]
        path = tmp_path / f"fault_{f[0]}.sp"
        path.write_text("\n".join(lines[:i] + [" ".join(f)] + lines[i + 1:]) + "\n")
        yield f[0], path


def test_every_single_cell_fault_is_caught_by_the_short_set(tmp_path):
    seq = stimulus.sequences("ci")["cover"]
    want = rule.code(seq)
    for inst, path in _fault_variants(tmp_path):
        assert model.prove(path)["mismatches"] > 0, inst
        assert (model.netlist_codes(seq, path) != want).any(), f"short set misses a fault in {inst}"


@pytest.fixture(scope="module")
def spice(tmp_path_factory):
    """The short form at the ci corners and the same bench on a copy of the netlist with the
    planted fault tests/cases/faults/decoder/carry_gate_swapped.patch (carry of adder 9 made
    a OR b: wrong only when exactly one of a, b is set and c is not), in one runner batch so
    both fill the cores together."""
    import faultlib
    tmp = tmp_path_factory.mktemp("decoder")
    fault = faultlib.read(faultlib.FAULTS_DIR / "decoder" / "carry_gate_swapped.patch")
    faulty = faultlib.apply_patch(fault, tmp / "copy")["cells/decoder/therm2bin.sp"]
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(runner, "BUILD", tmp / "build")
        main = bench.jobs(kit.corners("ci"), "ci")
        fault = bench.jobs(kit.TYPICAL, "ci", bench="fault", netlist=faulty, leak=False)
        res = runner.run([j for j, _ in main + fault], progress=False)
    return bench.collect(main, res[:len(main)]), bench.collect(fault, res[len(main):])


def test_transistor_level_matches_rule_at_ci_corners(spice):
    per, _ = spice
    assert set(per) == {c.name for c in kit.corners("ci")}
    for name, entry in per.items():
        f = bench.figures(entry, kit.corner(name).vdd)
        assert f["errors"] == 0, (name, f["first_errors"])          # right code, no mid-rail
        assert f["patterns"] == len(stimulus.sequences("ci")["cover"])
        assert 0 < f["delay_max_s"] and spec.gate(bench.DELAY_GATE).holds(f["delay_max_s"]), name
        assert f["delay_max_s"] < bench.SLOT - 0.5e-9, name              # read after settling
        assert len(f["cin_f"]) == 16 and 1e-15 < f["cin_min_f"] <= f["cin_max_f"] < 20e-15
        assert 0 < f["i_quiescent_max_a"] < 1e-6
        assert 10e-15 < f["e_step_max_j"] < 5e-12


def test_planted_fault_fails_the_transistor_check(spice):
    """The logic check fails on the faulty copy (wrong codes); its delay gate keeps its verdict."""
    _, per = spice
    f = bench.figures(per[kit.TYPICAL[0].name], kit.TYPICAL[0].vdd)
    assert f["errors"] > 0
    assert spec.gate(bench.DELAY_GATE).holds(f["delay_max_s"]), f["delay_max_s"]


# ----------------------------------------------------------------------------- cross-check
def _printed_ps(cell: str) -> float:
    return float(cell.split()[0]) * 1e-12    # "884 ps"


def test_delay_against_the_kit_liberty_sum_along_the_worst_path(spice):
    per, _ = spice
    rows = {r["corner"]: r for r in report.read_table(model.NETLIST.parent / "README.md", "corner")}
    for name in kit.STDCELL_LIBERTY:      # the corners the kit has a Liberty view for
        f = bench.figures(per[name], kit.corner(name).vdd)
        t = crosscheck.static_timing(name)
        assert t.levels == 9 and t.path[0].startswith("t") and t.path[-1].split()[0] in model.OUTPUTS
        crosscheck.check_delay(name, f["delay_max_s"], t.worst_s)                     # simulated now
        assert _printed_ps(rows[name]["delay max (ci)"]) == pytest.approx(f["delay_max_s"], abs=0.6e-12)
        crosscheck.check_delay(name, _printed_ps(rows[name]["delay max (long)"]), t.worst_s)  # long form


def test_decoder_crosscheck_fails_a_factor_of_two_a_minimum_and_another_corner(spice):
    per, _ = spice
    sums = {name: crosscheck.static_timing(name).worst_s for name in kit.STDCELL_LIBERTY}
    for name, t in sums.items():
        f = bench.figures(per[name], kit.corner(name).vdd)
        for k in (2.0, 0.5):
            with pytest.raises(crosscheck.CrossCheckError):
                crosscheck.check_delay(name, f["delay_max_s"] * k, t)
        # the fastest step of the same run reported as the worst
        fastest = min(s.delay for s in per[name]["slots"] if s.prev is not None and s.prev != s.word)
        with pytest.raises(crosscheck.CrossCheckError):
            crosscheck.check_delay(name, fastest, t)
        for other in sums:                 # a figure printed in another corner's row
            if other != name:
                with pytest.raises(crosscheck.CrossCheckError):
                    crosscheck.check_delay(name, bench.figures(per[other], kit.corner(other).vdd)["delay_max_s"], t)
