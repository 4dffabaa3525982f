"""Where the flip-flop's threshold sigma comes from: Monte Carlo of study netlists and a
per-device sensitivity breakdown (the redesign study, cells/srff/README.md).

    python -m cells.srff.study_sigma mc NAME CORNER SAMPLES [--drivers]
    python -m cells.srff.study_sigma sens NAME CORNER
    python -m cells.srff.study_sigma --table

NAME is a netlist in study/sigma/ (NAME.sp). `mc` runs the flip-flop bench's Monte Carlo
(bench.characterise) over seeds 21 .. 20 + SAMPLES with the drivers and loads matched, as the
cell's own Monte Carlo is, or with their mismatch on (--drivers, the bench before the drivers
were matched). The g_* netlists carry mismatch on one group of devices only (the kit's
instance parameter mm_ok=0 on the rest). `sens` shifts one device at a time (gate +10 mV
through a series source, W +1 %, L +2 nm) and weighs each threshold shift with the kit's
mismatch sigmas (sg13g2_moslv_mismatch.lib: delvto 3.9 / 2.2 mV um, factuo 0.5 / 0.33 % um,
dl 2 nm, dw 4 nm). Results are added to study_sigma.json.
"""
from __future__ import annotations

import argparse
import json
import math
import re
from pathlib import Path

import numpy as np

from overtake_tdc import kit, report, staircase

from . import bench

HERE = Path(__file__).resolve().parent
NETS = HERE / "study" / "sigma"
OUT = HERE / "study_sigma.json"
SEED0 = 21                      # after the CI's seeds 1..20
GATE_SHIFT_V, W_STEP, L_STEP_UM = 0.01, 0.01, 0.002
MISMATCH = {"n": (3.9e-3, 0.005), "p": (2.2e-3, 0.0033)}   # delvto_mm (V um), factuo_mm (um)
DW_UM, DL_UM = 0.004, 0.002


def netlist(name: str) -> Path:
    p = NETS / f"{name}.sp"
    if not p.is_file():
        known = ", ".join(sorted(q.stem for q in NETS.glob("*.sp")))
        raise SystemExit(f"{p}: no study netlist '{name}'; known: {known}")
    return p


def _load() -> dict:
    return json.loads(OUT.read_text()) if OUT.is_file() else {}


def _save(key: str, value: dict) -> None:
    data = _load()
    data[key] = value
    OUT.write_text(json.dumps(data, indent=1) + "\n")


def monte_carlo(name: str, corner: str, samples: int, drivers: bool = False) -> dict:
    path = netlist(name)
    if drivers:   # the bench before bench.matched_inverters: drivers and loads with mismatch
        keep = bench.matched_inverters
        bench.matched_inverters = lambda: bench.deck.include(bench.INVERTERS)
    try:
        mc = bench.characterise([], kit.corner(corner), samples, netlist=path, meta_form=None,
                                mc_seed0=SEED0, disturbance=False)["mc"]
    finally:
        if drivers:
            bench.matched_inverters = keep
    out = {"netlist": name, "drivers_mismatch": drivers, **mc}
    _save(f"mc/{name}/{corner}/{samples}{'/drivers' if drivers else ''}", out)
    return out


def _device(line: str) -> tuple[str, float, float]:
    w = float(re.search(r"\bw=([\d.]+)u", line).group(1))
    length = float(re.search(r"\bl=([\d.]+)u", line).group(1))
    return ("p" if "pmos" in line else "n"), w, length


def _variant(lines: list[str], dev: str, kind: str, out_dir: Path) -> Path:
    out = []
    for ln in lines:
        f = ln.split()
        if f and f[0] == dev:
            _, w, length = _device(ln)
            if kind == "vt":     # the gate through a series source: +10 mV on the gate
                out += [" ".join([f[0], f[1], f"gx_{dev}"] + f[3:]), f"Vsx_{dev} gx_{dev} {f[2]} {GATE_SHIFT_V}"]
                continue
            ln = (re.sub(r"\bw=[\d.]+u", f"w={w * (1 + W_STEP):.6g}u", ln) if kind == "w"
                  else re.sub(r"\bl=[\d.]+u", f"l={length + L_STEP_UM:.6g}u", ln))
        out.append(ln)
    p = out_dir / f"{dev}_{kind}.sp"
    p.write_text("\n".join(out) + "\n")
    return p


def sensitivity(name: str, corner: str, tol: float = 5e-15) -> dict:
    src, c = netlist(name), kit.corner(corner)
    lines = src.read_text().splitlines()
    devs = [ln.split()[0] for ln in lines if ln.startswith("X") and " sg13_lv_" in ln]
    out_dir = bench.runner.BUILD / "srff_study_sigma" / name     # the shifted copies (build/, not committed)
    out_dir.mkdir(parents=True, exist_ok=True)
    nets = {("nom", ""): src}
    for d in devs:
        for k in ("vt", "w", "l"):
            nets[(d, k)] = _variant(lines, d, k, out_dir)
    st0 = bench._threshold_stairs([c], 0, {c.name: 0.0}, bench.LEAD_RANGE, netlist=src)
    staircase.solve(st0, 0.02e-12, coarse=8)
    centre = float(np.mean(st0[0].bracket(1)))
    stairs = []
    for key, p in nets.items():
        st = bench._threshold_stairs([c], 0, {c.name: centre}, 1.5e-12, netlist=p, bench=f"sens_{key[0]}_{key[1]}")
        st[0].key = f"{key[0]}_{key[1]}"       # distinct keys: the solver tells brackets apart by key
        stairs += st
    staircase.solve(stairs, tol, coarse=6)
    thr = {key: float(np.mean(s.bracket(1))) * 1e12 for key, s in zip(nets, stairs)}
    rows = []
    for d in devs:
        typ, w, length = _device(next(x for x in lines if x.split()[0] == d))
        a_vt, a_b = MISMATCH[typ]
        s_vt = a_vt / math.sqrt(w * length)
        s_beta = math.hypot(a_b / math.sqrt(w * length), DW_UM / w)
        base = thr[("nom", "")]
        rows.append({"device": d, "vt_ps": (thr[(d, "vt")] - base) / GATE_SHIFT_V * s_vt,
                     "beta_ps": (thr[(d, "w")] - base) / W_STEP * s_beta,
                     "dl_ps": (thr[(d, "l")] - base) * DL_UM / L_STEP_UM})
    for r in rows:
        r["total_ps"] = math.sqrt(r["vt_ps"] ** 2 + r["beta_ps"] ** 2 + r["dl_ps"] ** 2)
    rows.sort(key=lambda r: -r["total_ps"])
    out = {"netlist": name, "corner": corner, "tolerance_s": tol, "nominal_lead_ps": thr[("nom", "")],
           "sum_sigma_ps": math.sqrt(sum(r["total_ps"] ** 2 for r in rows)), "rows": rows}
    _save(f"sens/{name}/{corner}", out)
    return out


def table(data: dict) -> str:
    rows = []
    for key, v in sorted(data.items()):
        if key.startswith("mc/"):
            rows.append([v["netlist"], v["corner"], "on" if v["drivers_mismatch"] else "off",
                         f"{v['seeds'][0]}..{v['seeds'][1]}", f"{v['offset_mean_ps']:.2f}", f"{v['offset_sigma_ps']:.3f}"])
    return report.table(["netlist (study/sigma/)", "corner", "drivers' mismatch", "seeds", "offset mean (ps)",
                         "offset sigma (ps)"], rows)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("what", nargs="?", choices=("mc", "sens"))
    ap.add_argument("name", nargs="?")
    ap.add_argument("corner", nargs="?")
    ap.add_argument("samples", nargs="?", type=int, default=40)
    ap.add_argument("--drivers", action="store_true")
    ap.add_argument("--table", action="store_true")
    a = ap.parse_args(argv)
    if a.table or not a.what:
        text = table(_load())
        report.replace_section(HERE / "README.md", "sigma", f"Measured by `python -m cells.srff.study_sigma` "
                               f"(results: `cells/srff/{OUT.name}`).\n\n" + text)
        print(text)
        return
    if a.name is None or a.corner is None:
        raise SystemExit("cells/srff/study_sigma.py: give NAME and CORNER (e.g. mc in4 ss_1p08_120 40)")
    kit.corner(a.corner)
    if a.what == "mc":
        r = monte_carlo(a.name, a.corner, a.samples, a.drivers)
        print(f"{a.name} {a.corner}: sigma {r['offset_sigma_ps']:.3f} ps over seeds {r['seeds']}")
    else:
        r = sensitivity(a.name, a.corner)
        print(f"{a.name} {a.corner}: root sum of squares {r['sum_sigma_ps']:.3f} ps")
        for row in r["rows"]:
            print(f"{row['device']:8s} vt {row['vt_ps']:+.4f} beta {row['beta_ps']:+.4f} dl {row['dl_ps']:+.4f} ps")


if __name__ == "__main__":
    main()
