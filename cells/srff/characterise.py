"""Characterise the SR flip-flop and write its datasheet section.

    python -m cells.srff.characterise [--long]

Short form (CI): `ci` corners, 20 Monte Carlo seeds at typical, the metastability bench's short
form (bench.META_FORMS). Long form (report): also 200 seeds at typical and 200 at the slowest
extreme, and the metastability bench's long form at typical and ss_1p08_120 at two time steps
with the deep metastable case (committed as metastability_long.json, read by the tests).
"""
from __future__ import annotations

import argparse
import json
import time

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from overtake_tdc import kit, report, results  # noqa: E402

from . import bench, crosscheck  # noqa: E402

README = bench.HERE / "README.md"
META_LONG = bench.HERE / "metastability_long.json"
META_LONG_CORNERS = ("tt_1p20_27", "ss_1p08_120")
DEEP_CORNER, DEEP_OFFSET_PS = "ss_1p08_120", 1e-6


def run(long: bool) -> dict:
    t0 = time.monotonic()
    data = bench.characterise(kit.corners("ci"), kit.TYPICAL[0], 200 if long else 20)
    if long:
        data["mc_slow"] = bench.characterise([], kit.corner("ss_1p08_120"), 200, meta_form=None)["mc"]
        data["meta_long"] = run_meta_long({n: data["corners"][n]["threshold_lead_ps"] * 1e-12 for n in META_LONG_CORNERS})
    data["wall_s"] = time.monotonic() - t0
    out = results.path("srff", "characterise", "long" if long else "short")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(data, indent=1))
    return data


def run_meta_long(centres: dict[str, float]) -> dict:
    """The metastability bench's long form at META_LONG_CORNERS, at the bench's step and its
    half (bench.precision_errors must find them agreeing), and the deep metastable case at
    DEEP_CORNER (threshold +- DEEP_OFFSET_PS, the latch watched to the next edge). Written to
    META_LONG with the netlists' fingerprint."""
    cs = [kit.corner(n) for n in META_LONG_CORNERS]
    form = bench.META_FORMS["long"]
    steps = {st: bench.metastability_regen(cs, centres, step=st, **form) for st in (bench.STEP, bench.HALF_STEP)}
    deep_c = kit.corner(DEEP_CORNER)
    deep_thr = steps[bench.STEP][DEEP_CORNER]["threshold_lead_ps"] * 1e-12
    data = {"what": "flip-flop metastability on the regeneration nodes, long form",
            "written_by": "python -m cells.srff.characterise --long", "netlists_sha256": crosscheck._fingerprint(),
            "form": {k: list(v) if isinstance(v, tuple) else v for k, v in form.items()},
            "steps": steps,
            "precision_errors": {c.name: bench.precision_errors(steps[bench.STEP][c.name], steps[bench.HALF_STEP][c.name])
                                 for c in cs},
            "deep": {"corner": DEEP_CORNER, "offset_ps": DEEP_OFFSET_PS,
                     "cases": bench.deep_case(deep_c, deep_thr, DEEP_OFFSET_PS)}}
    META_LONG.write_text(json.dumps(data, indent=1) + "\n")
    return data


def load_meta_long() -> dict:
    """The committed long form, refused if missing or made on other netlists."""
    return crosscheck._load(META_LONG, "python -m cells.srff.characterise --long")


def plot(data: dict) -> str:
    fig, ax = plt.subplots(figsize=(5.5, 3.4))
    for name, d in data["corners"].items():
        for side, sgn, mark in (("d", 1, "o-"), ("db", -1, "s--")):
            rows = sorted((r for r in d["meta"]["rows"] if sgn * r["dlead_ps"] > 0), key=lambda r: abs(r["dlead_ps"]))
            ax.semilogx([abs(r["dlead_ps"]) for r in rows], [r["clk_to_dec_ps"] for r in rows], mark, ms=3,
                        label=f"{name} {side} side")
    ax.set(xlabel="input lead beyond the threshold (ps)", ylabel="clock to decision (ps)",
           title="SR flip-flop: regeneration nodes near the threshold")
    ax.legend(fontsize=5, ncol=2)
    fig.tight_layout()
    out = bench.HERE / "clk_to_decision.png"
    fig.savefig(out, dpi=80)
    plt.close(fig)
    return out.name


HEADER = ["corner", "threshold offset (ps)", "state dependence (ps)", "clock to decision (ps)",
          "tau d side (ps)", "tau db side (ps)", "window d side (fs)", "window db side (fs)",
          "window undecided at 3 ns (fs)"]
DISTURB_HEADER = ["tap at corner", "kick-back on d, worst (mV)", "charge from the driver, worst (fC)",
                  "input C by delay (fF)", "input C by charge (fF)"]


CI_SEEDS = 20     # the short form's Monte Carlo count (tests/test_srff.py)


def datasheet(data: dict, png: str) -> str:
    lim = bench.LIMITS
    rows, dist = [], []
    for name, d in data["corners"].items():
        s = d["meta"]["sides"]
        rows.append([name, d["offset_ps"], d["state_dependence_ps"], d["nominal_ps"], s["d"]["tau_ps"],
                     s["db"]["tau_ps"], f"{s['d']['window_fs_3ns']:.2e}", f"{s['db']['window_fs_3ns']:.2e}",
                     f"{d['window_fs_3ns']:.2e}"])
        k, c = d["kickback"], d["cin"]
        dist.append([name, k["worst_dv_mV"], k["worst_charge_fC"], c["by_delay_fF"], c["by_charge_fF"]])
    form = bench.META_FORMS["short"]
    text = [f"Measured by `python -m cells.srff.characterise{' --long' if 'mc_slow' in data else ''}`.\n",
            report.table(HEADER, rows), "",
            f"Clock to decision and the metastability figures are timed on the amplifier's regeneration "
            f"nodes ({bench.REGEN[0]}/{bench.REGEN[1]}: decided when they are half the supply apart). "
            f"Each side of the threshold is fitted on its own (delay against ln of the lead beyond it, "
            f"{', '.join(f'{o:g}' for o in form['offsets_ps'])} ps, the threshold bracketed to "
            f"{form['tol_s'] * 1e12:g} ps in the precise settings); the window is the sum of the sides', "
            f"tau the larger side's.\n"]
    mcs = [data["mc"]] + ([data["mc_slow"]] if "mc_slow" in data else [])
    ci = data["mc"]
    if ci["samples"] > CI_SEEDS and ci["seeds"][0] == 1:
        # the CI's short form draws seeds 1..CI_SEEDS, the first of the long form's: its figure too
        first = np.asarray(ci["offsets_ps"][:CI_SEEDS])
        mcs.insert(0, {**ci, "samples": CI_SEEDS, "offset_mean_ps": float(first.mean()),
                       "offset_sigma_ps": float(first.std(ddof=1))})
    for mc in mcs:
        text.append(f"- Monte Carlo at {mc['corner']} ({mc['samples']} seeds): offset mean "
                    f"{mc['offset_mean_ps']:.3f} ps, sigma **{mc['offset_sigma_ps']:.3f} ps** "
                    f"(limit {lim['offset_sigma_ps']} ps: {bench.gate('offset_sigma_ps').verdict(mc['offset_sigma_ps'])})")
    worst = max(abs(d["state_dependence_ps"]) for d in data["corners"].values())
    text.append(f"- State dependence, worst corner: {worst:.3f} ps (limit {lim['state_dependence_ps']} ps: "
                f"{bench.gate('state_dependence_ps').verdict(worst)})")
    slow = max(d["nominal_ps"] for d in data["corners"].values())
    od = max(d["overdrive_ps"] for d in data["corners"].values())
    text.append(f"- Clock to decision (the slower of the 0 and 1 decisions at {od:g} ps overdrive), slowest "
                f"corner: {slow:.0f} ps (limit {lim['nominal_ps']:.0f} ps: {bench.gate('nominal_ps').verdict(slow)})")
    win = max(d["window_fs_3ns"] for d in data["corners"].values())
    text.append(f"- Undecided 3 ns after the edge: window {win:.1e} fs (limit {lim['window_fs_3ns']:.0e} fs: "
                f"{bench.gate('window_fs_3ns').verdict(win)})")
    cpu = {n: d["meta"]["cpu_s"] for n, d in data["corners"].items()}
    text.append(f"- The metastability bench's short form: {sum(d['meta']['runs'] for d in data['corners'].values())} "
                f"runs, {sum(cpu.values()) / 60:.1f} CPU-min for the {len(cpu)} corners (at most "
                f"{max(cpu.values()) / 60:.1f} per corner)\n")
    text += ["Disturbance of the line tap (d and db driven by two `dinv6` each, as the taps are): the peak "
             "of v(d) against an unclocked copy of drivers and flop, and the charge the clock edge draws "
             "through the d or db pin, worst of d low, d high, d rising and d falling at the edge; the d "
             "pin's capacitance with the clock low, by the driver's delay against a "
             f"{bench.CIN_KNOWN_F * 1e15:g} fF capacitor and by the charge over a full swing.\n",
             report.table(DISTURB_HEADER, dist), ""]
    text.append(f"![clock to decision]({png})")
    return "\n".join(text)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--long", action="store_true")
    ap.add_argument("--table", action="store_true", help="rewrite the datasheet from the stored run of this form, no runs")
    a = ap.parse_args(argv)
    if a.table:
        stored = results.path("srff", "characterise", "long" if a.long else "short")
        if not stored.is_file():
            raise SystemExit(f"{stored}: no stored run; run python -m cells.srff.characterise{' --long' if a.long else ''}")
        data = json.loads(stored.read_text())
    else:
        data = run(a.long)
    report.replace_section(README, "measured", datasheet(data, plot(data)))
    print(f"updated {README}")


if __name__ == "__main__":
    main()
