"""Characterise the SR flip-flop and write its datasheet section.

    python -m cells.srff.characterise [--long]

Short form (CI): `ci` corners, 20 Monte Carlo seeds at typical. Long form (report): also
200 seeds at typical and 200 at the slowest extreme.
"""
from __future__ import annotations

import argparse
import json
import time

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from overtake_tdc import kit, report, results  # noqa: E402

from . import bench  # noqa: E402

README = bench.HERE / "README.md"


def run(long: bool) -> dict:
    t0 = time.monotonic()
    offsets = (0.001, 0.003, 0.01, 0.03, 0.1, 0.3, 1.0, 3.0, 10.0, 30.0) if long else (0.01, 0.1, 1.0, 30.0)
    data = bench.characterise(kit.corners("ci"), kit.TYPICAL[0], 200 if long else 20, meta_offsets=offsets)
    if long:
        data["mc_slow"] = bench.characterise([], kit.corner("ss_1p08_120"), 200)["mc"]
    # the slowest corner's fit from a handful of points is the weakest number here
    data["wall_s"] = time.monotonic() - t0
    out = results.path("srff", "characterise", "long" if long else "short")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(data, indent=1))
    return data


def plot(data: dict) -> str:
    fig, ax = plt.subplots(figsize=(5.5, 3.4))
    for name, d in data["corners"].items():
        rows = sorted(d["clk_to_dec_rows"], key=lambda r: r["dlead_ps"])
        ax.semilogx([abs(r["dlead_ps"]) for r in rows if r["code"]],
                    [r["clk_to_dec_ps"] for r in rows if r["code"]], "o-", ms=3, label=name)
    ax.set(xlabel="input lead beyond the threshold (ps)", ylabel="clock to decision (ps)",
           title="SR flip-flop: regeneration near the threshold")
    ax.legend(fontsize=7)
    fig.tight_layout()
    out = bench.HERE / "clk_to_decision.png"
    fig.savefig(out, dpi=80)
    plt.close(fig)
    return out.name


def datasheet(data: dict, png: str) -> str:
    lim = bench.LIMITS
    rows = []
    for name, d in data["corners"].items():
        rows.append([name, d["offset_ps"], d["state_dependence_ps"], d["nominal_ps"], d["tau_ps"],
                     f"{d['window_fs_3ns']:.2e}"])
    text = [f"Measured by `python -m cells.srff.characterise{' --long' if 'mc_slow' in data else ''}`.\n",
            report.table(["corner", "threshold offset (ps)", "state dependence (ps)",
                          "clock to decision (ps)", "tau (ps)", "window undecided at 3 ns (fs)"], rows),
            ""]
    mcs = [data["mc"]] + ([data["mc_slow"]] if "mc_slow" in data else [])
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
                f"{bench.gate('window_fs_3ns').verdict(win)})\n")
    text.append(f"![clock to decision]({png})")
    return "\n".join(text)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--long", action="store_true")
    a = ap.parse_args(argv)
    data = run(a.long)
    report.replace_section(README, "measured", datasheet(data, plot(data)))
    print(f"updated {README}")


if __name__ == "__main__":
    main()
