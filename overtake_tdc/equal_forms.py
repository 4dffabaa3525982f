"""Cheaper CI short forms (issue 20), each shown equal to the form it replaced.

    python -m shortforms     # (top level: it names the blocks) runs both forms of every case;
                             # writes docs/ci_speed.json (the data the tests hold) and docs/ci-speed.md

A case runs the replaced form (old) and its replacement (new) on the same decks and compares
every measured value. The bar: every tap, clock and pin time within TIME_TOL_S (0.05 ps), and
every figure made from them (Monte Carlo DNL and INL) within a tenth of its margin to the
specification's limit. The cases:

* parse_once -- a seeded (Monte Carlo) deck runs as its control block, which sets the seed and
  then sources the circuit (runner.deck_files), where the deck as written parsed the circuit,
  set the seed and parsed it again (`reset`). Old: the same deck run as written
  (Job.parse_once=False).
* window_tail -- Monte Carlo and noise runs end tdc_flow.TAIL_AFTER_LAST (0.1 ns) after their
  last crossing, where they ran 0.3 ns on (OLD_TAIL_AFTER_LAST).
* save_measured -- a transient deck saves only the vectors its measures read (deck.saves),
  where ngspice kept every node of the circuit. Old: the same deck without its `.save` line.
* jitter_bound -- the jitter row is judged on the 99 % upper confidence bound of the first
  runs (as many as spec/tdc.yaml's jitter bound asks for in CI) where it was judged on the estimate of 13-24 runs. No simulation: the
  runs are those of the committed long forms (CI's runs are their first runs, held there by
  tests/test_tdc_jitter.py), so both verdicts are computed from the same runs.

Each case records the fingerprints of its two decks (deck_fingerprint: deck text and the project
files it includes, wherever clone and kit lie), so a test can tell a report made from other decks
than CI's (stale) from one made from these.
"""
from __future__ import annotations

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit, runner, spec, tdc_flow, tdc_jitter
from . import tdc_bench as tb

REPORT_JSON = runner.REPO / "docs" / "ci_speed.json"
REPORT_MD = runner.REPO / "docs" / "ci-speed.md"
TIME_TOL_S = 0.05e-12          # every measured time, old against new
FIGURE_MARGIN_SHARE = 0.1      # a figure within this share of its margin to the limit
OLD_TAIL_AFTER_LAST = 0.3e-9   # what window runs simulated after their last crossing before
OLD_JITTER_RUNS = {("tdc_delayline", "tt_1p20_27"): 24, ("tdc_delayline", "ss_1p08_120"): 18,
                   ("tdc_vernier", "tt_1p20_27"): 13, ("tdc_vernier", "ss_1p08_120"): 13}


@dataclass
class Pair:
    """One deck run both ways."""
    case: str
    label: str
    old: runner.Job
    new: runner.Job
    times: bool = True         # every measure is a time (s); else compared as they are, exactly


def _old_window(win: tuple[float, float]) -> tuple[float, float]:
    return win[0], win[1] - tdc_flow.TAIL_AFTER_LAST + OLD_TAIL_AFTER_LAST


def _noise_tables(c):
    from cells.inverter import noise
    return {cell: noise.noise_table(c, cell) for cell in ("dinv6", "dinv14")}


def plan(designs: dict, mc_seeds: int = 2, noise_seeds: int = 2) -> list[Pair]:
    """Every pair of decks the report runs: per TDC (`designs`: block -> tdc_bench.Design)
    Monte Carlo seeds at typical (both cases) and noise runs at both CI jitter corners
    (window_tail); the flip-flop's Monte Carlo decks (parse_once)."""
    from cells.srff import bench as srff   # as tdc_flow does: the flop's benches
    pairs: list[Pair] = []
    ci = tdc_flow.SCOPES["ci"]
    typ = kit.TYPICAL[0]
    # the nominal taps runs every window rests on, all in one batch
    runner.run([tb.taps_job(d, c, periods=tdc_flow.NOMINAL_PERIODS) for d in designs.values()
                for c in ci.jitter_corners], progress=False)
    for block, d in designs.items():
        win = tdc_flow.windows(d, [typ])[typ.name]
        for s in range(tdc_flow.MC_SEED0, tdc_flow.MC_SEED0 + mc_seeds):
            new = tb.taps_job(d, typ, bench="taps_mc", seed=s, window=win)
            old = runner.Job(**{**new.__dict__, "bench": "eq_mc_parsed_twice", "parse_once": False})
            pairs.append(Pair("parse_once", f"{block} Monte Carlo seed {s}", old, new))
            old = tb.taps_job(d, typ, bench="eq_mc_tail_0p3", seed=s, window=_old_window(win))
            pairs.append(Pair("window_tail", f"{block} Monte Carlo seed {s}", old, new))
        wins = tdc_flow.windows(d, ci.jitter_corners)
        for c in ci.jitter_corners:
            tables = _noise_tables(c)
            for s in range(tdc_jitter.SEED0, tdc_jitter.SEED0 + noise_seeds):
                new = tb.noise_job(d, c, wins[c.name], ci.jitter_nt, tables, s, t0=tdc_jitter.NOISE_T0)
                old = tb.noise_job(d, c, _old_window(wins[c.name]), ci.jitter_nt, tables, s,
                                   t0=tdc_jitter.NOISE_T0, bench="eq_jitter_tail_0p3")
                pairs.append(Pair("window_tail", f"{block} noise run {s} at {c.name}", old, new))
    for block, d in designs.items():     # save_measured: one deck of every kind at typical
        win = tdc_flow.windows(d, [typ])[typ.name]
        news = [("nominal taps", tb.taps_job(d, typ, periods=tdc_flow.NOMINAL_PERIODS)),
                ("conversion", tdc_flow._conversion_jobs(d, [typ])[0][1]),
                ("Monte Carlo seed 1", tb.taps_job(d, typ, bench="taps_mc", seed=tdc_flow.MC_SEED0, window=win)),
                ("noise run 1", tb.noise_job(d, typ, win, ci.jitter_nt, _noise_tables(typ), tdc_jitter.SEED0,
                                             t0=tdc_jitter.NOISE_T0)),
                ("two-period literal point", tb.point_job(d, typ, 0.5 * sum(d.span))),
                ("racing point", tb.racing_job(d, typ, 0.5 * sum(d.span)))]
        for what, new in news:   # times (s) compared to TIME_TOL_S; codes, currents, charges exactly
            pairs.append(Pair("save_measured", f"{block} {what}", _unsaved(new), new,
                              times=what.startswith(("nominal", "Monte", "noise"))))
    pairs.append(Pair("save_measured", "srff threshold point", _unsaved(srff.job(typ, 5e-12, 0, "threshold")),
                      srff.job(typ, 5e-12, 0, "threshold"), times=False))
    for s in range(1, 1 + mc_seeds):
        new = srff.job(typ, 5e-12, 0, "mc", s)     # d 5 ps before the clock: a clean decision
        old = runner.Job(**{**new.__dict__, "bench": "eq_mc_parsed_twice", "parse_once": False})
        pairs.append(Pair("parse_once", f"srff Monte Carlo seed {s}", old, new, times=False))
    return pairs


def deck_fingerprint(job: runner.Job) -> str:
    """The content of a job's deck and of every project file it includes, wherever the
    repository, build folder and kit lie (a clone elsewhere, or a machine whose PDK_ROOT is
    elsewhere, gives the same fingerprint), and how it is run. Kit files count by their place
    in the kit, not their bytes: the report is about the project's decks, as CI runs them."""
    import hashlib
    import re
    kit_root = str(kit.pdk_root())

    def norm(text: str) -> str:
        return (text.replace(str(runner.BUILD), "<build>").replace(str(runner.REPO), "<repo>")
                .replace(kit_root, "<kit>"))

    def add(h, text: str, depth: int = 0) -> None:
        h.update(norm(runner.spice_content(text)).encode())     # comment lines do not count
        names = re.findall(r'^\s*\.(?:include|inc|lib)\s+"?([^"\s]+)"?', text, re.I | re.M)
        for name in sorted(set(names + re.findall(r'file="([^"]+)"', text))):
            p = Path(name)
            if not p.is_absolute() or depth > 8 or p.is_relative_to(kit_root):
                continue          # kit files (on ngspice's search path or under PDK_ROOT)
            if not p.is_file():
                h.update(f"{norm(name)}:missing".encode())
            elif p.suffix in (".sp", ".cir", ".spice", ".lib"):
                add(h, p.read_text(errors="replace"), depth + 1)
            else:
                h.update(hashlib.sha256(p.read_bytes()).digest())
    h = hashlib.sha256()
    add(h, job.deck)
    h.update(f"parse_once={job.parse_once}".encode())
    return h.hexdigest()[:20]


def _unsaved(job: runner.Job) -> runner.Job:
    """The job's deck as it was before deck.saves: without its `.save` line."""
    if "\n.save " not in job.deck:
        raise ValueError(f"{job.block}/{job.bench}: the deck has no .save line to take out")
    deck = "\n".join(l for l in job.deck.splitlines() if not l.startswith(".save ")) + "\n"
    return runner.Job(**{**job.__dict__, "bench": f"eq_unsaved_{job.bench}", "deck": deck})


def compare(old: dict, new: dict, times: bool) -> dict:
    """Largest difference over the measures both runs have (s for times), and whether every
    measure is there in both and within tolerance (times) or equal (others)."""
    keys = sorted(set(old) | set(new))
    missing = [k for k in keys if k not in old or k not in new]
    diffs = {k: abs(float(new[k]) - float(old[k])) for k in keys if k in old and k in new}
    worst = max(diffs.values()) if diffs else float("nan")
    finite = all(math.isfinite(v) for v in diffs.values())
    ok = bool(diffs) and not missing and finite and (worst <= TIME_TOL_S if times else worst == 0.0)
    return {"measures": len(diffs), "missing": missing, "max_abs_diff": worst, "agree": ok}


def _transitions(values: dict) -> np.ndarray:
    x = np.array([values[f"x{k}_0"] for k in range(tb.N_CODES)]) - values["tsta0"]
    c = np.array([values[f"c{k}_0"] for k in range(tb.N_CODES)]) - values["tsto0"]
    return tb.composite_transitions(x, c, 0.0)


def figure_check(old: dict, new: dict) -> dict:
    """Max |DNL| and |INL| of the composite transitions, old and new (the flip-flop threshold,
    the same for both, does not enter), each within FIGURE_MARGIN_SHARE of its margin."""
    out = {}
    sp = spec.committed()
    for rid, key in (("dnl", "dnl_max_lsb"), ("inl", "inl_max_lsb")):
        a, b = tb.figures(_transitions(old))[key], tb.figures(_transitions(new))[key]
        margin = sp.row(rid).limit.margin(a)
        out[key] = {"old": a, "new": b, "margin": margin,
                    "agree": bool(margin > 0 and abs(b - a) <= FIGURE_MARGIN_SHARE * margin)}
    return out


def jitter_bound_case(designs: dict, long_forms: dict) -> list[dict]:
    """Old and new verdict of the jitter row at each CI corner, from the committed long forms
    (`long_forms`: block -> jitter_long.json path)."""
    row = spec.committed().row("jitter")
    n_new = row.bound.runs_for("ci")
    out = []
    for block, d in designs.items():
        lf = tdc_jitter.read_long(long_forms[block], tdc_flow.fingerprint(d),
                                  tdc_flow.SCOPES["full"].jitter_nt, block)["corners"]
        for c in tdc_flow.SCOPES["ci"].jitter_corners:
            x, cc = np.array(lf[c.name]["x15_ps"]), np.array(lf[c.name]["c15_ps"])
            n_old = OLD_JITTER_RUNS[(block, c.name)]
            est_old = float(np.hypot(x[:n_old].std(ddof=1), cc[:n_old].std(ddof=1)))
            est_new = float(np.hypot(x[:n_new].std(ddof=1), cc[:n_new].std(ddof=1)))
            ucb = tdc_jitter.upper_bound(x[:n_new].var(ddof=1), cc[:n_new].var(ddof=1), n_new,
                                         row.bound.confidence)
            out.append({"block": block, "corner": c.name, "old_runs": n_old, "old_estimate_ps": est_old,
                        "old_verdict": row.limit.holds(est_old), "new_runs": n_new,
                        "new_estimate_ps": est_new, "new_bound_ps": ucb,
                        "new_verdict": row.limit.holds(ucb), "limit_ps": row.limit.value})
    return out


def _run_once(jobs: list[runner.Job]) -> dict:
    """{run folder: result}, each folder run once: one new deck serves several cases."""
    unique = {j.run_dir: j for j in jobs}
    return dict(zip(unique, runner.run(list(unique.values()))))


def run(designs: dict, long_forms: dict, mc_seeds: int = 2, noise_seeds: int = 2) -> dict:
    pairs = plan(designs, mc_seeds, noise_seeds)
    done = _run_once([j for p in pairs for j in (p.old, p.new)])
    olds, news = [done[p.old.run_dir] for p in pairs], [done[p.new.run_dir] for p in pairs]
    rows = []
    for p, o, n in zip(pairs, olds, news):
        row = {"case": p.case, "label": p.label, "old_bench": p.old.bench, "new_bench": p.new.bench,
               "corner": p.new.corner, "point": p.new.point, "times": p.times,
               "new_deck": deck_fingerprint(p.new), "old_deck": deck_fingerprint(p.old),
               "old_cpu_s": o.cpu_s, "new_cpu_s": n.cpu_s, **compare(o.values, n.values, p.times)}
        if p.times and "x0_0" in n.values and "Monte Carlo" in p.label:
            row["figures"] = figure_check(o.values, n.values)
        rows.append(row)
    data = {"note": "python -m shortforms: every replaced CI short form against its replacement",
            "time_tol_s": TIME_TOL_S, "figure_margin_share": FIGURE_MARGIN_SHARE,
            "tail_after_last_s": {"old": OLD_TAIL_AFTER_LAST, "new": tdc_flow.TAIL_AFTER_LAST},
            "workers": runner.workers_default(),
            "pairs": rows, "jitter_bound": jitter_bound_case(designs, long_forms)}
    return data


# Levers that change the steps a transient takes, measured and not taken: each moves a
# measured time by more than TIME_TOL_S (the report holds that, tests/test_ci_speed.py).
NOT_TAKEN = {
    "noopiter": ("operating point by gmin stepping at once, without the direct Newton attempt", "noopiter"),
    "gear": ("Gear integration instead of the trapezoidal rule", "method=gear"),
    "klu": ("KLU instead of the default sparse solver", "klu"),
    "trtol3": ("truncation-error tolerance trtol=3 instead of 1", None),
}


def _with_options(job: runner.Job, key: str) -> runner.Job:
    from . import deck
    extra = NOT_TAKEN[key][1]
    new_opts = deck.TIMING_OPTIONS.replace("trtol=1", "trtol=3") if extra is None else f"{deck.TIMING_OPTIONS} {extra}"
    if deck.TIMING_OPTIONS not in job.deck:
        raise ValueError(f"{job.block}/{job.bench}: no '{deck.TIMING_OPTIONS}' line to change")
    return runner.Job(**{**job.__dict__, "bench": f"eq_not_taken_{key}", "deck": job.deck.replace(deck.TIMING_OPTIONS, new_opts)})


def not_taken(designs: dict) -> list[dict]:
    """Each lever of NOT_TAKEN on the first Monte Carlo deck of each TDC at every Monte Carlo
    corner of the long form (typical and ss_1p08_120): the largest change of a measured time against the deck CI runs,
    and both runs' CPU. (At typical alone the operating-point lever moved the Vernier by
    0.032 ps and the delay line not at all; at ss_1p08_120 it moved the delay line by 0.139 ps.)"""
    plan_ = []
    for block, d in designs.items():
        for c in tdc_flow.SCOPES["full"].mc_corners:
            win = tdc_flow.windows(d, [c])[c.name]
            base = tb.taps_job(d, c, bench="taps_mc", seed=tdc_flow.MC_SEED0, window=win)
            plan_ += [(block, c.name, key, base, _with_options(base, key)) for key in NOT_TAKEN]
    done = _run_once([j for *_, a, b in plan_ for j in (a, b)])
    out = []
    for block, corner, key, a, b in plan_:
        ra, rb = done[a.run_dir], done[b.run_dir]
        c = compare(ra.values, rb.values, True)
        out.append({"block": block, "corner": corner, "lever": key, "what": NOT_TAKEN[key][0],
                    "max_abs_diff": c["max_abs_diff"], "measures": c["measures"],
                    "ci_cpu_s": ra.cpu_s, "lever_cpu_s": rb.cpu_s})
    return out


def _pair_holds(r: dict) -> bool:
    """A pair's own numbers, not its stored flag: every measure in both runs, and the largest
    difference within TIME_TOL_S (decks that measure times only) or none at all (decks that
    also measure voltages, currents or charges)."""
    d, n = r.get("max_abs_diff"), r.get("measures")
    if not isinstance(d, (int, float)) or not math.isfinite(d) or not isinstance(n, int) or n < 1:
        return False
    return not r.get("missing") and (d <= TIME_TOL_S if r.get("times", True) else d == 0.0)


def _figure_holds(f: dict) -> bool:
    a, b, m = f.get("old"), f.get("new"), f.get("margin")
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in (a, b, m)):
        return False
    return m > 0 and abs(b - a) <= FIGURE_MARGIN_SHARE * m


def verdict(data: dict) -> list[str]:
    """What in a report does not hold (empty: every case agrees), from its numbers, never from
    its stored flags. A report without a case, a Monte Carlo pair without its figures, or a
    jitter corner missing, does not hold either."""
    bad = []
    pairs = data.get("pairs") or []
    for need in ("parse_once", "window_tail", "save_measured"):
        if not [r for r in pairs if r.get("case") == need]:
            bad.append(f"no pairs of case {need}")
    for r in pairs:
        what = f"{r.get('case')} {r.get('label')}"
        if not _pair_holds(r):
            bad.append(f"{what}: largest difference {r.get('max_abs_diff')} over {r.get('measures')} "
                       f"measures (missing {r.get('missing')})")
        if "Monte Carlo" in str(r.get("label")) and r.get("times", True):
            figs = r.get("figures") or {}
            for k in ("dnl_max_lsb", "inl_max_lsb"):
                if k not in figs or not _figure_holds(figs[k]):
                    bad.append(f"{what}: {k} {figs.get(k)}")
    jb = data.get("jitter_bound") or []
    if len(jb) != 4:
        bad.append(f"jitter_bound: {len(jb)} corners, not the 4 of both TDCs at both CI corners")
    limit = spec.committed().row("jitter").limit
    for j in jb:
        old, new = limit.holds(j.get("old_estimate_ps")), limit.holds(j.get("new_bound_ps"))
        below = isinstance(j.get("new_estimate_ps"), float) and j["new_estimate_ps"] < j.get("new_bound_ps", 0)
        if not (old and new and below):
            bad.append(f"jitter_bound {j.get('block')} {j.get('corner')}: old {old}, new {new}, "
                       f"estimate under its bound {below}")
    return bad


def markdown(data: dict) -> str:
    L = ["# CI short forms made cheaper, each against the form it replaced (issue 20)", "",
         "Made by `python -m shortforms` (data: `docs/ci_speed.json`, which "
         "`tests/test_ci_speed.py` holds: every case agrees, and its new decks are CI's decks of today). "
         f"Bar: every measured time within {TIME_TOL_S * 1e12:g} ps, Monte Carlo DNL and INL within "
         f"{FIGURE_MARGIN_SHARE:g} of their margin; a deck that also measures voltages, currents or charges "
         "(flip-flop, conversion, literal points) equal in every measure. CPU seconds are each run's own, "
         f"taken with up to {data.get('workers', '?')} runs side by side on the machine: a rough guide, "
         "not the gain "
         "(the gain is the CI run's, README).", "",
         "| case | run | measures | largest difference | old CPU (s) | new CPU (s) | agrees |",
         "|---|---|---|---|---|---|---|"]
    for r in data["pairs"]:
        d = r["max_abs_diff"]
        diff = f"{d * 1e12:.3g} ps" if r.get("times", True) else f"{d:.3g} (any unit)"
        L.append(f"| {r['case']} | {r['label']} | {r['measures']} | {diff} | {r['old_cpu_s']:.1f} | "
                 f"{r['new_cpu_s']:.1f} | {'yes' if _pair_holds(r) else 'NO'} |")
    L += ["", "Monte Carlo figures, old against new:", "",
          "| case | run | max abs DNL old / new (LSB) | max abs INL old / new (LSB) |", "|---|---|---|---|"]
    for r in data["pairs"]:
        f = r.get("figures")
        if f:
            L.append(f"| {r['case']} | {r['label']} | {f['dnl_max_lsb']['old']:.5f} / {f['dnl_max_lsb']['new']:.5f} "
                     f"| {f['inl_max_lsb']['old']:.5f} / {f['inl_max_lsb']['new']:.5f} |")
    if data.get("not_taken"):
        L += ["", "Levers measured and not taken (the first Monte Carlo deck of each TDC at every Monte "
              "Carlo corner of the long form, against the deck CI runs): each changes the steps of the "
              f"transient and moves a measured time by more than {TIME_TOL_S * 1e12:g} ps on at least one "
              "TDC. The two CPU columns were taken at different times under different loads: they do not "
              "give the lever's gain.", "",
              "| block | corner | lever | largest time difference (ps) | CI deck CPU (s) | with the lever (s) |",
              "|---|---|---|---|---|---|"]
        for r in data["not_taken"]:
            L.append(f"| {r['block']} | {r.get('corner', '-')} | {r['what']} | {r['max_abs_diff'] * 1e12:.3f} | "
                     f"{r['ci_cpu_s']:.1f} | {r['lever_cpu_s']:.1f} |")
    L += ["", "Jitter verdict (the runs of the committed long forms; limit "
          f"{data['jitter_bound'][0]['limit_ps']:g} ps):", "",
          "| block | corner | old: runs, estimate (ps), verdict | new: runs, estimate, 99 % bound (ps), verdict |",
          "|---|---|---|---|"]
    for j in data["jitter_bound"]:
        L.append(f"| {j['block']} | {j['corner']} | {j['old_runs']}, {j['old_estimate_ps']:.3f}, "
                 f"{'PASS' if j['old_verdict'] else 'FAIL'} | {j['new_runs']}, {j['new_estimate_ps']:.3f}, "
                 f"{j['new_bound_ps']:.3f}, {'PASS' if j['new_verdict'] else 'FAIL'} |")
    bad = verdict(data)
    L += ["", "Verdict: " + ("every case agrees." if not bad else "DOES NOT HOLD: " + "; ".join(bad)), ""]
    return "\n".join(L)
