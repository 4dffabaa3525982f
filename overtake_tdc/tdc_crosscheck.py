"""Cross-checks of the TDC figures that need runs of their own (table: docs/cross-checks.md).

The short form reports figures from the composite transient, the conversion deck and the
noise runs. What holds them, besides the committed literal curve at typical:

* **literal ends** at every CI corner: T1 and T15 bisected on warm racing runs (a warm-up
  period, then both edges racing as in a conversion, every flip-flop read; tdc_bench.
  racing_deck). They give the reported offset (the composite curve is shifted onto them:
  the composite offset rests on the flip-flop threshold of the cell bench, 18 ps off at
  typical on the delay line, 24 ps on the Vernier) and a literal LSB at every corner.
* **point reads**: the full literal conversion (two periods, through the decoder) just
  below and above the reported T1 and T15: an independent method confirms the offset.
* **first transitions at the skewed corners**: T1..T4 bisected literally at sf and fs, where
  one flip-flop threshold for all flip-flops (the composite form's assumption) is least sure.
* **power, several conversions**: the supply current averaged over four conversions that
  each toggle every output bit, against the one conversion the short form reports; and a
  hand estimate from the switched capacitance of the netlist.
* **conversion time over codes**: 0->15, 15->0, 7->8 and 8->7 at every CI corner, each final
  code held against the transfer curve, the worst reported.

What is too slow for CI (a Vernier literal point costs 180 s) is run here as the long form
and committed beside the block's netlist (`crosscheck_long.json`, a few KB, keyed by the
netlist's fingerprint); CI tests read it against the figures CI measures.

    python -m tdc_delayline.bench --crosscheck     (or tdc_vernier)
"""
from __future__ import annotations

import json
from pathlib import Path

import numpy as np

from . import kit, runner, tdc_flow
from . import tdc_bench as tb

LONG_FILE = "crosscheck_long.json"
READ_DELTA_LSB = 0.05     # point reads this far either side of a literal transition: the
                          # warm racing and two-period literal forms agree to 0.004 LSB at typical
SKEWED = "sf_1p08_m40,fs_1p08_m40"
FIRST_LEVELS = (1, 2, 3, 4)
MID_CODES = (7, 8)        # 0111 <-> 1000: every bit moves, through the decoder's carry chain
POWER_PERIODS = 4
MID_LEAD = 1              # mid-code pairs start from a settled period at the first code
ENDS_TOL = 0.3e-12        # T1 and T15 bracketed to 0.3 ps: the offset to 0.15 ps, the LSB to 0.02 ps


class CrossCheckError(RuntimeError):
    """A committed long-form result that does not belong to this netlist, or is missing."""


def long_path(d: tb.Design) -> Path:
    if d.reference is None:
        raise CrossCheckError(f"{d.block}: only the committed design has a long-form cross-check file")
    return Path(d.reference).parent / LONG_FILE


def load_long(d: tb.Design) -> dict:
    p = long_path(d)
    cmd = f"python -m {d.block}.bench --crosscheck"
    if not p.is_file():
        raise CrossCheckError(f"missing {p}: run `{cmd}` (long form, about an hour on 4 cores)")
    data = json.loads(p.read_text())
    if data.get("fingerprint") != tdc_flow.fingerprint(d):
        raise CrossCheckError(f"{p} was made from another netlist: regenerate it with `{cmd}`")
    return data


# ------------------------------------------------------------------------------ literal ends
def _guesses(d: tb.Design, corners) -> dict[str, np.ndarray]:
    """Pin-time guesses of all 15 transitions per corner: the composite curve shifted by the
    literal-minus-composite offset measured at typical (in LSB, scaled to the corner)."""
    comp = tdc_flow.transfer(d, corners)
    ref = json.loads(Path(d.reference).read_text())
    typ = comp.get(kit.TYPICAL[0].name) or tdc_flow.transfer(d, [kit.TYPICAL[0]])[kit.TYPICAL[0].name]
    shift_lsb = float(np.mean(np.array(ref["transitions_ps"]) - np.array(typ["transitions_ps"]))) / typ["lsb_ps"]
    return {n: (np.array(f["transitions_ps"]) + shift_lsb * f["lsb_ps"]) * 1e-12 for n, f in comp.items()}


def level_searches(d: tb.Design, corners, levels_at: dict[str, tuple], guesses=None) -> list[tb.LevelSearch]:
    """One search per corner and level group, bracketed +-half an LSB around the guesses
    (pin times turned into source delays: the bench drivers delay STOP and START alike)."""
    g = guesses or _guesses(d, corners)
    out = []
    for c in corners:
        t = g[c.name]
        lsb = (t[-1] - t[0]) / 14
        for levels in levels_at[c.name]:
            lo, hi = t[levels[0] - 1] - 0.5 * lsb, t[levels[-1] - 1] + 0.5 * lsb
            out.append(tb.LevelSearch(c, tuple(levels), lo, hi, lsb))
    return out


def literal_ends(d: tb.Design, corners, guesses=None) -> dict[str, dict]:
    """T1 and T15 per corner, warm racing runs bisected to the block's literal tolerance."""
    res = tb.literal_levels(d, level_searches(d, corners, {c.name: ((1,), (15,)) for c in corners}, guesses),
                            ENDS_TOL, racing=True, warm=True, bench="literal_ends")
    out = {}
    for c in corners:
        a, b = res[f"{c.name}:T1"], res[f"{c.name}:T15"]
        t1, t15 = a["transitions_s"][1], b["transitions_s"][15]
        out[c.name] = {"t1_ps": t1 * 1e12, "t15_ps": t15 * 1e12, "lsb_ps": (t15 - t1) / 14 * 1e12,
                       "offset_ps": (t1 - (t15 - t1) / 14) * 1e12, "runs": a["runs"] + b["runs"],
                       "source_to_pin": a["source_to_pin"], "tol_ps": ENDS_TOL * 1e12}
    return out


def literal_curves(d: tb.Design, corners, guesses=None) -> dict[str, dict]:
    """All 15 transitions per corner on warm racing runs (the literal ends' method): the shape
    the composite figures are corrected with at that corner (tdc_flow.characterise)."""
    levels = tuple(range(1, tb.N_CODES))
    res = tb.literal_levels(d, level_searches(d, corners, {c.name: (levels,) for c in corners}, guesses),
                            ENDS_TOL, racing=True, warm=True, bench="literal_curves")
    key = "-".join(map(str, levels))
    return {c.name: {"transitions_ps": [res[f"{c.name}:T{key}"]["transitions_s"][k] * 1e12 for k in levels],
                     "runs": res[f"{c.name}:T{key}"]["runs"], "reversals": res[f"{c.name}:T{key}"]["reversals"],
                     "tol_ps": ENDS_TOL * 1e12} for c in corners}


def curve_corners(d: tb.Design) -> tuple:
    """Where the long form takes whole literal curves: the block's literal corners but typical
    (which has the committed two-period reference). The Vernier's warm racing run costs 70 s,
    a curve about 100 of them: it keeps typical's shape (its lead-in makes the interaction an
    offset) and is checked on its first four transitions at the skewed corners."""
    typ = kit.TYPICAL[0].name
    return tuple(c for c in kit.corners(d.literal_corners or "ci") if c.name != typ)


def first_transitions(d: tb.Design, corners, tol: float, guesses=None, bench: str = "first_levels") -> dict:
    """T1..T4 per corner, cold racing runs (the power-up period shifts every transition alike,
    by 0.11 LSB on the delay line at typical: a shape check needs no warm-up)."""
    res = tb.literal_levels(d, level_searches(d, corners, {c.name: (FIRST_LEVELS,) for c in corners}, guesses),
                            tol, racing=True, warm=False, bench=bench)
    key = "-".join(map(str, FIRST_LEVELS))
    return {c.name: {"transitions_ps": [res[f"{c.name}:T{key}"]["transitions_s"][k] * 1e12 for k in FIRST_LEVELS],
                     "runs": res[f"{c.name}:T{key}"]["runs"], "tol_ps": tol * 1e12} for c in corners}


def shape_difference_lsb(literal_ps, composite_ps, lsb_ps: float) -> list[float]:
    """Literal minus composite transitions in LSB, less the straight line fitted to them: what
    a flip-flop threshold that differs from flip-flop to flip-flop moves (one transition, or
    odd against even). A common offset, or an LSB scaled by a percent (the power-up period of
    the cold racing runs is 1-2 % short on the Vernier), are the literal ends' to hold."""
    diff = np.asarray(literal_ps, float) - np.asarray(composite_ps, float)
    x = np.arange(len(diff))
    fit = np.polyval(np.polyfit(x, diff, 1), x)
    return ((diff - fit) / lsb_ps).tolist()


# ------------------------------------------------------------------------------ point reads
def _source(t_pin: float, s2p) -> float:
    slope, icpt = s2p
    return (t_pin - icpt) / slope


def point_reads(d: tb.Design, corners, ends: dict) -> dict[str, list]:
    """Two-period conversions through the decoder READ_DELTA_LSB below and above T1 and T15."""
    plan = []
    for c in corners:
        e = ends[c.name]
        dt = READ_DELTA_LSB * e["lsb_ps"]
        for level, t in ((1, e["t1_ps"]), (15, e["t15_ps"])):
            for side in (-1, 1):
                plan.append((c, level, side, _source((t + side * dt) * 1e-12, e["source_to_pin"])))
    res = runner.run([tb.point_job(d, c, x, "point_reads") for c, _, _, x in plan], progress=False)
    out: dict = {}
    for (c, level, side, _), r in zip(plan, res):
        out.setdefault(c.name, []).append({"level": level, "side": side, "pin_ps": (r["tsto"] - r["tsta"]) * 1e12,
                                           "code": tb.read_code(r, c.vdd)})
    return out


def reads_confirm(reads: list[dict], t1_ps: float, t15_ps: float) -> list[str]:
    """What the point reads contradict in a reported T1 / T15 (empty: nothing): each read
    below a reported transition must give a code under its level, each above at least it."""
    bad = []
    for r in reads:
        t = t1_ps if r["level"] == 1 else t15_ps
        if r["pin_ps"] < t and r["code"] >= r["level"]:
            bad.append(f"code {r['code']} at {r['pin_ps']:.2f} ps, below the reported T{r['level']} = {t:.2f} ps")
        if r["pin_ps"] > t and r["code"] < r["level"]:
            bad.append(f"code {r['code']} at {r['pin_ps']:.2f} ps, above the reported T{r['level']} = {t:.2f} ps")
    return bad


# ------------------------------------------------------------------------------ power, conversion
def power_several(d: tb.Design, corners) -> dict[str, dict]:
    """Supply current averaged over POWER_PERIODS conversions alternating 15 and 0 after a
    warm-up at 0 (every output bit toggles in each), and the last one's charge alone."""
    lo, hi = d.span
    delays = [hi if i % 2 == 0 else lo for i in range(POWER_PERIODS)]
    res = runner.run([tb.conversion_job(d, c, lo, hi, delays=delays, bench="power_several") for c in corners],
                     progress=False)
    return {c.name: {"power_avg_uw": -r["idut"] * c.vdd * 1e6,
                     "power_last_uw": -r["qlast"] * c.vdd / tb.PERIOD * 1e6, "periods": POWER_PERIODS}
            for c, r in zip(corners, res)}


def conversion_pairs(d: tb.Design, corners, ends: dict) -> dict[str, list]:
    """0->15, 15->0 and mid-code pairs per corner (input at the middle of a code, from the
    literal transitions), each conversion time and its check. In a mid-code pair the first
    code is held for a full period after the warm-up (tb.conversion_deck's `lead`): its input
    lies half an LSB from a transition of a settled period (the literal ends), and the
    power-up period is not one (on the footer flip-flop of issue 22 it read the Vernier's
    middle of code 7 as 8 at sf_1p08_m40). The 0->15 and 15->0 pairs start far outside the
    range, where any period reads the end code: they are CI's own decks."""
    plan = []
    lo, hi = d.span
    for c in corners:
        e = ends[c.name]
        mid = {k: _source((e["t1_ps"] + (k - 0.5) * e["lsb_ps"]) * 1e-12, e["source_to_pin"]) for k in MID_CODES}
        a, b = MID_CODES
        for x, y, want, lead in ((lo, hi, 15, 0), (hi, lo, 0, 0), (mid[a], mid[b], b, MID_LEAD),
                                 (mid[b], mid[a], a, MID_LEAD)):
            plan.append((c, x, y, want, lead))
    res = runner.run([tb.conversion_job(d, c, x, y, full=1, bench="conversion_pairs", lead=lead)
                      for c, x, y, _, lead in plan],
                     progress=False)
    out: dict = {}
    for (c, x, y, want, lead), r in zip(plan, res):
        code = sum(int(r[f"q{k}_end"] > c.vdd / 2) << k for k in range(4))
        chk = tb.conversion_check(r, c.vdd, y, want, lead)
        chk.update({"from_ps": x * 1e12, "to_ps": y * 1e12, "final_code": code, "lead_periods": lead})
        out.setdefault(c.name, []).append(chk)
    return out


# ------------------------------------------------------------------------------ the long form
def long_form(d: tb.Design, corners=None) -> dict:
    cs = list(corners or kit.corners("ci"))
    guesses = _guesses(d, cs)
    ends = literal_ends(d, cs, guesses)
    curves = literal_curves(d, curve_corners(d), guesses) if curve_corners(d) else {}
    data = {"fingerprint": tdc_flow.fingerprint(d), "block": d.block, "corners": [c.name for c in cs],
            "ends": ends, "curves": curves, "reads": point_reads(d, cs, ends),
            "first": first_transitions(d, kit.corners(SKEWED), ENDS_TOL, guesses),
            "power": power_several(d, cs), "conversion": conversion_pairs(d, cs, ends),
            "note": "overtake_tdc.tdc_crosscheck.long_form: literal ends (warm racing), point reads, "
                    "first transitions at sf/fs (cold racing), power over several conversions, conversion pairs"}
    p = long_path(d)
    p.write_text(json.dumps(data, indent=1, default=float) + "\n")
    return data


# ------------------------------------------------------------------------------ datasheet
def hand_power_uw(d: tb.Design, c) -> float:
    from sizing import power_model
    nets = [d.netlist, *tb.tdc.CELL_NETLISTS, kit.stdcell_spice()]
    return power_model.dynamic_power(nets, d.subckt, c) * 1e6


def summary(d: tb.Design, data: dict) -> dict:
    """The numbers of the datasheet's cross-check section (tdc_report.crosscheck_section), per
    CI corner: offsets and LSBs literal and composite, the point reads' verdict, power three
    ways, the conversion time and the worst over codes; and the skewed corners' first four."""
    long = load_long(d)
    rows = {}
    for name in long["corners"]:
        f, pc = data["transfer"].get(name), data["power_conversion"].get(name)
        if f is None or pc is None:
            continue
        worst = max(long["conversion"][name], key=lambda p: p["conversion_ns"])
        rows[name] = {"offset_ps": f["offset_ps"], "composite_offset_ps": f["composite"]["offset_ps"],
                      "reads_contradict": reads_confirm(long["reads"][name], f["transitions_ps"][0],
                                                        f["transitions_ps"][-1]),
                      "literal_lsb_ps": long["ends"][name]["lsb_ps"], "composite_lsb_ps": f["composite"]["lsb_ps"],
                      "power_uw": pc["power_uw"], "power_several_uw": long["power"][name]["power_avg_uw"],
                      "power_hand_uw": hand_power_uw(d, kit.corner(name)), "conversion_ns": pc["conversion_0to15_ns"],
                      "worst_conversion": worst}
    first = {}
    for name, v in long["first"].items():
        if name in data["transfer"]:
            f = data["transfer"][name]
            first[name] = max(abs(x) for x in shape_difference_lsb(v["transitions_ps"], f["transitions_ps"][:4],
                                                                    f["lsb_ps"]))
    return {"file": str(long_path(d).relative_to(long_path(d).parents[1])), "corners": rows, "first_lsb": first,
            "read_delta_lsb": READ_DELTA_LSB, "power_periods": POWER_PERIODS}
