"""The first milestone's hand models at known points, and the frozen specification."""
import csv
import json
from pathlib import Path

import pytest

from overtake_tdc import kit, spec
from sizing import adpll_budget, delay_model, device_probe, mismatch_model, noise_model

CASES = Path(__file__).parent / "cases"


def test_limits_are_frozen():
    frozen = json.loads((spec.SPEC_PATH.parent / "tdc.frozen.json").read_text())["rows"]
    now = {r.id: {"compare": r.limit.compare, "value": r.limit.value, "unit": r.limit.unit}
           for r in spec.load().rows}
    assert now == frozen, "a limit moved after the first milestone froze the table"
    frozen_gates = json.loads((spec.SPEC_PATH.parent / "tdc.frozen.json").read_text())["gates"]
    gates = {n: {"compare": g.limit.compare, "value": g.limit.value, "unit": g.limit.unit, "abs": g.use_abs}
             for n, g in spec.load().gates.items()}
    assert gates == frozen_gates, "a cell or method gate moved"
    frozen_bounds = json.loads((spec.SPEC_PATH.parent / "tdc.frozen.json").read_text())["bounds"]
    bounds = {r.id: {"metric": r.bound.metric, "confidence": r.bound.confidence, "runs": r.bound.runs}
              for r in spec.load().rows if r.bound is not None}
    assert bounds == frozen_bounds, "a row's confidence bound or its runs moved"
    frozen_post = json.loads((spec.SPEC_PATH.parent / "tdc.frozen.json").read_text())["postlayout"]
    post = spec.load().postlayout
    assert {"rows": list(post.rows), "corners": post.corners} == frozen_post, \
        "the rows or corners the extracted views are held to moved"


def test_delay_model_at_known_points():
    rows = [r for r in csv.DictReader(l for l in open(CASES / "milestone1_known_points.csv")
                                      if not l.startswith("#"))]
    assert len(rows) >= 5
    for r in rows:
        m = delay_model.line_stage(kit.corner(r["corner"]),
                                   delay_model.Inverter(float(r["wn_um"]), float(r["wp_um"])),
                                   float(r["cload_ff"]) * 1e-15)
        err = m.tp * 1e12 / float(r["sim_ps"]) - 1
        assert spec.gate("milestone1.delay_model_error").holds(err), (r, err)


def test_device_cache_matches_the_kit(build_dir):
    fresh = {(r["dev"], r["w_um"]): r for r in device_probe.probe(kit.TYPICAL)}
    cached = {(r["dev"], r["w_um"]): r for r in device_probe.load() if r["corner"] == "tt_1p20_27"}
    assert set(fresh) == set(cached)
    for k in fresh:
        for key in ("ion", "vth", "cgg_avg", "gamma"):
            assert fresh[k][key] == pytest.approx(cached[k][key], rel=1e-3), (k, key)
    n = cached[("n", 1.0)]
    assert 350e-6 < n["ion"] < 450e-6 and 0.4 < n["vth"] < 0.65   # the kit notes: ~400 uA/um


def test_phase_noise_budget_by_hand():
    # (2 pi)^2/12 * (20e-12 * 2.4e9)^2 / 1e8 = 3.2899 * 2.304e-3 / 1e8 = 7.580e-11 -> -101.20 dBc/Hz
    assert adpll_budget.floor_dbc(20e-12) == pytest.approx(-101.20, abs=0.01)
    assert adpll_budget.lsb_for_floor(-101.20) == pytest.approx(20e-12, rel=1e-3)
    # 20 ps / sqrt(12) = 5.774 ps, 10 dB lower in power = x 0.3162 -> 1.826 ps
    assert adpll_budget.jitter_limit(20e-12) == pytest.approx(1.826e-12, rel=1e-3)


def test_mismatch_constants_and_scaling():
    k = mismatch_model.kit_constants()
    assert k["n"]["delvto"] == pytest.approx(3.9e-3) and k["p"]["dl"] == pytest.approx(2e-9)
    c = kit.TYPICAL[0]
    one = mismatch_model.device_sigmas(c, "n", 1.0)
    four = mismatch_model.device_sigmas(c, "n", 1.0, units=4)
    assert four["dvt"] == pytest.approx(one["dvt"] / 2)
    assert one["dvt"] == pytest.approx(3.9e-3 / 0.13 ** 0.5)
    s1 = mismatch_model.stage_sigma(c, 1.0, 1.4)
    s4 = mismatch_model.stage_sigma(c, 1.0, 1.4, units=4)
    assert s4.sigma_line(16) < s1.sigma_line(16) / 1.8
    # Monte Carlo of the kit (milestone report, 20 seeds): 0.65 / 0.62 ps per stage
    assert 0.45e-12 < s1.sigma_hl < 0.85e-12 and 0.45e-12 < s1.sigma_lh < 0.85e-12


def test_trnoise_amplitude():
    # white one-sided PSD of trnoise = 2 NA^2 NT: NA = sqrt(S / (2 NT))
    assert noise_model.trnoise_amplitude(8e-24, 1e-12) == pytest.approx(2e-6)
