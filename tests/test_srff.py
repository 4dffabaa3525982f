"""Short form of every SR flip-flop bench, held to the cell's own limits (cells/srff/README.md)."""
import pytest

from cells.srff import bench, crosscheck
from overtake_tdc import kit, report

# test workers (make test): the flip-flop's benches
pytestmark = pytest.mark.xdist_group("srff")


@pytest.fixture(scope="module")
def char():
    return bench.characterise(kit.corners("ci"), kit.TYPICAL[0], 20)


def test_threshold_offset_is_systematic_and_small_in_mismatch(char):
    mc = char["mc"]
    assert mc["samples"] == 20
    assert 0.05 < mc["offset_sigma_ps"] and bench.gate("offset_sigma_ps").holds(mc["offset_sigma_ps"])  # on, and small
    tt = char["corners"]["tt_1p20_27"]["offset_ps"]
    assert abs(mc["offset_mean_ps"] - tt) < 3 * mc["offset_sigma_ps"]


def test_no_state_dependence(char):
    for name, d in char["corners"].items():
        assert bench.gate("state_dependence_ps").holds(d["state_dependence_ps"]), name


def test_clock_to_decision_and_metastability(char):
    for name, d in char["corners"].items():
        assert bench.gate("nominal_ps").holds(d["nominal_ps"]), name
        assert bench.gate("window_fs_3ns").holds(d["window_fs_3ns"]), name
        # decisions slow down as the input approaches the threshold: regeneration is seen
        rows = sorted((r for r in d["clk_to_dec_rows"] if r["dlead_ps"] > 0), key=lambda r: r["dlead_ps"])
        assert rows[0]["clk_to_dec_ps"] > rows[-1]["clk_to_dec_ps"] + 50, name


def test_mid_rail_output_is_an_error_not_a_code():
    r = bench.runner.Result(bench.job(kit.TYPICAL[0], 0.0, 0, "fake"),
                            {"tclk": 1e-9, "tx": 1e-9, "q_early": 0.6, "q_late": 0.6, "qb_late": 0.6},
                            0.0, True)
    with pytest.raises(bench.FlopError, match="mid-rail"):
        bench.decision(r, 1.2)
    lost = bench.runner.Result(r.job, {"tclk": 1e-9, "tx": 1e-9, "q_early": 1.2, "q_late": 1.2,
                                       "qb_late": 0.0, "tdec_r": 1.5e-9}, 0.0, True)
    with pytest.raises(bench.FlopError, match="amplifier decided 0"):
        bench.decision(lost, 1.2)


# ----------------------------------------------------------------------------- cross-checks
@pytest.fixture(scope="module")
def sweep():
    """The swept bench at the ci corners (one coarse and one fine transient each, ~22 CPU-s)."""
    return bench.swept_threshold(kit.corners("ci"))


def test_threshold_and_clock_to_decision_against_the_swept_bench(char, sweep):
    assert crosscheck.check(char, sweep) == {"threshold": [], "clk_to_decision": []}
    for name, s in sweep.items():
        # both input polarities cross over at the same threshold: the flop is no edge detector
        (a, b), (c, d) = s["rising_ps"], s["falling_ps"]
        assert max(a, c) < min(b, d), name


def test_printed_figures_are_the_checked_ones(char):
    rows = {r["corner"]: r for r in report.read_table(bench.HERE / "README.md", "corner")}
    assert set(rows) == set(char["corners"])
    for name, d in char["corners"].items():
        assert float(rows[name]["threshold offset (ps)"]) == pytest.approx(d["offset_ps"], abs=0.01), name
        assert float(rows[name]["clock to decision (ps)"]) == pytest.approx(d["nominal_ps"], rel=1e-3), name
    text = (bench.HERE / "README.md").read_text()
    assert f"sigma **{char['mc']['offset_sigma_ps']:.3f} ps**" in text


def test_offset_sigma_against_disjoint_seeds(char):
    long = crosscheck.load_long()          # committed: python -m cells.srff.crosscheck --long
    assert long["samples"] == crosscheck.CHECK_SAMPLES and long["corner"] == char["mc"]["corner"]
    assert set(range(long["seeds"][0], long["seeds"][1] + 1)).isdisjoint(range(1, 201))
    assert crosscheck.sigma_errors(char["mc"]["offset_sigma_ps"], long["offset_sigma_ps"]) == []
    # the two seed ranges agree on the systematic part too
    assert abs(long["offset_mean_ps"] - char["mc"]["offset_mean_ps"]) < 3 * long["offset_sigma_ps"]


def test_srff_crosschecks_fail_a_factor_of_two_a_swapped_polarity_and_a_minimum(char, sweep):
    offs = {c: d["offset_ps"] for c, d in char["corners"].items()}
    for c in offs:
        for f in (2.0, 0.5, -1.0):      # doubled, halved, or the crossing after the edge taken as before
            assert crosscheck.threshold_errors({c: offs[c] * f}, sweep), (c, f)
    # a flop or bench whose mirrored case decides the other way: no clean step is left
    for name, s in sweep.items():
        flipped = [dict(p, caught=not p["caught"]) if p["polarity"] < 0 else p for p in s["points"]]
        with pytest.raises(bench.SweepError):
            bench.sweep_bracket(flipped, -1, key="overdrive_ps")
        assert bench.sweep_bracket(flipped, +1, key="overdrive_ps")
    od = next(iter(char["corners"].values()))["overdrive_ps"]
    nominal = {c: d["nominal_ps"] for c, d in char["corners"].items()}
    for c in nominal:
        for f in (2.0, 0.5):
            assert crosscheck.clk_to_dec_errors({c: nominal[c] * f}, sweep, od), (c, f)
    # the faster of the two decisions reported as the clock to decision (as until issue 14)
    faster = {c: min(r["clk_to_dec_ps"] for r in d["clk_to_dec_rows"] if abs(abs(r["dlead_ps"]) - od) < 1e-6)
              for c, d in char["corners"].items()}
    assert len(crosscheck.clk_to_dec_errors(faster, sweep, od)) >= 3
    sig = char["mc"]["offset_sigma_ps"]
    long = crosscheck.load_long()["offset_sigma_ps"]
    for f in (2.0, 0.5):
        assert crosscheck.sigma_errors(sig * f, long)


def test_long_result_made_on_other_netlists_is_refused(tmp_path, monkeypatch):
    import json
    stale = json.loads(crosscheck.LONG_RESULT.read_text())
    stale["netlists_sha256"] = "0" * 64
    p = tmp_path / "crosscheck_long.json"
    p.write_text(json.dumps(stale))
    monkeypatch.setattr(crosscheck, "LONG_RESULT", p)
    with pytest.raises(crosscheck.CrossCheckError, match="crosscheck --long"):
        crosscheck.load_long()
    p.unlink()
    with pytest.raises(FileNotFoundError, match="crosscheck --long"):
        crosscheck.load_long()


def test_long_form_sigma_is_judged_and_listed():
    """The long form's 200 seeds (cells/srff/montecarlo_long.json) against the srff.offset_sigma_ps
    gate: 0.33 ps there where 20 seeds said 0.25. A sigma over the gate stands on the unmet list
    (spec/unmet.yaml, srff_offset_sigma) and only then."""
    from overtake_tdc import spec, unmet
    long = crosscheck.load_mc_long()
    assert long["samples"] >= spec.committed().mc_samples("full") and long["seeds"] == [1, long["samples"]]
    assert long["offset_sigma_ps"] == pytest.approx(float(__import__("numpy").std(long["offsets_ps"], ddof=1)))
    holds = spec.gate("srff.offset_sigma_ps").holds(long["offset_sigma_ps"])
    listed = "srff_offset_sigma" in {u.id for u in unmet.load().unbuilt}
    assert holds != listed, (long["offset_sigma_ps"], holds, listed)
