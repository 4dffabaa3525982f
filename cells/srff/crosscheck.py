"""The flip-flop's datasheet figures against second, independent measurements (issue 14).

    python -m cells.srff.crosscheck [--long]

* **threshold offset** (bisection, `bench.characterise`) against the swept bench
  (`bench.swept_threshold`): one transient, a clock train, d toggling before every edge at a
  listed lead, rising before one edge and falling before the next; the threshold is read off
  the literal decisions of each polarity. The figure must lie inside the bracket of *both*
  polarities (d rising / db falling, and the mirrored d falling / db rising), widened by
  TOL_THRESHOLD_PS.
* **clock to decision** (the slower of the two decisions at the largest overdrive) against
  the same swept transient, where the amplifier's outputs are timed at every edge: for each
  of the four cases (d rising or falling, caught or missed) the time is interpolated at the
  figure's overdrive, and the slowest is the check, within TOL_CLK_TO_DEC.
* **offset sigma** (Monte Carlo, seeds 1..20) against a disjoint seed range (2001..2060), the
  long form: its result is committed (`crosscheck_long.json`, written by `--long`, about 12
  CPU-minutes) and read by the CI test; the two sigmas within SIGMA_RATIO of each other.

Each comparison returns the list of what disagrees (empty: agrees). The short form (CI)
runs the swept bench at the `ci` corners: about 22 CPU-seconds per corner.
"""
from __future__ import annotations

import argparse
import hashlib
import json

import numpy as np

from overtake_tdc import report, kit, runner

from . import bench

LONG_RESULT = bench.HERE / "crosscheck_long.json"
# The swept bench's fine step is 1 ps and the figure must fall inside its bracket. Allowed
# beyond it: the flop's state dependence (up to 0.06 ps, the sweep's previous decision varies)
# and the 0.01 ps the bisection stops at. A factor of 2 or a flipped sign is > 8 ps away.
TOL_THRESHOLD_PS = 0.25
# Measured agreement 0.1-1.2 %: the swept bench times the amplifier at overdrives 10 ps apart
# and interpolates. The faster of the two decisions (what the datasheet printed until issue 14)
# is 8 % below the check at tt and 15-18 % at ss, sf, fs; a factor of 2 is 50-100 % off.
TOL_CLK_TO_DEC = 0.05
# Two Monte Carlo sigmas of 20 and 60 samples of one normal distribution differ by more than
# 1.6x in 1.6 % of draws (numpy, 400 000 draws; F distribution, 19 and 59 degrees of
# freedom); a sigma off by 2x with the check's own scatter inside 1.25x is caught.
SIGMA_RATIO = 1.6
CHECK_SEED0, CHECK_SAMPLES = 2001, 60    # disjoint from the datasheet's seeds 1..200


class CrossCheckError(AssertionError):
    """A figure and its cross-check disagree beyond the stated tolerance."""


# ----------------------------------------------------------------------------- threshold
def threshold_errors(offsets_ps: dict[str, float], sweep: dict[str, dict], tol: float = TOL_THRESHOLD_PS) -> list[str]:
    """Each corner's threshold offset inside the swept bench's bracket of both polarities."""
    bad = []
    for c, x in offsets_ps.items():
        for pol in ("rising_ps", "falling_ps"):
            lo, hi = sweep[c][pol]
            if not lo - tol <= x <= hi + tol:
                bad.append(f"{c}: threshold offset {x:+.3f} ps, the swept bench (d {pol[:-3]}) puts it "
                           f"in [{lo:+.2f}, {hi:+.2f}] ps (+-{tol} ps allowed)")
    return bad


# ----------------------------------------------------------------------------- clock to decision
def swept_clk_to_dec(points: list[dict], overdrive_ps: float) -> dict[str, float]:
    """Clock to decision at |overdrive| of each swept case, interpolated between the two
    nearest edges of that case on either side (no extrapolation)."""
    out = {}
    for pol in (+1, -1):
        for caught in (True, False):
            pts = sorted((abs(p["overdrive_ps"]), p["clk_to_dec_ps"]) for p in points
                         if p["polarity"] == pol and p["caught"] == caught and p["clk_to_dec_ps"] is not None)
            below = [p for p in pts if p[0] <= overdrive_ps]
            above = [p for p in pts if p[0] >= overdrive_ps]
            name = f"d {'rising' if pol > 0 else 'falling'}, {'caught' if caught else 'missed'}"
            if not below or not above:
                raise CrossCheckError(f"swept bench: no {name} edges on both sides of {overdrive_ps} ps overdrive")
            (x0, y0), (x1, y1) = below[-1], above[0]
            out[name] = y0 if x1 == x0 else y0 + (y1 - y0) * (overdrive_ps - x0) / (x1 - x0)
    return out


def clk_to_dec_errors(figures_ps: dict[str, float], sweep: dict[str, dict], overdrive_ps: float,
                      tol: float = TOL_CLK_TO_DEC) -> list[str]:
    """Each corner's clock to decision (the slower decision) against the slowest swept case."""
    bad = []
    for c, x in figures_ps.items():
        cases = swept_clk_to_dec(sweep[c]["points"], overdrive_ps)
        worst = max(cases.values())
        if not abs(x / worst - 1) <= tol:
            bad.append(f"{c}: clock to decision {x:.1f} ps, the swept bench's slowest case at "
                       f"{overdrive_ps:g} ps overdrive {worst:.1f} ps ({100 * (x / worst - 1):+.1f} %, "
                       f"allowed +-{100 * tol:.0f} %; cases {', '.join(f'{k} {v:.1f}' for k, v in cases.items())})")
    return bad


# ----------------------------------------------------------------------------- offset sigma
def sigma_errors(sigma_ps: float, check_ps: float, ratio: float = SIGMA_RATIO) -> list[str]:
    if not (sigma_ps > 0 and check_ps > 0):
        return [f"sigmas must be positive: {sigma_ps}, {check_ps}"]
    r = sigma_ps / check_ps
    if not 1 / ratio <= r <= ratio:
        return [f"offset sigma {sigma_ps:.3f} ps is {r:.2f}x the disjoint seeds' {check_ps:.3f} ps "
                f"(allowed 1/{ratio:g}..{ratio:g})"]
    return []


def _fingerprint() -> str:
    """The netlists the Monte Carlo result depends on (flop, and the inverters that drive it)."""
    h = hashlib.sha256()
    for p in (bench.NETLIST, bench.CELLS / "inverter" / "inverter.sp"):
        h.update(runner.spice_content(p.read_text()).encode())   # comment lines do not count
    return h.hexdigest()


def run_long() -> dict:
    c = kit.TYPICAL[0]
    mc = bench.characterise([], c, CHECK_SAMPLES, mc_seed0=CHECK_SEED0)["mc"]
    data = {"what": "flip-flop threshold offset, Monte Carlo over seeds disjoint from the datasheet's",
            "written_by": "python -m cells.srff.crosscheck --long", "netlists_sha256": _fingerprint(), **mc}
    LONG_RESULT.write_text(json.dumps(data, indent=1) + "\n")
    return data


MC_LONG = bench.HERE / "montecarlo_long.json"
MC_LONG_SAMPLES = 200     # the long form's count (spec/tdc.yaml scopes: full)
MC_LONG_SEED0 = 21        # after the CI's seeds 1..20, so the two samples are independent
MC_LONG_CORNERS = ("tt_1p20_27", "ss_1p08_120")


def run_mc_long() -> dict:
    """The long form's Monte Carlo: MC_LONG_SAMPLES seeds from MC_LONG_SEED0 at typical and at
    ss_1p08_120, the sigma the srff.offset_sigma_ps gate is judged on in the long form."""
    corners = {}
    for name in MC_LONG_CORNERS:
        corners[name] = bench.characterise([], kit.corner(name), MC_LONG_SAMPLES, mc_seed0=MC_LONG_SEED0)["mc"]
    data = {"what": "flip-flop threshold offset, Monte Carlo, long form (seeds disjoint from the CI's 1..20)",
            "written_by": "python -m cells.srff.crosscheck --long", "netlists_sha256": _fingerprint(),
            "corners": corners}
    MC_LONG.write_text(json.dumps(data, indent=1) + "\n")
    return data


def mc_long_errors(data: dict, ci_seeds=range(1, 21)) -> list[str]:
    """The long form's Monte Carlo against the srff.offset_sigma_ps gate: at each of
    MC_LONG_CORNERS, at least MC_LONG_SAMPLES seeds, none of them a CI seed, sigma the sample's
    own, under the gate."""
    g = bench.gate("offset_sigma_ps")
    bad = []
    for name in MC_LONG_CORNERS:
        mc = data.get("corners", {}).get(name)
        if mc is None:
            bad.append(f"{name}: no long-form Monte Carlo")
            continue
        seeds = set(range(mc["seeds"][0], mc["seeds"][1] + 1))
        if mc["samples"] < MC_LONG_SAMPLES or len(mc["offsets_ps"]) != mc["samples"] or len(seeds) != mc["samples"]:
            bad.append(f"{name}: {mc['samples']} samples ({len(mc['offsets_ps'])} offsets), need {MC_LONG_SAMPLES}")
        if not seeds.isdisjoint(ci_seeds):
            bad.append(f"{name}: seeds {mc['seeds']} overlap the CI's {min(ci_seeds)}..{max(ci_seeds)}")
        if abs(float(np.std(mc["offsets_ps"], ddof=1)) - mc["offset_sigma_ps"]) > 1e-9:
            bad.append(f"{name}: sigma {mc['offset_sigma_ps']} is not its offsets'")
        if not g.holds(mc["offset_sigma_ps"]):
            bad.append(f"{name}: sigma {mc['offset_sigma_ps']:.3f} ps over {mc['samples']} seeds, gate "
                       f"{g.name} {g.limit.text()}")
    return bad


def _load(path, made_by: str = "python -m cells.srff.crosscheck --long") -> dict:
    """A committed long-form result, refused if missing or made on other netlists."""
    fix = f"run `{made_by}` and commit the file"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: {fix}")
    data = json.loads(path.read_text())
    if data.get("netlists_sha256") != _fingerprint():
        raise CrossCheckError(f"{path} was made on other netlists than srff.sp/inverter.sp now: {fix}")
    return data


def load_mc_long() -> dict:
    return _load(MC_LONG)


def load_long() -> dict:
    """The disjoint seeds' result (never the datasheet's 1..200)."""
    data = _load(LONG_RESULT)
    if data["seeds"][0] <= 200:
        raise CrossCheckError(f"{LONG_RESULT}: seeds {data['seeds']} overlap the datasheet's 1..200")
    return data


# ----------------------------------------------------------------------------- all of it
def check(char: dict, sweep: dict, long: dict | None = None) -> dict[str, list[str]]:
    """Every cross-check of a characterisation (`bench.characterise`) against the swept bench
    and, when given, the long form's disjoint seeds."""
    cs = char["corners"]
    od = {d["overdrive_ps"] for d in cs.values()}
    if len(od) != 1:
        raise CrossCheckError(f"corners characterised at different overdrives: {od}")
    out = {"threshold": threshold_errors({c: d["offset_ps"] for c, d in cs.items()}, sweep),
           "clk_to_decision": clk_to_dec_errors({c: d["nominal_ps"] for c, d in cs.items()}, sweep, od.pop())}
    if long is not None:
        out["offset_sigma"] = sigma_errors(char["mc"]["offset_sigma_ps"], long["offset_sigma_ps"])
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--long", action="store_true", help=f"also the disjoint seeds, written to {LONG_RESULT.name}")
    a = ap.parse_args(argv)
    if a.long:
        d = run_long()
        print(f"wrote {LONG_RESULT}: sigma {d['offset_sigma_ps']:.3f} ps over seeds {d['seeds']}")
        for name, mc in run_mc_long()["corners"].items():
            print(f"wrote {MC_LONG}: {name} sigma {mc['offset_sigma_ps']:.3f} ps over seeds {mc['seeds']}")
    char = bench.characterise(kit.corners("ci"), kit.TYPICAL[0], 20)
    sweep = bench.swept_threshold(kit.corners("ci"))
    res = check(char, sweep, load_long() if LONG_RESULT.is_file() else None)
    for name, errs in res.items():
        print(f"{name}: {'agrees' if not errs else 'DISAGREES'}")
        for e in errs:
            print(f"  {e}")
    rows = []
    for c, s in sweep.items():
        d = char["corners"][c]
        cases = swept_clk_to_dec(s["points"], d["overdrive_ps"])
        print(f"{c}: offset {d['offset_ps']:+.3f} ps, swept d rising [{s['rising_ps'][0]:+.2f}, "
              f"{s['rising_ps'][1]:+.2f}] falling [{s['falling_ps'][0]:+.2f}, {s['falling_ps'][1]:+.2f}]; "
              f"clock to decision {d['nominal_ps']:.1f} ps, swept {max(cases.values()):.1f} ps")
        rows.append([c, f"{d['offset_ps']:.2f}", f"[{s['rising_ps'][0]:.2f}, {s['rising_ps'][1]:.2f}] / "
                     f"[{s['falling_ps'][0]:.2f}, {s['falling_ps'][1]:.2f}]", f"{d['nominal_ps']:.1f}",
                     f"{max(cases.values()):.1f}"])
    verdict = "; ".join(f"{k}: {'agrees' if not v else 'DISAGREES'}" for k, v in res.items())
    sigma = ""
    if LONG_RESULT.is_file():
        lg = load_long()
        sigma = (f"\n\nOffset sigma at {char['mc']['corner']}: {char['mc']['offset_sigma_ps']:.3f} ps over seeds "
                 f"{char['mc']['seeds'][0]}..{char['mc']['seeds'][1]} (the datasheet's short form), "
                 f"{lg['offset_sigma_ps']:.3f} ps over seeds {lg['seeds'][0]}..{lg['seeds'][1]} "
                 f"(`{LONG_RESULT.name}`): ratio {char['mc']['offset_sigma_ps'] / lg['offset_sigma_ps']:.2f}.")
    report.replace_section(bench.HERE / "README.md", "crosscheck",
                           "Made by `python -m cells.srff.crosscheck` (the `ci` corners). " + verdict + ".\n\n"
                           + report.table(["corner", "offset (ps)", "swept, d rising / d falling (ps)",
                                           "clock to decision (ps)", "swept slowest case (ps)"], rows) + sigma)


if __name__ == "__main__":
    main()
