"""Redesign study of the flip-flop (issue 22): candidate circuits measured side by side.

    python -m cells.srff.study [--only NAME,...]

For each candidate (netlists in study/, sizes below):
- regeneration at ss_1p08_120, where the 3 ns window gate binds: the threshold bisected to
  2e-16 s in precise settings (gear, reltol 1e-6, 0.5 ps largest step), then the decision
  time -- |v(a) - v(b)| of the amplifier's own regeneration nodes reaching VDD/2 -- at
  1e-3 ps and 1 ps either side; tau per side = the difference over ln(1000);
- threshold offset and its Monte Carlo sigma at tt_1p20_27, seeds 1..40, bisected to 0.05 ps
  in the flip-flop bench's own settings (bench.TSTEP/TMAX, the deck's timing options).
`wire` candidates add 3.1 fF from each regeneration node to ground and 0.8 fF between them:
what the drawn layout of the current cell put there (the extracted C of issue 14).
Writes study.json and the README's study section. Not in CI (about 2 CPU-hours).
"""
from __future__ import annotations

import argparse
import json
import math
import re
from pathlib import Path

import numpy as np

from overtake_tdc import deck, kit, report, runner, staircase

from . import bench

HERE = Path(__file__).resolve().parent
STUDY = HERE / "study"
OUT = HERE / "study.json"
README = HERE / "README.md"
T_CLK = 3e-9
PRECISE = ".options reltol=1e-6 trtol=1 method=gear"
NO_WIRE = {"cw": "1e-18", "cx": "1e-18"}
WIRE = {"cw": "3.1f", "cx": "0.8f"}
CURRENT = {"ws": "0.15u", "ls": "1u", **NO_WIRE}
DT = dict(wt="2u", win="2u", lin="0.13u", wr="0.5u", wt2="8u", wlp="3u", wln="2u", wi="0.6u",
          wbp="0.5u", wbn="0.15u", lbn="0.13u")
FD = dict(wt="4u", win="2u", lin="0.13u", wf="1u", wn3="2u", wp="1.4u", wr="0.3u", wbp="0.45u", wbn="0.3u")

# name: (netlist, parameters, regeneration nodes (a, b): v(a) - v(b) > 0 when d won, what it is)
CANDIDATES = {
    "current": ("strongarm.sp", CURRENT, ("sp", "sm"), "the committed cell (equaliser 0.15/1 um)"),
    "current_wire": ("strongarm.sp", {**CURRENT, **WIRE}, ("sp", "sm"), "the committed cell with its layout's wire C"),
    "equaliser_05": ("strongarm.sp", {**CURRENT, "ws": "0.5u", "ls": "0.13u"}, ("sp", "sm"),
                     "equaliser 0.5/0.13 um"),
    "footers_clk": ("footers_clk.sp", {"wf": "0.3u"}, ("sp", "sm"), "clocked footers 0.3 um on x, y"),
    "double_tail": ("double_tail.sp", DT, ("od", "odb"), "double-tail latch"),
    "footers_delayed": ("footers_delayed.sp", {**FD, **NO_WIRE}, ("sp", "sm"),
                        "footers 1 um on a delayed clock"),
    "footers_delayed_in4": ("footers_delayed.sp", {**FD, "win": "4u", "wt": "8u", **NO_WIRE}, ("sp", "sm"),
                            "footers 1 um on a delayed clock, input pair 4 um, tail 8 um"),
    "footers_delayed_in4_wire": ("footers_delayed.sp", {**FD, "win": "4u", "wt": "8u", **WIRE}, ("sp", "sm"),
                                 "the same with the current layout's wire C"),
}
NO_MONTE_CARLO = ("current_wire", "footers_delayed_in4_wire")   # wire C changes no mismatch

# the flip-flop bench's drivers and loads (bench.BODY), plus the regeneration nodes' difference
PROBES = """Bdiff ddiff 0 v=v(xff.{a})-v(xff.{b})
Babs dabs 0 v=abs(v(ddiff))
"""


def _pwl(points) -> str:
    return " ".join(f"{t:.16e} {v}" for t, v in points)


def check_candidate(name: str, candidates=CANDIDATES) -> None:
    """The netlist defines srff with the cell's pins, and every {parameter} it uses is given:
    an unset one would make ngspice stop on a parse error far from its cause."""
    net, params, nodes, _ = candidates[name]
    path = STUDY / net
    if not path.is_file():
        raise FileNotFoundError(f"{path}: candidate '{name}' names a netlist that does not exist")
    text = path.read_text()
    if ".subckt srff d db clk q qb vdd vss" not in text:
        raise ValueError(f"{path}: no '.subckt srff d db clk q qb vdd vss' line (candidate '{name}')")
    used = set(re.findall(r"\{(\w+)\}", text))
    if used - set(params):
        raise ValueError(f"{path}: candidate '{name}' leaves {sorted(used - set(params))} unset; "
                         f"add them to its parameters in cells/srff/study.py")
    for n in nodes:
        if not re.search(rf"\s{n}\s", text):
            raise ValueError(f"{path}: regeneration node '{n}' of candidate '{name}' is not in the netlist")


def deck_text(c: kit.Corner, name: str, lead: float, precise: bool, seed: int | None = None) -> str:
    check_candidate(name)
    net, params, (a, b), _ = CANDIDATES[name]
    v, r, t_ev = c.vdd, 20e-12, T_CLK - lead
    ck = [(0, 0), (0.5e-9, 0), (0.5e-9 + r, v), (1.5e-9, v), (1.5e-9 + r, 0), (T_CLK, 0), (T_CLK + r, v)]
    d = [(0, 0), (t_ev, 0), (t_ev + r, v)]
    body = (deck.include(HERE.parent / "inverter" / "inverter.sp") + deck.include(STUDY / net)
            + "\n".join(f".param {k}={x}" for k, x in params.items()) + "\n"
            + bench.BODY.format(pwl_ck=_pwl(ck), pwl_d=_pwl(d), pwl_db=_pwl([(t, v - x) for t, x in d]))
            + PROBES.format(a=a, b=b))
    t_read = T_CLK + (3.4e-9 if precise else 1.9e-9)
    cmds = [f"tran 5p {t_read + 0.1e-9:.6e} 0 {'0.5p' if precise else '50p'}",
            f"meas tran tclk when v(clk)={v / 2} rise=2",
            "meas tran tx when v(d)=v(db) rise=1",
            f"meas tran dd find v(ddiff) at={t_read:.6e}",
            f"meas tran tdec when v(dabs)={v / 2} rise=1 from={T_CLK + 30e-12:.6e}"]
    return deck.build(c, body, "\n".join(cmds), title=f"srff study {name} lead={lead * 1e12:.12f}ps",
                      mismatch=seed is not None, seed=seed, options=PRECISE if precise else deck.TIMING_OPTIONS)


def job(c, name, lead, precise, seed=None) -> runner.Job:
    point = f"{'p' if precise else 'n'}{lead * 1e12:+.12f}" + (f"_s{seed}" if seed else "")
    return runner.Job("srff_study", name, c.name, deck_text(c, name, lead, precise, seed),
                      ("tclk", "tx", "dd"), point=point, optional=("tdec",))


def _code(r: runner.Result, vdd: float) -> int:
    if abs(r["dd"]) < 1e-3 * vdd:    # bisection points may fall deep in the window: the sign
        raise runner.SimError(f"{r.job.deck_path}: the amplifier is still undecided at the read "
                              f"(|v(a) - v(b)| = {abs(r['dd']):.2e} V)")
    return int(r["dd"] > 0)


def _stairs(c, names, precise, seeds=(None,), centre=None, half=150e-12, lo=-200e-12, hi=80e-12):
    return [staircase.Staircase(
        key=f"{n}_{sd}", levels=(1,),
        lo=(centre[n] - half) if centre else lo, hi=(centre[n] + half) if centre else hi,
        make_job=lambda x, n=n, sd=sd: job(c, n, x, precise, sd), read=lambda r: _code(r, c.vdd))
        for n in names for sd in seeds]


def regeneration(names) -> dict:
    c = kit.corner("ss_1p08_120")
    st = _stairs(c, names, True)
    staircase.solve(st, 2e-16, coarse=8, splits=3, max_rounds=80)
    out = {}
    offs = (1e-3, 1.0)
    for n, s in zip(names, st):
        m = float(np.mean(s.bracket(1)))
        res = runner.run([job(c, n, m + sg * o * 1e-12, True) for o in offs for sg in (1, -1)], progress=False)
        t = {(o, sg): (r["tdec"] - r["tclk"]) * 1e12 for (o, sg), r in zip([(o, sg) for o in offs for sg in (1, -1)], res)}
        for (o, sg), r in zip([(o, sg) for o in offs for sg in (1, -1)], res):
            if _code(r, c.vdd) != (sg > 0):
                raise runner.SimError(f"{r.job.deck_path}: decided {_code(r, c.vdd)} on the {'+' if sg > 0 else '-'} side")
        out[n] = {"corner": c.name, "offset_ps": float(np.mean([r["tclk"] - r["tx"] for r in res])) * 1e12,
                  "decision_ps": {f"{sg * o:+g}": t[(o, sg)] for o in offs for sg in (1, -1)},
                  "tau_plus_ps": (t[(1e-3, 1)] - t[(1.0, 1)]) / math.log(1e3),
                  "tau_minus_ps": (t[(1e-3, -1)] - t[(1.0, -1)]) / math.log(1e3)}
    return out


def sigma(names, samples: int = 40) -> dict:
    c = kit.corner("tt_1p20_27")
    nom = _stairs(c, names, False)
    staircase.solve(nom, 0.02e-12, coarse=8)
    centre = {n: float(np.mean(s.bracket(1))) for n, s in zip(names, nom)}
    seeds = tuple(range(1, samples + 1))
    st = _stairs(c, names, False, seeds, centre, half=10e-12)
    staircase.solve(st, 0.05e-12, coarse=6)
    out = {}
    for n in names:
        offs = []
        for s in [s for s in st if s.key.startswith(f"{n}_")]:
            a, b = s.bracket(1)
            sd = int(s.key.rsplit("_", 1)[1])
            res = runner.run([job(c, n, a, False, sd), job(c, n, b, False, sd)], progress=False)
            offs.append(float(np.mean([r["tclk"] - r["tx"] for r in res])) * 1e12)
        out[n] = {"corner": c.name, "seeds": [seeds[0], seeds[-1]], "offset_mean_ps": float(np.mean(offs)),
                  "offset_sigma_ps": float(np.std(offs, ddof=1)), "offsets_ps": offs}
    return out


def table(data: dict) -> str:
    rows = []
    for n, (_, _, _, what) in CANDIDATES.items():
        if n not in data:
            continue
        g, s = data[n]["regeneration"], data[n].get("sigma")
        rows.append([n, what, g["offset_ps"], g["tau_plus_ps"], g["tau_minus_ps"], g["decision_ps"]["+0.001"],
                     "-" if s is None else f"{s['offset_sigma_ps']:.3f}"])
    return report.table(["candidate", "circuit", "offset at ss (ps)", "tau + (ps)", "tau - (ps)",
                         "decision at +1e-3 ps (ps)", "sigma at tt, 40 seeds (ps)"], rows)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--only", default=",".join(CANDIDATES))
    ap.add_argument("--table", action="store_true", help="rewrite the README's table from study.json, no runs")
    ap.add_argument("--no-sigma", action="store_true",
                    help="regeneration only (the threshold sigma: python -m cells.srff.study_sigma)")
    a = ap.parse_args(argv)
    if a.table:
        if not OUT.is_file():
            raise SystemExit(f"{OUT}: no study results; run python -m cells.srff.study first")
        write_table(json.loads(OUT.read_text()))
        return
    names = [n for n in a.only.split(",") if n]
    unknown = [n for n in names if n not in CANDIDATES]
    if unknown:
        raise SystemExit(f"cells/srff/study.py: unknown candidate(s) {unknown}; known: {', '.join(CANDIDATES)}")
    data = json.loads(OUT.read_text()) if OUT.exists() else {}
    reg = regeneration(names)
    sig = {} if a.no_sigma else sigma([n for n in names if n not in NO_MONTE_CARLO])
    for n in names:
        data[n] = {"regeneration": reg[n], "sigma": sig.get(n, (data.get(n) or {}).get("sigma"))}
    OUT.write_text(json.dumps(data, indent=1) + "\n")
    write_table(data)


def write_table(data: dict) -> None:
    report.replace_section(README, "study", f"Measured by `python -m cells.srff.study` (results: "
                           f"`cells/srff/{OUT.name}`).\n\n" + table(data))
    print(table(data))


if __name__ == "__main__":
    main()
