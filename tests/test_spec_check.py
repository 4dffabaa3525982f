"""The specification table's guards and the checker, on figures written by the test."""
import yaml
import pytest

from overtake_tdc import check, kit, results, spec

GOOD = {"lsb_ps": 15.0, "inl_max_lsb": 0.1, "inl_pp_lsb": 0.15, "dnl_max_lsb": 0.12,
        "dnl_pp_lsb": 0.2, "codes_seen": 16, "monotonic": True, "jitter_rms_ps": 0.8,
        "jitter_ucb_ps": 1.2, "runs": 10, "power_uw": 120.0, "conversion_ns": 1.5}
BENCHES = {"transfer": ["lsb_ps", "inl_max_lsb", "inl_pp_lsb", "dnl_max_lsb", "dnl_pp_lsb",
                        "codes_seen", "monotonic"],
           "jitter": ["jitter_rms_ps", "jitter_ucb_ps", "runs"], "power": ["power_uw"],
           "conversion": ["conversion_ns"]}


def fill(block, figs=GOOD, mc_figs=GOOD, n_mc=20):
    for c in kit.corners("ci"):
        for bench, keys in BENCHES.items():
            results.write(block, bench, c.name, {k: figs[k] for k in keys})
    results.write_mc(block, "transfer", "tt_1p20_27",
                     [{k: mc_figs[k] for k in BENCHES["transfer"]} for _ in range(n_mc)], seed0=1)


def statuses(lines, row=None):
    return {l.status for l in lines if row is None or l.row == row}


def test_table_loads_with_every_requirement_row():
    sp = spec.load()
    assert set(spec.REQUIREMENTS) <= {r.id for r in sp.rows}
    assert set(sp.blocks) == {"tdc_delayline", "tdc_vernier"}


def test_pass_case(build_dir):
    fill("tdc_delayline")
    lines = check.evaluate(spec.load(), "ci", ["tdc_delayline"])
    assert statuses(lines) == {"PASS"}
    text = check.render(lines)
    assert "< 20 ps" in text and "< 0.25 LSB" in text and "MC tt_1p20_27" in text
    assert check.main(["--block", "tdc_delayline"]) == 0


def test_fail_and_missing(build_dir, capsys):
    fill("tdc_delayline", figs=dict(GOOD, dnl_max_lsb=0.3))
    lines = check.evaluate(spec.load(), "ci", ["tdc_delayline"])
    assert statuses(lines, "dnl") == {"FAIL", "PASS"}       # PVT fails, MC samples pass
    assert statuses(lines, "inl") == {"PASS"}
    dnl = [l for l in lines if l.row == "dnl" and l.status == "FAIL"]
    assert dnl[0].margin == pytest.approx(-0.05)
    assert check.main(["--block", "tdc_delayline"]) == 1
    # the other block has measured nothing: every figure is missing, and that fails
    assert statuses(check.evaluate(spec.load(), "ci", ["tdc_vernier"])) == {"MISSING"}
    assert check.main([]) == 1


def test_one_bad_monte_carlo_sample_fails(build_dir):
    fill("tdc_delayline")
    samples = [{k: GOOD[k] for k in BENCHES["transfer"]} for _ in range(19)]
    samples.append(dict(samples[0], codes_seen=15))
    results.write_mc("tdc_delayline", "transfer", "tt_1p20_27", samples, seed0=1)
    lines = check.evaluate(spec.load(), "ci", ["tdc_delayline"])
    mc = [l for l in lines if l.row == "codes" and l.corner.startswith("MC")][0]
    assert mc.status == "FAIL" and mc.value == 15 and "yield 95%" in mc.note


def _edited(tmp_path, edit):
    raw = yaml.safe_load(spec.SPEC_PATH.read_text())
    edit(raw)
    p = tmp_path / "tdc.yaml"
    p.write_text(yaml.safe_dump(raw))
    return p


def _row(raw, rid):
    return next(r for r in raw["rows"] if r["id"] == rid)


def test_refuses_deleted_row(tmp_path):
    p = _edited(tmp_path, lambda raw: raw["rows"].remove(_row(raw, "dnl")))
    with pytest.raises(spec.SpecError, match="dnl were deleted"):
        spec.load(p)
    assert check.main(["--spec", str(p)]) == 2


LOOSER = [   # (row, limit fields changed): each looser than the requirement's, each with a reason
    ("inl", {"value": 0.5}),            # the old test loaded this one because it had a reason
    ("inl", {"compare": "le"}),         # the same number, weaker comparison: le 0.25 lets 0.25 pass
    ("resolution", {"unit": "ns"}),     # another unit is not comparable with the requirement's
    ("codes", {"value": 15}),
]


@pytest.mark.parametrize("rid, change", LOOSER)
def test_no_reason_eases_a_limit(tmp_path, rid, change):
    def loosen(raw):
        _row(raw, rid)["limit"].update(change)
        _row(raw, rid)["reason"] = "a reason written to ease the limit: the loop filter averages 64 codes"
    with pytest.raises(spec.SpecError, match="looser than the requirement.*no reason eases it"):
        spec.load(_edited(tmp_path, loosen))


def test_a_stricter_limit_loads_with_its_reason(tmp_path):
    def tighten(raw):
        _row(raw, "inl")["limit"]["value"] = 0.2
    with pytest.raises(spec.SpecError, match="stricter .* without a written engineering reason"):
        spec.load(_edited(tmp_path, tighten))

    def tighten_with_reason(raw):
        tighten(raw)
        _row(raw, "inl")["reason"] = "margin for the post-layout shift of the INL measured at typical"
    loaded = spec.load(_edited(tmp_path, tighten_with_reason))
    assert next(r for r in loaded.rows if r.id == "inl").limit.value == 0.2


@pytest.mark.parametrize("limit, requirement, stricter", [
    (("lt", 20, "ps"), ("lt", 20, "ps"), True),
    (("lt", 19.9, "ps"), ("lt", 20, "ps"), True),
    (("lt", 20.0000001, "ps"), ("lt", 20, "ps"), False),
    (("le", 20, "ps"), ("lt", 20, "ps"), False),
    (("le", 19.99, "ps"), ("lt", 20, "ps"), True),
    (("le", 20, "ps"), ("le", 20, "ps"), True),
    (("gt", 5, "x"), ("ge", 5, "x"), True),
    (("ge", 5, "x"), ("gt", 5, "x"), False),
    (("ge", 5.01, "x"), ("gt", 5, "x"), True),
    (("gt", 4.99, "x"), ("gt", 5, "x"), False),
    (("eq", 16, "codes"), ("eq", 16, "codes"), True),
    (("eq", 15, "codes"), ("eq", 16, "codes"), False),
    (("ge", 16, "codes"), ("eq", 16, "codes"), False),
    (("lt", 1.8, "ps"), ("report", None, "ps"), True),
    (("report", None, "ps"), ("lt", 20, "ps"), False),
    (("lt", 1.8, "ns"), ("lt", 20, "ps"), False),
])
def test_strictness_rule(limit, requirement, stricter):
    assert spec.at_least_as_strict(spec.Limit(*limit), spec.Limit(*requirement)) is stricter


def test_limits_answer_the_requirements():
    """The requirements' figures written here, not read from the table: every limit equals them
    or is stricter, over the requirements' whole supply, temperature and process span."""
    sp = spec.load()
    rows = {r.id: r for r in sp.rows}
    lim = lambda rid: (rows[rid].limit.compare, rows[rid].limit.value, rows[rid].limit.unit)
    # resolution < 20 ps at typical
    assert lim("resolution") in {("lt", 20, "ps")} and rows["resolution"].corners in ("typical", "all")
    assert rows["resolution"].limit.holds(19.99) and not rows["resolution"].limit.holds(20.0)
    # INL and DNL < 0.25 LSB at every corner and under mismatch
    for rid in ("inl", "dnl"):
        l = rows[rid].limit
        assert l.compare == "lt" and l.unit == "LSB" and l.value <= 0.25
        assert not l.holds(0.25) and rows[rid].corners == "all" and rows[rid].mismatch
    # 16 codes, no missing code (and under mismatch)
    assert lim("codes") == ("eq", 16, "codes") and rows["codes"].corners == "all" and rows["codes"].mismatch
    # jitter and power reported: a finite figure at least
    for rid in ("jitter", "power"):
        assert not rows[rid].limit.holds(float("nan")) and not rows[rid].limit.holds(float("inf"))
        assert rows[rid].limit.unit == {"jitter": "ps", "power": "uW"}[rid]
    # the requirements' span: 1.08 and 1.32 V, -40 and 120 C, five process corners
    for scope in ("ci", "full"):
        cs = sp.corners_for(rows["inl"], scope)
        assert {c.vdd for c in cs} >= {1.08, 1.32} and {c.temp for c in cs} >= {-40, 120}
        assert {c.process for c in cs} == {"tt", "ss", "ff", "sf", "fs"}
    full = sp.corners_for(rows["resolution_pvt"], "full")
    assert len(full) == 45 and {c.vdd for c in full} == {1.08, 1.2, 1.32} and {c.temp for c in full} == {-40, 27, 120}
    # Monte Carlo counts: >= 20 in CI, >= 200 in the long form, at typical and the worst corner
    assert sp.mc_samples("ci") >= 20 and sp.mc_samples("full") >= 200
    assert [c.name for c in sp.mc_corners("ci")] == ["tt_1p20_27"]
    assert {c.name for c in sp.mc_corners("full")} >= {"tt_1p20_27", "ss_1p08_120"}
    # jitter: judged on its 99 % upper bound from 10 runs in CI, 24 in the long form (+-15 %)
    b = rows["jitter"].bound
    assert (b.metric, b.confidence, b.runs) == ("jitter_ucb_ps", 0.99, {"ci": 10, "full": 24})


def test_flow_scopes_ask_what_the_table_asks():
    from overtake_tdc import tdc_flow
    sp = spec.load()
    for name, sc in tdc_flow.SCOPES.items():   # (Monte Carlo corners and counts are read from the table)
        assert set(sc.corners) >= {c for r in sp.rows for c in sp.corners_for(r, name)}


def test_too_few_monte_carlo_samples_are_refused(build_dir):
    fill("tdc_delayline", n_mc=19)
    lines = check.evaluate(spec.load(), "ci", ["tdc_delayline"])
    mc = [l for l in lines if l.corner.startswith("MC")]
    assert mc and {l.status for l in mc} == {"REFUSED"}
    assert ">= 20" in mc[0].note and check.main(["--block", "tdc_delayline"]) == 1
    fill("tdc_delayline", n_mc=20)
    assert statuses(check.evaluate(spec.load(), "ci", ["tdc_delayline"])) == {"PASS"}


def test_refuses_misquoted_requirement(tmp_path):
    def misquote(raw):
        _row(raw, "resolution")["requirement"]["value"] = 30
    with pytest.raises(spec.SpecError, match="requirement's figure is '< 20 ps'"):
        spec.load(_edited(tmp_path, misquote))


def test_unknown_scope_and_corner(tmp_path):
    with pytest.raises(spec.SpecError, match="unknown scope"):
        check.evaluate(spec.load(), "nightly")
    def bad_corner(raw):
        raw["scopes"]["ci"]["mc"] = ["tt_1p2_27"]
    with pytest.raises(kit.KitError, match="unknown corner"):
        spec.load(_edited(tmp_path, bad_corner))


def test_project_row_needs_a_reason(tmp_path):
    def strip(raw):
        _row(raw, "conversion_time")["reason"] = None
    with pytest.raises(spec.SpecError, match="project added needs a written reason"):
        spec.load(_edited(tmp_path, strip))


def test_worst_is_the_smallest_margin_not_the_first_failure(build_dir):
    """The delay line's LSB rows: the first failing line (typical, 27.5 ps) is not the worst
    (ss_1p08_120, 43.4 ps); a missing figure is worse than any; a reported row's worst is its
    largest figure."""
    lsb = {"tt_1p20_27": 27.49, "ss_1p08_120": 43.39, "ff_1p32_m40": 18.19,
           "sf_1p08_m40": 34.14, "fs_1p08_m40": 35.43}
    for c in kit.corners("ci"):
        fill_one = dict(GOOD, lsb_ps=lsb[c.name], power_uw={"ff_1p32_m40": 549.0}.get(c.name, 400.0))
        for bench, keys in BENCHES.items():
            results.write("tdc_delayline", bench, c.name, {k: fill_one[k] for k in keys})
    results.write_mc("tdc_delayline", "transfer", "tt_1p20_27",
                     [{k: GOOD[k] for k in BENCHES["transfer"]} for _ in range(20)], seed0=1)
    lines = check.evaluate(spec.load(), "ci", ["tdc_delayline"])
    pvt = [l for l in lines if l.row == "resolution_pvt"]
    assert pvt[0].corner == "tt_1p20_27" and pvt[0].status == "FAIL"
    w = check.worst(pvt)
    assert (w.corner, w.value) == ("ss_1p08_120", 43.39)
    assert check.worst([l for l in lines if l.row == "power"]).corner == "ff_1p32_m40"
    # a passing row: the least room, not the largest figure (DNL all 0.12 but one at 0.2)
    results.write("tdc_delayline", "transfer", "sf_1p08_m40",
                  dict({k: GOOD[k] for k in BENCHES["transfer"]}, dnl_max_lsb=0.2))
    dnl = [l for l in check.evaluate(spec.load(), "ci", ["tdc_delayline"]) if l.row == "dnl"]
    assert check.worst(dnl).corner == "sf_1p08_m40"
    results.path("tdc_delayline", "transfer", "fs_1p08_m40").unlink()
    dnl = [l for l in check.evaluate(spec.load(), "ci", ["tdc_delayline"]) if l.row == "dnl"]
    assert check.worst(dnl).status == "MISSING"
    assert check.worst([]) is None


# ------------------------------------------------------------------ a row judged on its bound
def _jitter(block, corner, **fig):
    results.write(block, "jitter", corner, dict({k: GOOD[k] for k in BENCHES["jitter"]}, **fig))


def _jitter_lines(block="tdc_delayline"):
    return {l.corner: l for l in check.evaluate(spec.load(), "ci", [block]) if l.row == "jitter"}


def test_jitter_is_judged_on_its_upper_bound_at_its_edges(build_dir):
    """The jitter row holds the upper confidence bound, not the estimate, to 1.8 ps: one corner
    just past the limit fails while the other passes, in either corner, and an estimate far
    under the limit does not rescue a bound over it."""
    fill("tdc_delayline")
    limit = spec.load().row("jitter").limit.value
    for bad, good in (("tt_1p20_27", "ss_1p08_120"), ("ss_1p08_120", "tt_1p20_27")):
        _jitter("tdc_delayline", bad, jitter_ucb_ps=limit * (1 + 1e-9), jitter_rms_ps=0.2)
        _jitter("tdc_delayline", good, jitter_ucb_ps=limit * (1 - 1e-9), jitter_rms_ps=0.2)
        lines = _jitter_lines()
        assert lines[bad].status == "FAIL" and lines[good].status == "PASS", lines
        assert lines[bad].value == pytest.approx(limit) and "upper bound" in lines[good].note
    # at the limit itself: 'lt' fails it
    _jitter("tdc_delayline", "tt_1p20_27", jitter_ucb_ps=limit)
    assert _jitter_lines()["tt_1p20_27"].status == "FAIL"


def test_jitter_bound_refuses_too_few_runs_and_broken_figures(build_dir):
    fill("tdc_delayline")
    need = spec.load().row("jitter").bound.runs_for("ci")
    _jitter("tdc_delayline", "tt_1p20_27", runs=need - 1)
    lines = _jitter_lines()
    assert lines["tt_1p20_27"].status == "REFUSED" and f">= {need}" in lines["tt_1p20_27"].note
    assert lines["ss_1p08_120"].status == "PASS"
    _jitter("tdc_delayline", "tt_1p20_27", runs=need)
    assert _jitter_lines()["tt_1p20_27"].status == "PASS"
    # the bound missing (only the estimate written), garbled, or under its own estimate
    results.write("tdc_delayline", "jitter", "tt_1p20_27", {"jitter_rms_ps": 0.8, "runs": need})
    assert _jitter_lines()["tt_1p20_27"].status == "MISSING"
    _jitter("tdc_delayline", "tt_1p20_27", jitter_ucb_ps="1.2 ps")
    assert _jitter_lines()["tt_1p20_27"].status == "MISSING"
    _jitter("tdc_delayline", "tt_1p20_27", jitter_ucb_ps=0.5, jitter_rms_ps=0.6)
    assert _jitter_lines()["tt_1p20_27"].status == "MISSING"
    _jitter("tdc_delayline", "tt_1p20_27", runs="5")
    assert _jitter_lines()["tt_1p20_27"].status == "REFUSED"


def test_bound_of_the_table_is_guarded(tmp_path):
    def no_scope(raw):
        del _row(raw, "jitter")["bound"]["runs"]["full"]
    with pytest.raises(spec.SpecError, match="runs must give a number for every scope"):
        spec.load(_edited(tmp_path, no_scope))
    def one_run(raw):
        _row(raw, "jitter")["bound"]["runs"]["ci"] = 1
    with pytest.raises(spec.SpecError, match="whole number >= 2"):
        spec.load(_edited(tmp_path, one_run))
    def sure(raw):
        _row(raw, "jitter")["bound"]["confidence"] = 1.0
    with pytest.raises(spec.SpecError, match="confidence must be"):
        spec.load(_edited(tmp_path, sure))
