"""The cheaper CI short forms (issue 20) against the forms they replaced: the committed report
(docs/ci_speed.json, `python -m shortforms`) agrees in every case and was made from today's
decks; its rules fail at their edges and on a garbled report."""
import copy
import json
import math

import pytest

import shortforms
from overtake_tdc import equal_forms as ef
from overtake_tdc import spec, tdc_flow

# test workers (make test): the TDC benches: one worker characterises both TDCs (tests/conftest.py)
pytestmark = pytest.mark.xdist_group("tdc")

TOL = ef.TIME_TOL_S


@pytest.fixture(scope="module")
def report():
    assert ef.REPORT_JSON.is_file(), f"missing {ef.REPORT_JSON}: run python -m shortforms"
    return json.loads(ef.REPORT_JSON.read_text())


def test_every_replaced_form_agrees(report):
    assert ef.verdict(report) == []
    cases = {r["case"] for r in report["pairs"]}
    assert cases == {"parse_once", "window_tail", "save_measured"}
    # both TDCs' Monte Carlo decks and noise runs at both CI jitter corners, and the flip-flop
    labels = " ".join(r["label"] for r in report["pairs"])
    for what in ("tdc_delayline Monte Carlo", "tdc_vernier Monte Carlo", "srff Monte Carlo",
                 "tdc_delayline noise run 1 at tt_1p20_27", "tdc_vernier noise run 1 at ss_1p08_120",
                 "tdc_vernier nominal taps", "tdc_vernier conversion", "tdc_delayline racing point",
                 "tdc_vernier two-period literal point", "srff threshold point"):
        assert what in labels, what
    assert report["time_tol_s"] == TOL == 0.05e-12 and report["figure_margin_share"] == 0.1


def test_report_is_made_from_todays_decks(report, delayline_data, vernier_data):
    """The new decks of the report are the decks CI runs today (same deck text and included
    files, wherever the clone lies): a changed bench or netlist makes the report stale."""
    pairs = ef.plan(shortforms.designs())
    assert len(pairs) == len(report["pairs"])
    for p, r in zip(pairs, report["pairs"]):
        assert (p.case, p.label) == (r["case"], r["label"])
        assert ef.deck_fingerprint(p.new) == r["new_deck"], (r["label"], "stale: run python -m shortforms")
        assert ef.deck_fingerprint(p.old) == r["old_deck"], r["label"]


def test_fingerprint_moves_with_project_files_not_with_the_kit(tmp_path, monkeypatch):
    """A kit elsewhere (another PDK_ROOT, other bytes in its files) leaves the fingerprint as it
    is; one changed byte of a project file the deck includes, or a changed deck line, moves it."""
    from overtake_tdc import kit, runner

    def fp(pdk: str, proj: str, deck_extra: str = "") -> str:
        root = tmp_path / pdk
        (root / "ihp-sg13g2").mkdir(parents=True, exist_ok=True)
        (root / "ihp-sg13g2" / "cells.spice").write_text(f"* kit cells of {pdk}\n")
        net = tmp_path / "proj" / "netlist.sp"
        net.parent.mkdir(exist_ok=True)
        net.write_text(proj)
        monkeypatch.setattr(kit, "pdk_root", lambda: root)
        deck = (f'.lib cornerMOSlv.lib mos_tt\n.include "{root}/ihp-sg13g2/cells.spice"\n'
                f'.include "{net}"\n{deck_extra}')
        return ef.deck_fingerprint(runner.Job("b", "bench", "tt", deck))

    base = fp("pdk_a", ".subckt x a b\n.ends\n")
    assert fp("pdk_b", ".subckt x a b\n.ends\n") == base              # kit moved, its bytes differ
    assert fp("pdk_a", ".subckt x a c\n.ends\n") != base              # a project netlist changed
    assert fp("pdk_a", ".subckt x a b\n.ends\n", "Vx a 0 1\n") != base  # the deck changed


def test_time_rule_at_its_edges():
    assert ef.compare({"t": 1e-9}, {"t": 1e-9 + TOL * 0.999}, True)["agree"]
    assert not ef.compare({"t": 1e-9}, {"t": 1e-9 + TOL * 1.001}, True)["agree"]
    assert not ef.compare({"t": 1e-9 + TOL * 1.001}, {"t": 1e-9}, True)["agree"]     # either sign
    assert not ef.compare({"t": 1e-9, "u": 2e-9}, {"t": 1e-9}, True)["agree"]           # a measure lost
    assert not ef.compare({"t": 1e-9}, {"t": float("nan")}, True)["agree"]
    assert not ef.compare({}, {}, True)["agree"]                                          # nothing compared
    # the largest difference decides, whichever measure carries it (a smallest-difference rule
    # would pass both of these)
    for a, b in (("t", "u"), ("u", "t")):
        far = ef.compare({a: 1e-9, b: 2e-9}, {a: 1e-9, b: 2e-9 + TOL * 1.001}, True)
        assert not far["agree"] and far["max_abs_diff"] == pytest.approx(TOL * 1.001)
        near = ef.compare({a: 1e-9, b: 2e-9}, {a: 1e-9 + TOL * 0.5, b: 2e-9 + TOL * 0.999}, True)
        assert near["agree"] and near["max_abs_diff"] == pytest.approx(TOL * 0.999)
    # measures that are not times (the flip-flop's voltages) must be equal
    assert ef.compare({"v": 0.6}, {"v": 0.6}, False)["agree"]
    assert not ef.compare({"v": 0.6}, {"v": 0.6 + 1e-15}, False)["agree"]


def test_figure_rule_at_its_edges():
    ok = {"old": 0.20, "new": 0.20 + 0.1 * 0.05 * 0.999, "margin": 0.05}
    assert ef._figure_holds(ok)
    assert not ef._figure_holds(dict(ok, new=0.20 + 0.1 * 0.05 * 1.001))
    assert not ef._figure_holds(dict(ok, new=0.20 - 0.1 * 0.05 * 1.001))
    assert not ef._figure_holds(dict(ok, margin=-0.01, new=0.26))      # a failing figure is no reference
    assert not ef._figure_holds(dict(ok, new=None))


def test_verdict_reads_the_numbers_not_the_flags(report):
    """Garbled reports: a pair past the tolerance whose flag still says it agrees, a case
    dropped, a figure removed, a jitter corner dropped or judged on the estimate of too few runs."""
    def bad(edit):
        r = copy.deepcopy(report)
        edit(r)
        return ef.verdict(r)
    first_time = next(i for i, p in enumerate(report["pairs"]) if p["times"])
    assert bad(lambda r: r["pairs"][first_time].update(max_abs_diff=TOL * 1.001, agree=True))
    assert bad(lambda r: r["pairs"][first_time].update(max_abs_diff=math.nan))
    assert bad(lambda r: r["pairs"][first_time].update(missing=["x15_0"]))
    srff_pair = next(i for i, p in enumerate(report["pairs"]) if not p["times"])
    assert bad(lambda r: r["pairs"][srff_pair].update(max_abs_diff=1e-18))
    assert bad(lambda r: r.update(pairs=[p for p in r["pairs"] if p["case"] != "parse_once"]))
    mc = next(i for i, p in enumerate(report["pairs"]) if "figures" in p)
    assert bad(lambda r: r["pairs"][mc].pop("figures"))
    assert bad(lambda r: r["jitter_bound"].pop())
    limit = spec.committed().row("jitter").limit.value
    assert bad(lambda r: r["jitter_bound"][0].update(new_bound_ps=limit))
    assert bad(lambda r: r["jitter_bound"][0].update(new_estimate_ps=r["jitter_bound"][0]["new_bound_ps"] * 1.01))
    assert "DOES NOT HOLD" in ef.markdown(dict(report, pairs=report["pairs"][:1]))


def test_jitter_bound_keeps_every_verdict(report):
    for j in report["jitter_bound"]:
        assert j["new_runs"] == spec.committed().row("jitter").bound.runs_for("ci") < j["old_runs"]
        assert j["new_estimate_ps"] < j["new_bound_ps"] < j["limit_ps"], j


# ------------------------------------------------------------------ where CI's time goes
def test_ci_times_per_file_longest_first(tmp_path):
    from overtake_tdc import ci_times
    cases = __import__("pathlib").Path(__file__).parent / "cases" / "ci_times"
    t = ci_times.per_file(cases / "two_files.xml")
    assert t == {"tests/test_long.py": (2, 120.25), "tests/test_short.py": (1, 1.5)}
    rows = ci_times.table(t).splitlines()
    assert "test_long" in rows[2] and "test_short" in rows[3] and "| all | 3 | 122 |" in rows[4]
    # the same files given in the other order: the same table
    assert ci_times.table(dict(reversed(list(t.items())))) == ci_times.table(t)
    for bad, why in ((tmp_path / "none.xml", "no test times"), (cases / "no_time.xml", "has no time")):
        with pytest.raises(ci_times.TimesError, match=why):
            ci_times.per_file(bad)
    junk = tmp_path / "junk.xml"
    junk.write_text("not xml <")
    with pytest.raises(ci_times.TimesError, match="not a JUnit XML"):
        ci_times.per_file(junk)
    empty = tmp_path / "empty.xml"
    empty.write_text("<testsuites/>")
    with pytest.raises(ci_times.TimesError, match="no test case"):
        ci_times.per_file(empty)


def test_levers_not_taken_fail_the_bar(report):
    """Every lever that changes a transient's steps and was measured (equal_forms.NOT_TAKEN)
    stands in the report, and each moves a time by more than the bar on at least one TDC:
    that is why it was not taken (a lever within the bar on both would have to be taken)."""
    rows = report["not_taken"]
    assert {r["lever"] for r in rows} == set(ef.NOT_TAKEN)
    for lever in ef.NOT_TAKEN:
        worst = max(r["max_abs_diff"] for r in rows if r["lever"] == lever)
        assert worst > TOL, (lever, worst)
        assert {r["block"] for r in rows if r["lever"] == lever} == {"tdc_delayline", "tdc_vernier"}
        # measured at every Monte Carlo corner of the long form (one corner alone hid the
        # operating-point lever's 0.139 ps on the delay line at ss_1p08_120)
        mc = {c.name for c in tdc_flow.SCOPES["full"].mc_corners}
        for block in ("tdc_delayline", "tdc_vernier"):
            assert {r["corner"] for r in rows if r["lever"] == lever and r["block"] == block} == mc, (lever, block)


def test_ci_profile_summary_adds_up_each_kind(tmp_path):
    """overtake_tdc/ci_profile.py: the summary adds the records of every worker's file by kind,
    and a folder without records, or a garbled record, is an error, not an empty table."""
    from overtake_tdc import ci_profile
    recs = {"gw0": [{"ev": "sim", "dir": "a", "cpu": 90.0}, {"ev": "tool", "cmd": "python run_drc.py x", "cpu": 30.0},
                    {"ev": "test", "id": "t1", "self": 6.0, "children": 120.0}],
            "gw1": [{"ev": "sim", "dir": "b", "cpu": 30.0}, {"ev": "tool", "cmd": "python run_lvs.py y", "cpu": 12.0},
                    {"ev": "tool", "cmd": "python run_drc.py z", "cpu": 6.0}]}
    for worker, rows in recs.items():
        (tmp_path / f"{worker}.jsonl").write_text("".join(json.dumps(r) + "\n" for r in rows))
    table = ci_profile.summary(tmp_path)
    assert "| ngspice (runner, every build folder) | 2 | 2.0 |" in table        # (90 + 30) s
    assert "| DRC | 2 | 0.6 |" in table and "| LVS | 1 | 0.2 |" in table
    assert "| test workers' own CPU (Python) | 1 tests | 0.1 |" in table
    with pytest.raises(SystemExit, match="no profile records"):
        ci_profile.summary(tmp_path / "none")
    (tmp_path / "gw1.jsonl").write_text('{"ev": "sim", "dir": "b", "cpu"\n')
    with pytest.raises(json.JSONDecodeError):
        ci_profile.summary(tmp_path)
