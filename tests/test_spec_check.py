"""The specification table's guards and the checker, on figures written by the test."""
import yaml
import pytest

from overtake_tdc import check, kit, results, spec

GOOD = {"lsb_ps": 15.0, "inl_max_lsb": 0.1, "inl_pp_lsb": 0.15, "dnl_max_lsb": 0.12,
        "dnl_pp_lsb": 0.2, "codes_seen": 16, "monotonic": True, "jitter_rms_ps": 0.8,
        "power_uw": 120.0, "conversion_ns": 1.5}
BENCHES = {"transfer": ["lsb_ps", "inl_max_lsb", "inl_pp_lsb", "dnl_max_lsb", "dnl_pp_lsb",
                        "codes_seen", "monotonic"],
           "jitter": ["jitter_rms_ps"], "power": ["power_uw"], "conversion": ["conversion_ns"]}


def fill(block, figs=GOOD, mc_figs=GOOD, n_mc=5):
    for c in kit.corners("ci"):
        for bench, keys in BENCHES.items():
            results.write(block, bench, c.name, {k: figs[k] for k in keys})
    results.write_mc(block, "transfer", "tt_1p20_27",
                     [{k: mc_figs[k] for k in BENCHES["transfer"]} for _ in range(n_mc)], seed0=1)


def statuses(lines, row=None):
    return {l.status for l in lines if row is None or l.row == row}


def test_table_loads_with_every_brief_row():
    sp = spec.load()
    assert set(spec.BRIEF) <= {r.id for r in sp.rows}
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
    samples = [{k: GOOD[k] for k in BENCHES["transfer"]} for _ in range(9)]
    samples.append(dict(samples[0], codes_seen=15))
    results.write_mc("tdc_delayline", "transfer", "tt_1p20_27", samples, seed0=1)
    lines = check.evaluate(spec.load(), "ci", ["tdc_delayline"])
    mc = [l for l in lines if l.row == "codes" and l.corner.startswith("MC")][0]
    assert mc.status == "FAIL" and mc.value == 15 and "yield 90%" in mc.note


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


def test_refuses_moved_limit_without_reason(tmp_path):
    def loosen(raw):
        _row(raw, "inl")["limit"]["value"] = 0.5
    with pytest.raises(spec.SpecError, match="without a written engineering reason"):
        spec.load(_edited(tmp_path, loosen))

    def loosen_with_reason(raw):
        loosen(raw)
        _row(raw, "inl")["reason"] = "the loop filter averages 64 codes so an INL of 0.5 LSB is harmless"
    loaded = spec.load(_edited(tmp_path, loosen_with_reason))
    assert next(r for r in loaded.rows if r.id == "inl").limit.value == 0.5


def test_refuses_misquoted_brief(tmp_path):
    def misquote(raw):
        _row(raw, "resolution")["brief"]["value"] = 30
    with pytest.raises(spec.SpecError, match="brief's figure is '< 20 ps'"):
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
