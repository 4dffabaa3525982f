"""Short form of every SR flip-flop bench, held to the cell's own limits (cells/srff/README.md),
and the committed long forms."""
import json

import numpy as np
import pytest

from cells.srff import bench, characterise, crosscheck, postlayout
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
    """Gates on the regeneration nodes' timing; each side of the threshold regenerates (its
    decision slows down towards the threshold) and is fitted on its own: tau the larger side's,
    the window the sum of both sides'."""
    for name, d in char["corners"].items():
        assert bench.gate("nominal_ps").holds(d["nominal_ps"]), name
        assert bench.gate("window_fs_3ns").holds(d["window_fs_3ns"]), name
        m = d["meta"]
        for side, sgn in (("d", 1), ("db", -1)):
            rows = sorted((r for r in m["rows"] if sgn * r["dlead_ps"] > 0), key=lambda r: abs(r["dlead_ps"]))
            assert [r["code"] for r in rows] == [int(sgn > 0)] * len(rows), (name, side)
            # 0.01 ps against 1 ps: tau ln 100, about 90 ps at the fastest corner (tau 19 ps)
            assert rows[0]["clk_to_dec_ps"] > rows[-1]["clk_to_dec_ps"] + 50, (name, side)
            assert m["sides"][side]["tau_ps"] > 10, (name, side)   # C / gm of these devices: > 10 fF / 1 mS
        assert d["tau_ps"] == max(s["tau_ps"] for s in m["sides"].values()), name
        assert d["window_fs_3ns"] == pytest.approx(sum(s["window_fs_3ns"] for s in m["sides"].values()), rel=1e-12)
        assert m["bracket_fs"] * 1e-3 * 10 <= min(abs(r["dlead_ps"]) for r in m["rows"]), name
        # the short form's cost, by count (its CPU time is printed in the datasheet)
        assert m["runs"] <= 30, (name, m["runs"])


def test_kickback_and_input_capacitance_are_measured(char):
    """Disturbance of the tap: present at every corner, mirror-symmetric between the two input
    polarities (d low on d is d high on db), and the input capacitance positive both ways."""
    for name, d in char["corners"].items():
        k, c = d["kickback"], d["cin"]
        assert k["d low"]["dv_d_mV"] == pytest.approx(k["d high"]["dv_db_mV"], rel=0.02), name
        assert k["d high"]["dv_d_mV"] == pytest.approx(k["d low"]["dv_db_mV"], rel=0.02), name
        assert 1 < k["worst_dv_mV"] < 600 and 0 < k["worst_charge_fC"] < 50, name
        assert 0.5 < c["by_delay_fF"] < 20 and 0.5 < c["by_charge_fF"] < 20, name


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
        for side in ("d", "db"):
            s = d["meta"]["sides"][side]
            assert float(rows[name][f"tau {side} side (ps)"]) == pytest.approx(s["tau_ps"], rel=1e-3), name
            assert float(rows[name][f"window {side} side (fs)"]) == pytest.approx(s["window_fs_3ns"], rel=1e-2), name
        assert float(rows[name]["window undecided at 3 ns (fs)"]) == pytest.approx(d["window_fs_3ns"], rel=1e-2), name
    dist = {r["tap at corner"]: r for r in report.read_table(bench.HERE / "README.md", "tap at corner")}
    assert set(dist) == set(char["corners"])
    for name, d in char["corners"].items():
        assert float(dist[name]["kick-back on d, worst (mV)"]) == pytest.approx(d["kickback"]["worst_dv_mV"], rel=1e-3)
        assert float(dist[name]["input C by delay (fF)"]) == pytest.approx(d["cin"]["by_delay_fF"], rel=1e-3)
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


# ----------------------------------------------------------------------------- long forms
def test_mc_long_check_fails_short_overlapping_and_over_gate_samples():
    g = bench.gate("offset_sigma_ps").value
    rng = np.random.default_rng(5)

    def mc(sigma, n=200, seed0=21):
        x = rng.standard_normal(n)
        x = (x - x.mean()) / x.std(ddof=1) * sigma
        return {"samples": n, "seeds": [seed0, seed0 + n - 1], "offsets_ps": x.tolist(),
                "offset_sigma_ps": float(np.std(x, ddof=1))}
    good = {"corners": {c: mc(g * (1 - 1e-6)) for c in crosscheck.MC_LONG_CORNERS}}
    assert crosscheck.mc_long_errors(good) == []
    for c in crosscheck.MC_LONG_CORNERS:
        for bad in (mc(g * (1 + 1e-6)), mc(g * 0.9, n=199), mc(g * 0.9, seed0=20)):
            assert crosscheck.mc_long_errors({"corners": dict(good["corners"], **{c: bad})}), c
        assert crosscheck.mc_long_errors({"corners": {k: v for k, v in good["corners"].items() if k != c}})
        garbled = dict(good["corners"][c], offset_sigma_ps=0.5 * g)
        assert crosscheck.mc_long_errors({"corners": dict(good["corners"], **{c: garbled})})


def test_window_after_extraction_within_gate():
    """The extracted flip-flop's window undecided 3 ns after the edge, from the committed
    post-layout run (cells/srff/postlayout.json, `python -m cells.srff.postlayout`, the
    metastability bench on the regeneration nodes), at every `ci` corner, against the
    srff.window_fs_3ns gate. A file of other netlists, another layout or the older bench is
    refused."""
    assert postlayout.window_errors(postlayout.load(), [c.name for c in kit.corners("ci")]) == []


def test_stale_committed_results_are_refused(tmp_path, monkeypatch):
    """A committed long form or post-layout result of other netlists, or missing, is refused."""
    for mod, attr, loader, err in ((postlayout, "COMMITTED", postlayout.load, postlayout.StaleResult),
                                   (characterise, "META_LONG", characterise.load_meta_long, crosscheck.CrossCheckError)):
        p = tmp_path / f"{attr}.json"
        p.write_text(json.dumps({"fingerprint": "0" * 64, "netlists_sha256": "0" * 64, "corners": {}}))
        monkeypatch.setattr(mod, attr, p)
        with pytest.raises(err, match="other netlists"):
            loader()
        p.unlink()
        with pytest.raises((err, FileNotFoundError), match="missing"):
            loader()


def test_long_metastable_case_and_step_halving():
    """The long form (cells/srff/metastability_long.json, `python -m cells.srff.characterise
    --long`): at typical and ss_1p08_120, 1 ps down to 1e-8 ps either side of a threshold
    bracketed to 1e-21 s, at 0.5 and 0.25 ps largest step: the two steps agree
    (bench.precision_errors) and each window is under the gate. The deep case at ss_1p08_120
    (threshold +- 1e-6 ps, both signs): the latch changes at most once after the edge, never
    after the read time (3 ns, the code window), and is clean before the next edge."""
    long = characterise.load_meta_long()
    assert long["precision_errors"] and all(v == [] for v in long["precision_errors"].values()), long["precision_errors"]
    for step, by_corner in long["steps"].items():
        assert set(by_corner) == set(characterise.META_LONG_CORNERS), step
        for name, m in by_corner.items():
            assert min(abs(r["dlead_ps"]) for r in m["rows"]) <= 1e-8 * (1 + 1e-9) and m["bracket_fs"] <= 1e-6, name
            assert bench.gate("window_fs_3ns").holds(m["window_fs_3ns"]), (step, name)
    deep = long["deep"]
    assert deep["corner"] == "ss_1p08_120" and deep["offset_ps"] == 1e-6
    assert sorted(np.sign(c["dlead_ps"]) for c in deep["cases"]) == [-1, 1]
    for case in deep["cases"]:
        assert case["errors"] == [], case
        assert len(case["q_crossings_ns"]) <= 1 and all(t < bench.READ_S * 1e9 for t in case["q_crossings_ns"]), case
        assert case["code"] == int(case["dlead_ps"] > 0), case


# ----------------------------------------------------------------------------- Monte Carlo decks
def test_monte_carlo_deck_draws_mismatch_on_the_flip_flop_only():
    """The Monte Carlo decks carry the drivers and loads with mismatch off (mm_ok=0 on every
    device of the inverter library) and the flip-flop with it on; the nominal decks include
    the library unchanged."""
    c = kit.corner("tt_1p20_27")
    mc = bench.deck_text(c, 0.0, 0, mismatch=True, seed=3)
    nom = bench.deck_text(c, 0.0, 0)
    lib = [ln for ln in bench.INVERTERS.read_text().splitlines() if " sg13_lv_" in ln and ln.startswith("X")]
    assert lib
    for ln in lib:
        assert ln + " mm_ok=0" in mc, ln
    assert "mm_ok" not in bench.NETLIST.read_text() and str(bench.NETLIST.resolve()) in mc
    assert "mm_ok" not in nom and str(bench.INVERTERS.resolve()) in nom


def test_matched_inverters_refuses_a_library_without_device_lines(tmp_path, monkeypatch):
    garbled = tmp_path / "inverter.sp"
    garbled.write_text(".subckt dinv_unit a y vdd vss\nR1 a y 1k\n.ends\n")
    monkeypatch.setattr(bench, "INVERTERS", garbled)
    with pytest.raises(bench.FlopError, match="inverter.sp"):
        bench.matched_inverters()
