"""Every gate at its edge: for each kind of comparison of the checker (lt, le, gt, ge, eq,
report) a figure exactly at the limit and one least step past it on each side, NaN and +-inf;
every cell and method gate of spec/tdc.yaml the same way; the literal-against-composite
agreement through the code that computes it; the literal reference's fingerprint refusal."""
import json
import math

import numpy as np
import pytest
import yaml

from overtake_tdc import check, kit, results, spec, tdc_flow

INF, NAN = math.inf, math.nan
LIMIT = 1.0
BELOW, ABOVE = np.nextafter(LIMIT, -INF), np.nextafter(LIMIT, INF)
# figure -> PASS? for each comparison against LIMIT (NaN and +-inf never pass: they are broken)
EXPECT = {
    "lt": {LIMIT: False, BELOW: True, ABOVE: False},
    "le": {LIMIT: True, BELOW: True, ABOVE: False},
    "gt": {LIMIT: False, BELOW: False, ABOVE: True},
    "ge": {LIMIT: True, BELOW: False, ABOVE: True},
    "eq": {LIMIT: True, BELOW: False, ABOVE: False},
    "report": {LIMIT: True, BELOW: True, ABOVE: True},
}
BROKEN = (NAN, INF, -INF)


def test_edges_are_one_least_step_apart():
    assert BELOW < LIMIT < ABOVE and np.nextafter(BELOW, INF) == LIMIT == np.nextafter(ABOVE, -INF)


@pytest.mark.parametrize("compare", sorted(EXPECT))
def test_limit_holds_at_each_edge(compare):
    lim = spec.Limit(compare, None if compare == "report" else LIMIT, "x")
    for x, ok in EXPECT[compare].items():
        assert lim.holds(float(x)) is ok, (compare, x)
    for x in BROKEN:
        assert lim.holds(x) is False, (compare, x)


def _edge_spec(tmp_path):
    """The committed table plus one project row per comparison, each on its own bench."""
    raw = yaml.safe_load(spec.SPEC_PATH.read_text())
    for cmp_ in EXPECT:
        raw["rows"].append({
            "id": f"edge_{cmp_}", "title": f"edge {cmp_}", "requirement": None,
            "limit": {"compare": cmp_, "value": None if cmp_ == "report" else LIMIT, "unit": "x"},
            "reason": "a project row written by the test to reach every comparison of the checker",
            "metric": "edge", "bench": f"edge_{cmp_}", "definition": "test figure",
            "corners": "typical", "mismatch": False})
    p = tmp_path / "tdc.yaml"
    p.write_text(yaml.safe_dump(raw))
    return spec.load(p)


def _status(sp, cmp_, x):
    p = results.path("tdc_delayline", f"edge_{cmp_}", "tt_1p20_27")
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps({"edge": x}))          # NaN and inf written as a broken bench would
    (line,) = [l for l in check.evaluate(sp, "ci", ["tdc_delayline"]) if l.row == f"edge_{cmp_}"]
    return line.status


@pytest.mark.parametrize("compare", sorted(EXPECT))
def test_checker_at_each_edge(build_dir, tmp_path, compare):
    sp = _edge_spec(tmp_path)
    for x, ok in EXPECT[compare].items():
        assert _status(sp, compare, float(x)) == ("PASS" if ok else "FAIL"), (compare, x)
    for x in BROKEN:
        assert _status(sp, compare, x) == "MISSING", (compare, x)


def test_monte_carlo_worst_sample_at_the_edge(build_dir):
    """One sample a least step past the INL limit among 19 good ones fails the set."""
    from test_spec_check import BENCHES, GOOD, fill
    fill("tdc_delayline")
    inl = spec.load().rows[[r.id for r in spec.load().rows].index("inl")].limit.value
    good = [{k: GOOD[k] for k in BENCHES["transfer"]} for _ in range(19)]
    for x, want in ((np.nextafter(inl, -INF), "PASS"), (inl, "FAIL"), (np.nextafter(inl, INF), "FAIL")):
        results.write_mc("tdc_delayline", "transfer", "tt_1p20_27",
                         good + [dict(good[0], inl_max_lsb=float(x))], seed0=1)
        (mc,) = [l for l in check.evaluate(spec.load(), "ci", ["tdc_delayline"])
                 if l.row == "inl" and l.corner.startswith("MC")]
        assert mc.status == want and mc.value == float(x), (x, mc)


@pytest.mark.parametrize("name", sorted(spec.load().gates))
def test_every_cell_and_method_gate_at_its_edge(name):
    g = spec.gate(name)
    v = float(g.value)
    below, above = np.nextafter(v, -INF), np.nextafter(v, INF)
    want = {"lt": (False, True, False), "le": (True, True, False), "gt": (False, False, True),
            "ge": (True, False, True), "eq": (True, False, False)}[g.limit.compare]
    assert (g.holds(v), g.holds(below), g.holds(above)) == want, name
    if g.use_abs:   # |x| is held: the same edges on the negative side
        assert (g.holds(-v), g.holds(-below), g.holds(-above)) == want, name
    else:           # a negative figure is not folded over
        assert g.holds(-v) is (g.limit.compare in ("lt", "le"))
    for x in BROKEN:
        assert g.holds(x) is False, (name, x)


def test_cells_read_their_gates_from_the_table():
    from cells.decoder import bench as decoder
    from cells.inverter import characterise as inverter
    from cells.srff import bench as srff
    assert {srff.gate(k).name for k in srff.GATES} == {n for n in spec.load().gates if n.startswith("srff.")}
    assert srff.LIMITS["nominal_ps"] == spec.gate("srff.clk_to_decision_ps").value
    assert spec.gate(decoder.DELAY_GATE).value == pytest.approx(2.5e-9)
    assert spec.gate(inverter.PSD_GATE).use_abs
    with pytest.raises(spec.SpecError, match="no gate 'srff.nokit'"):
        spec.gate("srff.nokit")


def test_literal_agreement_at_the_edge():
    """Composite against literal through tdc_flow.interaction_shape: one transition moved so
    that the largest difference after the offset is a hair under, then over, the gate."""
    g = spec.gate("tdc.literal_agreement_lsb")
    lit = np.linspace(0.0, 14 * 25.0, 15)                  # a straight 25 ps literal curve
    for factor, ok in ((1 - 1e-9, True), (1 + 1e-9, False)):
        comp = lit.copy()
        # moving one inner transition by d shifts it by d*14/15 from the mean of the others
        comp[7] += g.value * 25.0 * 15 / 14 * factor
        shape = tdc_flow.interaction_shape(lit, comp)
        assert g.holds(float(np.max(np.abs(shape)))) is ok, (factor, np.max(np.abs(shape)))


def test_reference_fingerprint_refusal(tmp_path):
    """The committed literal reference is held only against the netlist it was made from; the
    same file with one character of its fingerprint changed is refused."""
    from tdc_delayline import bench
    d = bench.design()
    ref = json.loads(bench.REFERENCE.read_text())
    comp = {"transitions_ps": ref["transitions_ps"]}
    ok = tdc_flow.compare_reference(d, bench.REFERENCE, comp)
    assert ok["max_rel_diff_lsb"] == pytest.approx(0.0, abs=1e-12)
    fp = ref["fingerprint"]
    ref["fingerprint"] = fp[:-1] + ("0" if fp[-1] != "0" else "1")
    bad = tmp_path / "reference_tt.json"
    bad.write_text(json.dumps(ref))
    with pytest.raises(RuntimeError, match="made from another netlist.*--reference"):
        tdc_flow.compare_reference(d, bad, comp)


def test_conversion_time_with_no_bit_moved_is_an_error_not_zero():
    from overtake_tdc import runner
    from overtake_tdc import tdc_bench as tb
    from tdc_delayline import bench
    job = tb.conversion_job(bench.design(), kit.TYPICAL[0], -60e-12, 500e-12, full=1)
    still = {"tsto": 5e-9, "idut": -3e-4, **{f"q{k}_end": 1.2 for k in range(4)},
             **{f"q{k}_hi": 2e-9 for k in range(4)}}        # every bit settled before STOP
    with pytest.raises(tb.TdcError, match="no output bit settled after the STOP edge"):
        tb.conversion_time(runner.Result(job, still, 0.0, True), 1.2)
    moved = dict(still, q3_hi=5.8e-9)                      # one bit 0.8 ns after STOP
    assert tb.conversion_time(runner.Result(job, moved, 0.0, True), 1.2) == pytest.approx(0.8e-9)


@pytest.mark.parametrize("power_w, code_bits, error", [
    (np.nextafter(0.0, 1.0), 1.2, None),                 # the least power above zero: a figure
    (0.0, 1.2, "drew 0 uW"),                             # none: a broken bench
    (-1e-4, 1.2, "drew -"),                              # current of the wrong sign
    (4e-4, 0.0, "ends at code 0, the input after the range must read 15"),
])
def test_conversion_bench_guards_at_their_edges(monkeypatch, power_w, code_bits, error):
    """power_and_conversion on results the test writes: a power just above zero passes, zero or
    below fails; a final code other than the one after the range fails."""
    from overtake_tdc import runner, tdc_flow
    from overtake_tdc import tdc_bench as tb
    from tdc_delayline import bench
    c = kit.TYPICAL[0]

    def fake(jobs, *a, **k):
        vals = {"tsto": 5e-9, "idut": -power_w / c.vdd, **{f"q{i}_end": code_bits for i in range(4)},
                **{f"q{i}_hi": 5.8e-9 for i in range(4)}, **{f"q{i}_lo": 5.8e-9 for i in range(4)},
                # the literal reads after STOP: the final level throughout
                **{f"q{i}_r{k}": code_bits for i in range(4) for k in range(tb._N_READS)}}
        return [runner.Result(j, vals, 0.0, True) for j in jobs]
    monkeypatch.setattr(runner, "run", fake)
    if error is None:
        out = tdc_flow.power_and_conversion(bench.design(), [c])[c.name]
        assert out["power_uw"] > 0 and out["conversion_ns"] == pytest.approx(0.8)
    else:
        with pytest.raises(tb.TdcError, match=error):
            tdc_flow.power_and_conversion(bench.design(), [c])


def test_noise_columns_at_the_edge():
    """filesource reads at most jitter.COLUMNS nodes a line: that many take one instance, one
    more takes two."""
    from overtake_tdc import jitter
    def instances(n):
        return jitter.noise_sources("n", [(f"x{i}", 4e-23) for i in range(n)], 1e-12, 1e-10, seed=1).count(" filesource ")
    assert (instances(jitter.COLUMNS), instances(jitter.COLUMNS + 1)) == (1, 2)
