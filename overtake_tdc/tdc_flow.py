"""Characterise one TDC design: every bench of the specification at a scope, figures stored
under build/results/<block>/ for the checker, and the data its datasheet is written from.

Short form (scope 'ci'): composite transfer at typical + extremes, 20 Monte Carlo seeds at
typical, power, conversion time and jitter at the same corners, and the literal bisection at
typical as the check of the composite form. Long form ('full'): all 45 corners, 200 seeds at
typical and at the slowest extreme, literal bisection at typical and the extremes.

Edge interaction. The composite form measures each line with the other line's edge far away.
In a Vernier the two edges race down the lines side by side, and a flip-flop that fires while
the START edge is still inside the next stage disturbs it. Without a lead-in that bows the
literal curve by 0.22 LSB against the composite one at typical; the committed Vernier's
lead-in stages turn it into an offset (tdc_vernier/netlist.py), which the composite form's
comparison with its literal reference removes. The literal curve (long form, or the
committed reference at typical) stays the truth: the composite figures are corrected by the
shape of literal minus composite, in LSB, mean removed (the offset stays the composite's): at
a corner with its own literal curve by that one, at any other corner by the one at typical
scaled to the corner's LSB (an estimate, marked `interaction: typical` in the figures).
Monte Carlo samples get the correction of their corner: mismatch moves the composite
transitions, the interaction is systematic.

Nominal decks use the merged simulation view (overtake_tdc/simview.py); Monte Carlo decks
keep every unit device.
"""
from __future__ import annotations

import time
from dataclasses import dataclass

from pathlib import Path

import numpy as np

from . import kit, results, runner, spec
from . import tdc_bench as tb

MC_SEED0 = 1


@dataclass
class Scope:
    name: str
    corners: tuple
    mc_corners: tuple
    mc_samples: int
    literal_corners: tuple
    jitter_corners: tuple
    jitter_seeds: object  # noise runs per (block, corner), tdc_jitter.Runs: differ only in their noise
    jitter_nt: float      # noise step (tdc_jitter docstring: 2 ps within 7 % of 1 ps, same seeds)


# Monte Carlo corners and sample counts are the specification's (spec/tdc.yaml `scopes`), so
# the flow runs exactly what the checker asks for.
_SPEC = spec.committed()
from . import tdc_jitter  # noqa: E402  (the jitter parts: run counts, jobs, figures)
SCOPES = {
    # jitter: the specification's runs per scope (its jitter row's `bound`), the row judged on
    # their upper confidence bound. CI's runs are the first runs of the committed long form.
    "ci": Scope("ci", kit.corners("ci"), _SPEC.mc_corners("ci"), _SPEC.mc_samples("ci"),
                kit.corners("typical"), kit.corners("tt_1p20_27,ss_1p08_120"),
                tdc_jitter.Runs(_SPEC.row("jitter").bound.runs_for("ci")), 2e-12),
    # long form jitter: 24 runs at every extreme corner, the figure to +-15 % (committed
    # digests: tdc_*/jitter_long.json)
    "full": Scope("full", kit.corners("full"), _SPEC.mc_corners("full"), _SPEC.mc_samples("full"),
                  kit.corners("ci"), kit.corners("ci"), tdc_jitter.Runs(_SPEC.row("jitter").bound.runs_for("full")),
                  2e-12),
}


def _flop_offsets(corners):
    from cells.srff import bench as srff   # the flop's own benches: cached runs are shared
    return srff.offsets(corners)


def _flop_sigma(c, samples):
    from cells.srff import bench as srff
    return srff.offset_sigma(c, samples)


# The nominal taps run measures the second of two periods: the first leaves the lines and
# flip-flops in a used state, as in a conversion. Measured on the Vernier at typical: taken
# from the power-up state, the STOP stage is 0.074 ps slower and the LSB 0.8 % smaller than in
# the literal two-period runs; the second period gives the literal LSB (11.513 ps) exactly.
NOMINAL_PERIODS = 2


def nominal_taps(d: tb.Design, corners) -> list[tuple[np.ndarray, np.ndarray]]:
    res = runner.run([tb.taps_job(d, c, periods=NOMINAL_PERIODS) for c in corners], progress=False)
    return [tb.tap_times(r, NOMINAL_PERIODS - 1) for r in res]


def transfer(d: tb.Design, corners) -> dict:
    """Composite transfer figures per corner (one transient each)."""
    phi = _flop_offsets(corners)
    out = {}
    for c, (x, ck) in zip(corners, nominal_taps(d, corners)):
        t = tb.composite_transitions(x, ck, phi[c.name])
        figs = tb.figures(t, ofs_transition_s=(x - ck + phi[c.name])[0])
        figs["phi_ps"] = phi[c.name] * 1e12
        out[c.name] = figs
    return out


def interaction_shape(literal_ps, composite_ps) -> np.ndarray:
    """Literal minus composite transitions, mean removed, in LSB of the composite curve (so
    that adding it back, scaled by the composite LSB, gives the literal curve exactly)."""
    lit, comp = np.asarray(literal_ps, float), np.asarray(composite_ps, float)
    diff = lit - comp
    return (diff - diff.mean()) / ((comp[-1] - comp[0]) / (len(comp) - 1))


def corrected(figs: dict, shape_lsb, source: str) -> dict:
    """Figures of composite transitions plus the interaction shape (LSB of this curve)."""
    t = np.asarray(figs["transitions_ps"]) + np.asarray(shape_lsb) * figs["lsb_ps"]
    keep = {k: v for k, v in figs.items() if k in ("phi_ps", "ofs_transition_ps", "seed")}
    out = {**tb.figures(t * 1e-12), **keep}
    out["interaction"] = source
    out["interaction_lsb"] = [float(x) for x in shape_lsb]
    out["composite"] = {k: figs[k] for k in ("transitions_ps", "lsb_ps", "offset_ps", "dnl_max_lsb", "inl_max_lsb")}
    return out


def on_literal_ends(figs: dict, t1_ps: float, t15_ps: float, source: str) -> dict:
    """The figures mapped onto literal T1 and T15 (t -> a + b t): offset and LSB become the
    literal ones, DNL and INL (endpoint-fitted, in LSB) are unchanged by such a map. The
    composite form's offset rests on the flip-flop threshold of the cell bench, whose edges
    are not the TDC's (18 ps off on the delay line at typical, 24 ps on the Vernier)."""
    t = np.asarray(figs["transitions_ps"], float)
    mapped = t1_ps + (t - t[0]) * (t15_ps - t1_ps) / (t[-1] - t[0])
    new = tb.figures(mapped * 1e-12)
    out = {**figs, **{k: new[k] for k in ("transitions_ps", "lsb_ps", "offset_ps", "full_scale_ps")}}
    out.update(offset_source=source, offset_shift_ps=float(mapped[0] - t[0]))
    return out


def literal_offsets(d: tb.Design, transfer: dict) -> dict:
    """Every corner's figures on literal ends: at typical those of the committed two-period
    reference, at the other CI corners those of the long-form cross-check (warm racing runs,
    overtake_tdc/tdc_crosscheck.py), at any other corner typical's literal shift scaled to the
    corner's LSB (marked as an estimate)."""
    from . import tdc_crosscheck   # it builds on this module
    import json
    ends = {n: (e["t1_ps"], e["t15_ps"], "literal ends at this corner")
            for n, e in tdc_crosscheck.load_long(d)["ends"].items()}
    typ = kit.TYPICAL[0].name
    ref = json.loads(Path(d.reference).read_text())["transitions_ps"]
    ends[typ] = (ref[0], ref[-1], "literal reference at this corner")
    out = {}
    for name, f in transfer.items():
        if name in ends:
            out[name] = on_literal_ends(f, *ends[name])
        else:
            t = transfer[typ]["transitions_ps"]
            shift_lsb = 0.5 * ((ends[typ][0] - t[0]) + (ends[typ][1] - t[-1])) / transfer[typ]["lsb_ps"]
            g = np.asarray(f["transitions_ps"])
            out[name] = on_literal_ends(f, g[0] + shift_lsb * f["lsb_ps"], g[-1] + shift_lsb * f["lsb_ps"],
                                        "typical's literal shift, scaled (estimate)")
    return out


# After the last crossing a window-run simulates this much more, then ends: nothing after the
# last crossing is measured, and a run that ends earlier is the same run up to its end (the
# same steps, every measured time to the last digit: docs/ci-speed.md). Mismatch and noise move
# a crossing by picoseconds; 0.1 ns is 20 times the largest such move. (0.3 ns until issue 20.)
TAIL_AFTER_LAST = 0.1e-9


def windows(d: tb.Design, corners) -> dict[str, tuple[float, float]]:
    """Per corner, START-to-STOP and STOP-to-end times for runs that repeat the nominal taps
    run (noise, mismatch): STOP 0.3 ns after the START edge's last crossing, the end
    TAIL_AFTER_LAST after the STOP edge's own, against the worst-corner `settle` (twice what
    typical needs). With a `race_guard_lsb`, STOP follows START that many LSB behind the last
    transition instead of after the whole START line: the edges overlap in time, never closer
    than the guard."""
    win = {}
    for c, (x, ck) in zip(corners, nominal_taps(d, corners)):
        if d.race_guard_lsb:
            t = x - ck
            gap = float(t.max() + d.race_guard_lsb * (t[-1] - t[1]) / (len(t) - 2))
            win[c.name] = (gap, max(float(ck.max()), float(x.max()) - gap) + TAIL_AFTER_LAST)
        else:
            win[c.name] = (float(x.max()) + 0.3e-9, float(ck.max()) + TAIL_AFTER_LAST)
    return win


def _mc_jobs(d: tb.Design, c, samples: int) -> list[runner.Job]:
    win = windows(d, [c])[c.name]
    return [tb.taps_job(d, c, bench="taps_mc", seed=s, window=win) for s in range(MC_SEED0, MC_SEED0 + samples)]


def monte_carlo(d: tb.Design, c, samples: int, shape_lsb=None, source: str = "") -> list[dict]:
    phi = _flop_offsets([c])[c.name]
    sig = _flop_sigma(c, min(samples, 200))
    seeds = range(MC_SEED0, MC_SEED0 + samples)
    res = runner.run(_mc_jobs(d, c, samples))
    out = []
    for s, r in zip(seeds, res):
        x, ck = tb.tap_times(r)
        # each flop's own threshold mismatch: independent devices, the flop's measured sigma
        dphi = np.random.default_rng(s).normal(0.0, sig, tb.N_CODES)
        f = tb.figures(tb.composite_transitions(x, ck, phi + dphi))
        f["seed"] = s
        out.append(f if shape_lsb is None else corrected(f, shape_lsb, source))
    return out


def _conversion_jobs(d: tb.Design, corners) -> list[tuple]:
    """From code 0 (input before the range) to code 15 (after it): every output bit moves,
    through the decoder's longest carry chain. Long form adds the way back (15 -> 0).
    Power: one 10 ns conversion in which every output bit toggles, the worst case (delay line
    at typical: 439 uW; a second period at the same code draws 399 uW)."""
    lo, hi = d.span
    long = len(corners) > len(kit.corners("ci"))
    pairs = [(lo, hi)] + ([(hi, lo)] if long else [])
    # (corner, job, the code the input after the range must read: 15, or 0 on the way back)
    return [(c, tb.conversion_job(d, c, a, b, full=1), tb.N_CODES - 1 if b == hi else 0)
            for c in corners for a, b in pairs]


def power_and_conversion(d: tb.Design, corners) -> dict:
    """Per corner the largest conversion time and power over the conversions run, each run's
    final code held against the code the input must give, and the literal reads of the code
    behind the reported conversion time (tb.read_check holds them together in the tests)."""
    jobs = _conversion_jobs(d, corners)
    out: dict = {}
    for (c, job, want), r in zip(jobs, runner.run([j for _, j, _ in jobs])):
        code = sum(int(r[f"q{k}_end"] > c.vdd / 2) << k for k in range(4))
        if code != want:
            raise tb.TdcError(f"{r.job.deck_path}: the conversion ends at code {code}, the input "
                              f"after the range must read {want}")
        power = -r["idut"] * c.vdd * 1e6
        if not power > 0:
            raise tb.TdcError(f"{r.job.deck_path}: the block drew {power:.4g} uW: a supply current "
                              f"of the wrong sign or none is a broken bench, not a figure")
        o = out.setdefault(c.name, {"conversion_ns": 0.0, "power_uw": 0.0})
        t = tb.conversion_time(r, c.vdd)
        if t * 1e9 >= o["conversion_ns"]:
            delay_to = d.span[1] if want else d.span[0]
            o.update(conversion_ns=t * 1e9, want=want, reads=tb.literal_reads(r, c.vdd, delay_to))
        o["power_uw"] = max(o["power_uw"], power)
    return out


def worst_over_codes(pc: dict, pairs: dict) -> None:
    """The reported conversion time is the worst over codes: the long form's code pairs
    (0->15, 15->0, 7->8, 8->7, tdc_crosscheck.conversion_pairs) where they are slower than
    the 0->15 conversion run here, whose own time and reads stay as `conversion_0to15_ns`."""
    for name, o in pc.items():
        o["conversion_0to15_ns"] = o["conversion_ns"]
        o["conversion_pair"] = "0->15"
        for p in pairs.get(name, []):
            if p["conversion_ns"] > o["conversion_ns"]:
                o["conversion_ns"] = p["conversion_ns"]
                o["conversion_pair"] = f"{p['from_ps']:.0f}->{p['to_ps']:.0f} ps, code {p['want']} (long form)"


def _jitter_jobs(d: tb.Design, corners, seeds, nt: float, scale: float = 1.0) -> list[tuple]:
    """(corner, job) of every noise run: `seeds` runs per corner (a number or tdc_jitter.Runs),
    each stage's source following its input by its cell's noise table, amplitude x scale."""
    from cells.inverter import noise
    tables = {c.name: {cell: noise.noise_table(c, cell) for cell in ("dinv6", "dinv14")} for c in corners}
    return tdc_jitter.jobs(d, corners, seeds, nt, tables, windows(d, corners), scale)


def _prefetch(jobs: list[runner.Job]) -> None:
    """Run jobs that need nothing from each other as one batch, in the order given (longest
    kind first), so the cores stay full: five 2-minute conversions alone on two cores leave
    one idle for a round. The benches then take these runs from the cache (same decks)."""
    runner.run(jobs)


def jitter(d: tb.Design, corners, seeds, nt: float) -> dict:
    """One conversion per run with a noise source on every delay-stage output, runs that differ
    only in the noise sequence: everything deterministic is identical from run to run, so the
    spread of a transition time over the runs is its noise jitter alone (overtake_tdc/tdc_jitter.py)."""
    jobs = _jitter_jobs(d, corners, seeds, nt)
    samples = tdc_jitter.collect(jobs, runner.run([j for _, j in jobs]), nt)
    return {name: tdc_jitter.figures(s) for name, s in samples.items()}


def literal_check(d: tb.Design, c, composite: dict, lit: dict | None = None) -> dict:
    """Literal bisection of all 15 transitions; agreement with the composite form in LSB."""
    tol = d.literal_tol
    lit = lit or tb.literal_transitions(d, c, tol, *d.span)
    figs = tb.figures(lit["transitions_s"])
    comp = np.array(composite["transitions_ps"])
    diff = comp - np.array(lit["transitions_s"]) * 1e12
    # the composite's absolute offset depends on the flop threshold taken from the cell
    # bench; LSB and linearity depend on differences only: compare after removing the mean
    shape = interaction_shape(np.array(lit["transitions_s"]) * 1e12, comp)
    return {"literal": figs, "runs": lit["runs"], "reversals": lit["reversals"],
            "mean_shift_ps": float(diff.mean()), "max_rel_diff_lsb": float(np.max(np.abs(shape))),
            "shape_lsb": shape.tolist(), "tol_ps": tol * 1e12}


def characterise(d: tb.Design, scope: str = "ci", literal: bool = True) -> dict:
    sc = SCOPES[scope]
    t0 = time.monotonic()
    _flop_offsets(sc.corners)
    _prefetch([j for _, j, _ in _conversion_jobs(d, sc.corners)]
              + [tb.taps_job(d, c, periods=NOMINAL_PERIODS) for c in sc.corners])
    _prefetch([j for c in sc.mc_corners for j in _mc_jobs(d, c, sc.mc_samples)]
              + [j for _, j in _jitter_jobs(d, sc.jitter_corners, sc.jitter_seeds, sc.jitter_nt)])
    data = {"scope": scope, "transfer": transfer(d, sc.corners)}
    typ = kit.TYPICAL[0].name
    if literal and scope == "full":
        lit_corners = kit.corners(d.literal_corners) if d.literal_corners else sc.literal_corners
        lits = tb.literal_transitions_at(d, lit_corners, d.literal_tol, *d.span)
        data["literal"] = {c.name: literal_check(d, c, data["transfer"][c.name], lits[c.name])
                           for c in lit_corners}
    if d.reference is not None and d.reference.is_file():
        data["reference"] = compare_reference(d, d.reference, data["transfer"][typ])
    shapes = {n: (np.array(v["shape_lsb"]), "literal") for n, v in (data.get("literal") or {}).items()}
    if typ not in shapes and "reference" in data:
        shapes[typ] = (np.array(data["reference"]["shape_lsb"]), "literal")
    if d.reference is not None:
        from . import tdc_crosscheck   # it builds on this module
        long = tdc_crosscheck.load_long(d)
        for name, cur in long.get("curves", {}).items():
            if name in data["transfer"] and name not in shapes:
                shapes[name] = (interaction_shape(cur["transitions_ps"], data["transfer"][name]["transitions_ps"]),
                                "literal")
    if typ in shapes:
        data["transfer"] = {n: corrected(f, *(shapes.get(n) or (shapes[typ][0], "typical")))
                            for n, f in data["transfer"].items()}
    if d.reference is not None:
        data["transfer"] = literal_offsets(d, data["transfer"])
    pc = power_and_conversion(d, sc.corners)
    if d.reference is not None:
        worst_over_codes(pc, long["conversion"])
    jit = jitter(d, sc.jitter_corners, sc.jitter_seeds, sc.jitter_nt)
    for name, f in data["transfer"].items():
        results.write(d.block, "transfer", name, f)
        results.write(d.block, "power", name, {"power_uw": pc[name]["power_uw"]})
        results.write(d.block, "conversion", name, {"conversion_ns": pc[name]["conversion_ns"]})
    for name, j in jit.items():
        results.write(d.block, "jitter", name, j)
    data["power_conversion"], data["jitter"] = pc, jit
    if d.reference is not None:
        from . import tdc_crosscheck
        data["crosscheck"] = tdc_crosscheck.summary(d, data)
    data["mc"] = {}
    for c in sc.mc_corners:
        shape, source = shapes.get(c.name) or ((shapes[typ][0], "typical") if typ in shapes else (None, ""))
        samples = monte_carlo(d, c, sc.mc_samples, shape, source)
        results.write_mc(d.block, "transfer", c.name, samples, MC_SEED0)
        data["mc"][c.name] = samples
    data["wall_s"] = time.monotonic() - t0
    return data


# ------------------------------------------------------------------ literal reference at typical
def fingerprint(d: tb.Design) -> str:
    """Content hash of the block's netlist and every cell netlist it uses (what the simulator
    reads: comment lines do not count, runner.spice_content)."""
    import hashlib
    h = hashlib.sha256()
    for p in (d.netlist,) + tb.tdc.CELL_NETLISTS:
        h.update(runner.spice_content(p.read_text()).encode())
    return h.hexdigest()[:16]


def write_reference(d: tb.Design, path) -> dict:
    """Long form at typical: literal bisection of all 15 transitions, kept in the repository
    (small JSON) so that CI can hold its composite short form against it."""
    import json
    c = kit.TYPICAL[0]
    lit = tb.literal_transitions(d, c, d.literal_tol, *d.span)
    ref = {"corner": c.name, "fingerprint": fingerprint(d), "tol_ps": d.literal_tol * 1e12, "runs": lit["runs"],
           "reversals": lit["reversals"], "transitions_ps": [t * 1e12 for t in lit["transitions_s"]],
           "note": "literal two-period runs bisected by overtake_tdc.tdc_flow.write_reference"}
    path.write_text(json.dumps(ref, indent=1) + "\n")
    return ref


def compare_reference(d: tb.Design, path, composite: dict) -> dict:
    """Composite transitions against the committed literal reference: the mean shift (the
    flip-flop threshold taken from the cell bench) and the largest remaining difference in LSB."""
    import json
    ref = json.loads(path.read_text())
    if ref["fingerprint"] != fingerprint(d):
        raise RuntimeError(f"{path} was made from another netlist: regenerate it with "
                           f"`python -m {d.block}.bench --reference` (long form: about 130 literal runs, an hour on 8 cores for the Vernier)")
    lit = np.array(ref["transitions_ps"])
    diff = np.array(composite["transitions_ps"]) - lit
    shape = interaction_shape(lit, composite["transitions_ps"])
    return {"mean_shift_ps": float(diff.mean()), "max_rel_diff_lsb": float(np.max(np.abs(shape))),
            "literal_lsb_ps": float((lit[-1] - lit[0]) / 14), "literal": tb.figures(lit * 1e-12),
            "shape_lsb": shape.tolist(), "tol_ps": ref["tol_ps"], "runs": ref["runs"]}


def cli(design, argv=None, doc: str = "", variants=None, datasheet: tuple[str, str] | None = None) -> None:
    """Command line shared by the TDC bench modules: characterise at a scope (optionally with
    the block's own variants, a callable adding entries to the data), or rewrite the literal
    reference at typical."""
    import argparse
    import json
    ap = argparse.ArgumentParser(description=doc.splitlines()[0] if doc else None)
    ap.add_argument("--scope", default="ci", choices=sorted(SCOPES))
    ap.add_argument("--no-literal", action="store_true")
    if variants:
        ap.add_argument("--variants", action="store_true", help="also run the block's variants")
    ap.add_argument("--reference", action="store_true",
                    help="rewrite the committed literal reference at typical and stop")
    ap.add_argument("--jitter-long", action="store_true",
                    help="rewrite the committed long-form jitter (jitter_long.json beside the netlist) and stop")
    ap.add_argument("--crosscheck", action="store_true",
                    help="rewrite the committed long-form cross-checks (overtake_tdc/tdc_crosscheck.py) and stop")
    a = ap.parse_args(argv)
    d = design()
    if a.jitter_long:
        path = Path(d.reference).parent / "jitter_long.json"
        sc = SCOPES["full"]
        figs = jitter(d, sc.jitter_corners, sc.jitter_seeds, sc.jitter_nt)
        data = tdc_jitter.write_long(path, figs, fingerprint(d), sc.jitter_nt)
        print(f"wrote {path} ({', '.join(data['corners'])})")
        return
    if a.crosscheck:
        from . import tdc_crosscheck   # it builds on this module
        tdc_crosscheck.long_form(d)
        print(f"wrote {tdc_crosscheck.long_path(d)}")
        return
    if a.reference:
        ref = write_reference(d, d.reference)
        print(f"wrote {d.reference} ({ref['runs']} literal runs)")
        return
    data = characterise(d, a.scope, literal=not a.no_literal)
    if datasheet:
        data["datasheet"] = {"title": datasheet[0], "intro": datasheet[1]}
    if variants and a.variants:
        variants(data)
    out = results.path(d.block, "characterise", a.scope)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(data, indent=1, default=float))
    print(f"wrote {out}")
