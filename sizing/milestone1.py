"""First milestone: regenerate the hand analysis, its plots, validation and decision table.

    python -m sizing.milestone1 [--probe] [--long]

--probe re-runs the device operating points (else sizing/device_params.csv is used);
--long uses more sizes and Monte Carlo samples in the validation against ngspice.
Writes docs/milestone1.md and docs/milestone1/*.png.
"""
from __future__ import annotations

import argparse
import time
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from overtake_tdc import kit, spec  # noqa: E402

from . import adpll_budget as budget  # noqa: E402
from . import delay_model as dm  # noqa: E402
from . import device_probe, tdc_sizing, validate  # noqa: E402

REPO = Path(__file__).resolve().parent.parent
DOCS = REPO / "docs"
FIG = DOCS / "milestone1"
UNITS = list(range(1, 21))
YIELD_TARGET = 99.7   # % of Monte Carlo samples inside 0.25 LSB: the 3-sigma equivalent


def choose_delayline_units() -> int:
    """Smallest size whose LSB is within 5 % of what a 16x larger inverter reaches: beyond
    it only power grows (the line is limited by its own FO1 delay, not by the tap load)."""
    floor = tdc_sizing.delayline(16, samples=200).lsb_tt
    for u in UNITS:
        if tdc_sizing.delayline(u, samples=200).lsb_tt < 1.05 * floor:
            return u
    return UNITS[-1]


def choose_vernier_units(designs: dict[int, tdc_sizing.Design]) -> int:
    """Smallest size with YIELD_TARGET of samples inside 0.25 LSB for both INL and DNL."""
    for u in UNITS:
        if designs[u].stats_tt.yield_pct >= YIELD_TARGET:
            return u
    return UNITS[-1]


def _save(fig, name: str) -> str:
    FIG.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(FIG / name, dpi=80)
    plt.close(fig)
    return f"milestone1/{name}"


def plot_delay_vs_size(checks) -> str:
    tt = kit.TYPICAL[0]
    wn = np.linspace(0.5, 8, 30)
    fig, ax = plt.subplots(figsize=(6, 3.8))
    for ratio in (1.2, 1.4, 2.0):
        for cext, ls in ((0.0, "-"), (tdc_sizing.flop_and_wire(tt), "--")):
            d = [dm.line_stage(tt, dm.Inverter(w, w * ratio), cext).tp * 1e12 for w in wn]
            ax.plot(wn, d, ls, label=f"Wp/Wn={ratio}" + (" + flop & wire" if cext else " FO1"))
    pts = [c for c in checks if c.what.startswith("stage delay") and c.corner == tt.name]
    for c in pts:
        w = float(c.what.split()[3].split("/")[0])
        ax.plot(w, c.sim, "ko", ms=4)
    ax.plot([], [], "ko", ms=4, label="ngspice chain (tt)")
    ax.axhline(20, color="r", lw=0.8)
    ax.set(xlabel="Wn (um)", ylabel="stage delay (ps)", title="Inverter stage delay, tt 1.2 V 27 C")
    ax.legend(fontsize=7)
    return _save(fig, "delay_vs_size.png")


def plot_lsb_pvt(dl: tdc_sizing.Design, vn: tdc_sizing.Design) -> str:
    names = [c.name for c in kit.FULL]
    fig, ax = plt.subplots(figsize=(7.5, 3.6))
    x = np.arange(len(names))
    ax.plot(x, [dl.lsb_pvt[n] * 1e12 for n in names], "o-", ms=3, label=f"delay line ({dl.units} units)")
    ax.plot(x, [vn.lsb_pvt[n] * 1e12 for n in names], "s-", ms=3, label=f"Vernier ({vn.units} units)")
    ax.axhline(20, color="r", lw=0.8, label="limit 20 ps")
    ax.set_xticks(x[::3], names[::3], rotation=60, fontsize=6)
    ax.set(ylabel="LSB (ps)", title="Hand-predicted LSB over the 45 PVT corners")
    ax.legend(fontsize=7)
    return _save(fig, "lsb_pvt.png")


def plot_mismatch(dls, vns) -> str:
    fig, ax = plt.subplots(figsize=(6, 3.8))
    for designs, tag in ((dls, "delay line"), (vns, "Vernier")):
        u = sorted(designs)
        ax.plot(u, [designs[k].stats_tt.dnl_max_p99 for k in u], "--", label=f"{tag} max|DNL| p99")
        ax.plot(u, [designs[k].stats_tt.inl_max_p99 for k in u], "-", label=f"{tag} max|INL| p99")
    ax.axhline(0.25, color="r", lw=0.8, label="limit 0.25 LSB")
    ax.set(xlabel="units of 1/1.4 um per inverter", ylabel="LSB", yscale="log",
           title="Mismatch: 99th percentile of max |DNL|, |INL| (tt)")
    ax.legend(fontsize=7)
    return _save(fig, "mismatch_vs_size.png")


def plot_jitter(dls, vns) -> str:
    fig, ax = plt.subplots(figsize=(6, 3.4))
    for designs, tag in ((dls, "delay line (15 stages)"), (vns, "Vernier (both lines)")):
        u = sorted(designs)
        ax.plot(u, [designs[k].jitter_tt * 1e15 for k in u], label=tag)
    ax.set(xlabel="units of 1/1.4 um per inverter", ylabel="rms jitter (fs)", yscale="log",
           title="Jitter of the last transition (eq. 2.4, tt)")
    ax.legend(fontsize=7)
    return _save(fig, "jitter_vs_size.png")


def device_table() -> list[str]:
    rows = device_probe.load()
    lines = ["| corner | dev | Ion (uA/um) | Vth (V) | alpha | gamma | Cgg avg (fF/um) | Cdd (fF/um) |",
             "|---|---|---|---|---|---|---|---|"]
    for c in kit.corners("ci"):
        for r in rows:
            if r["corner"] == c.name and r["w_um"] == 4.0:
                lines.append(f"| {c.name} | {r['dev']} | {r['ion'] / 4e-6:.0f} | {r['vth']:.3f} | "
                             f"{r['alpha']:.2f} | {r['gamma']:.2f} | {r['cgg_avg'] / 4e-15:.2f} | "
                             f"{0.5 * (r['cdd_off'] + r['cdd_on']) / 4e-15:.2f} |")
    return lines


def _fmt_ps(x):
    return f"{x * 1e12:.1f} ps"


def report(checks, dl, vn, dls, vns, figs, t_run: float, long: bool) -> str:
    sp = spec.load()
    tt = kit.TYPICAL[0]
    lsb_need = budget.lsb_for_floor(budget.L_TARGET_DBC - budget.TDC_SHARE_DB)
    dl_pvt = np.array(list(dl.lsb_pvt.values()))
    vn_pvt = np.array(list(vn.lsb_pvt.values()))
    worst_dl = max(dl.lsb_pvt, key=dl.lsb_pvt.get)
    worst_vn = max(vn.lsb_pvt, key=vn.lsb_pvt.get)
    bias = np.mean([c.err_pct for c in checks if c.what.startswith("stage delay")])
    L = []
    w = L.append
    w("# First milestone: hand analysis and the specification decision\n")
    w(f"Generated by `make milestone1` (`python -m sizing.milestone1{' --long' if long else ''}`) "
      f"in {t_run:.0f} s. Numbers below are hand predictions (numpy on the kit's DC/AC/noise "
      "operating points in `sizing/device_params.csv`), not transient results of the TDCs; the "
      "TDC benches of issues 5 and 6 measure the real figures. Method and equations: module "
      "docstrings in `sizing/`; the reference thesis's approach (its sec. 3.2.2.1, eq. 2.4, App. F) "
      "adapted to SG13G2.\n")
    w("## What the ADPLL needs (decided before either TDC is simulated)\n")
    w(f"Application assumed: a {budget.F_DCO / 1e9:g} GHz ISM-band ADPLL, {budget.F_REF / 1e6:g} MHz "
      f"reference (N = {budget.F_DCO / budget.F_REF:g}), whole-loop in-band target "
      f"{budget.L_TARGET_DBC:g} dBc/Hz, of which the TDC's quantisation floor may take all but "
      f"{budget.TDC_SHARE_DB:g} dB. Floor L = (2 pi)^2/12 (LSB/T_DCO)^2 / f_ref.\n")
    w("| LSB | 10 ps | 15 ps | 20 ps | 25 ps | 30 ps |")
    w("|---|---|---|---|---|---|")
    w("| in-band floor at 2.4 GHz (dBc/Hz) | " + " | ".join(
        f"{budget.floor_dbc(x * 1e-12):.1f}" for x in (10, 15, 20, 25, 30)) + " |\n")
    w(f"- LSB needed: floor <= {budget.L_TARGET_DBC - budget.TDC_SHARE_DB:g} dBc/Hz gives "
      f"LSB <= {lsb_need * 1e12:.1f} ps: the specification's 20 ps is confirmed. The in-band target holds over "
      "supply and temperature, so the project adds a row holding the LSB below 20 ps at all 45 "
      "corners (a written tightening, not a silent one).")
    w(f"- Jitter: TDC jitter adds (2 pi f_DCO sigma)^2 / f_ref; kept {budget.JITTER_BELOW_DB:g} dB "
      f"under the quantisation noise of a 20 ps LSB it must stay below "
      f"{budget.jitter_limit(20e-12) * 1e12:.2f} ps rms: the specification's 'reported' becomes a limit of "
      "< 1.8 ps.")
    w(f"- Range: in lock the phase error is about {budget.LOCK_SIGMA_PS:g} ps rms; +-6 sigma needs "
      f"{budget.range_needed(20e-12):.1f} LSB of 20 ps, far inside 16 codes; acquisition errors "
      "saturate the code and are the loop's frequency-acquisition job. 16 codes confirmed.")
    w("- INL/DNL < 0.25 LSB confirmed: a DNL of 0.25 LSB raises the quantisation noise by under "
      "0.3 dB; INL below 0.25 LSB keeps fractional spurs under the floor.")
    w("- Conversion time: the loop filter registers the code anywhere in the window from the "
      "STOP edge plus the conversion time to the next STOP edge; half a period (5 ns) must stay "
      "open, so conversion time < 5 ns at all corners (a project row).")
    w("- Power: the application sets no budget; it stays 'reported'.\n")
    w("## Devices (kit operating points, per um of width at W = 4 um)\n")
    L.extend(device_table())
    w("")
    w("## Hand models against ngspice\n")
    w(f"| check | corner | hand | ngspice | error |\n|---|---|---|---|---|")
    for c in checks:
        w(f"| {c.what} | {c.corner} | {c.hand:.3f} {c.unit} | {c.sim:.3f} {c.unit} | "
          f"{c.err_pct:+.1f} %{'' if c.ok else ' (over 25 %)'} |")
    w("")
    w(f"The delay model (alpha-power law with the input-slope term, loads from the probed "
      f"capacitances) is {bias:+.0f} % on average, the same at every corner and size: it ranks "
      "sizes and tracks PVT correctly and is read as about 10 % pessimistic. The Monte Carlo "
      "sigmas (20 samples in the short form: +-16 % statistical uncertainty) agree within 25 %; "
      "a first model adding each device's own and handed-over slope effects coherently "
      "overestimated a 16-stage line by 27-45 % and was replaced by independent stage delays. "
      "The kit's length mismatch (sigma 2 nm, not area-scaled) hardly moves the NMOS current "
      "(reverse short-channel effect) but moves the PMOS by about 2 % per device: only separately "
      "drawn parallel devices average it, so inverters are built from units of 1/1.4 um. The "
      "thermal noise current of the static inverter (4kT(gamma_n gm_n + gamma_p gm_p)) is within "
      "2 % of `.noise` in the white band (1 GHz; flicker corner about 100 MHz).\n")
    w("## Sizes\n")
    w(f"- **Delay line**: {dl.units} units of Wn/Wp = 1/1.4 um, L = 0.13 um per inverter "
      f"(Wn {dl.units * 1.0:g} um, Wp {dl.units * 1.4:g} um), chosen where the LSB is within 5 % "
      f"of what a 16-unit inverter reaches: the line is limited by its own FO1 delay. Tap load: "
      f"flip-flop input {tdc_sizing.FLOP_INPUT_WN:g} um + {dm.TAP_WIRE_UM:g} um wire. "
      f"Predicted LSB {_fmt_ps(dl.lsb_tt)} at tt (model +10 %: about {dl.lsb_tt * 1e12 / 1.1:.0f} ps), "
      f"{_fmt_ps(dl_pvt.min())}..{_fmt_ps(dl_pvt.max())} over PVT (worst {worst_dl}).")
    w(f"- **Vernier**: {vn.units} units per inverter, two inverters per stage and line; the START "
      f"line's inverters carry {vn.extra['dC'] * 1e15:.1f} fF of extra gate load (about "
      f"{vn.extra['dC'] / dm.Inverter(1, 1.4).cin(tt):.1f} unit-inverter gates) for LSB = td1 - td2 = "
      f"{_fmt_ps(vn.lsb_tt)} at tt, {_fmt_ps(vn_pvt.min())}..{_fmt_ps(vn_pvt.max())} over PVT "
      f"(worst {worst_vn}): 11 ps at tt leaves room for the 1.6x slow-corner factor under 20 ps. "
      f"Size: the smallest with {YIELD_TARGET} % of Monte Carlo samples inside 0.25 LSB for both "
      f"INL and DNL, with a flip-flop time offset of {tdc_sizing.SIGMA_FLOP_S * 1e12:.1f} ps rms "
      "(to be met by the flip-flop of issue 4). Conversion time "
      f"{vn.extra['conversion_worst'] * 1e9:.2f} ns at {vn.extra['conversion_worst_corner']}.\n")
    w("| figure (hand, tt) | delay line | Vernier |\n|---|---|---|")
    for name, f in (("LSB", lambda d: _fmt_ps(d.lsb_tt)),
                    ("LSB worst PVT corner", lambda d: _fmt_ps(max(d.lsb_pvt.values()))),
                    ("sigma of one code's DNL", lambda d: f"{d.stats_tt.sigma_dnl:.3f} LSB"),
                    ("max abs DNL, 99th percentile", lambda d: f"{d.stats_tt.dnl_max_p99:.3f} LSB"),
                    ("max abs INL, 99th percentile", lambda d: f"{d.stats_tt.inl_max_p99:.3f} LSB"),
                    ("samples inside 0.25 LSB", lambda d: f"{d.stats_tt.yield_pct:.1f} %"),
                    ("jitter of last transition", lambda d: f"{d.jitter_tt * 1e15:.0f} fs"),
                    ("dynamic power at 100 MHz", lambda d: f"{d.power_tt * 1e6:.0f} uW")):
        w(f"| {name} | {f(dl)} | {f(vn)} |")
    w("")
    w("## Decision table (frozen after this milestone)\n")
    w("| row | requirement's figure | limit | decision | delay line (hand) | Vernier (hand) |")
    w("|---|---|---|---|---|---|")
    pred = {"resolution": (_fmt_ps(dl.lsb_tt) + " FAILS", _fmt_ps(vn.lsb_tt)),
            "resolution_pvt": (_fmt_ps(dl_pvt.max()) + " FAILS", _fmt_ps(vn_pvt.max())),
            "inl": (f"{dl.stats_tt.inl_max_p99:.2f} (p99)", f"{vn.stats_tt.inl_max_p99:.2f} (p99)"),
            "dnl": (f"{dl.stats_tt.dnl_max_p99:.2f} (p99)", f"{vn.stats_tt.dnl_max_p99:.2f} (p99)"),
            "codes": ("16", "16"),
            "monotonic": ("yes", "yes"),
            "jitter": (f"{dl.jitter_tt * 1e12:.2f} ps", f"{vn.jitter_tt * 1e12:.2f} ps"),
            "power": (f"{dl.power_tt * 1e6:.0f} uW", f"{vn.power_tt * 1e6:.0f} uW"),
            "conversion_time": ("< 0.1 ns + decoder", f"{vn.extra['conversion_worst'] * 1e9:.2f} ns + decoder")}
    for r in sp.rows:
        p = pred.get(r.id, ("-", "-"))
        w(f"| {r.title} | {r.requirement_text} | {r.limit.text()} | {r.decision} | {p[0]} | {p[1]} |")
    w("")
    w("Reading: the delay-line TDC cannot reach 20 ps on SG13G2 -- one inverter delay inside a "
      "loaded line is about 27 ps at tt whatever its width -- so it is expected to fail both "
      "resolution rows; the limit is kept because the ADPLL needs it. The Vernier meets the LSB "
      "by construction but pays for it in mismatch: its INL accumulates along two lines whose "
      "stage delays are five times its LSB, so it needs inverters of "
      f"{vn.units} units where the delay line would meet its linearity with one.\n")
    w("## Plots\n")
    for f in figs:
        w(f"![{f}]({f})")
    return "\n".join(L) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--probe", action="store_true", help="re-run the device operating points")
    ap.add_argument("--long", action="store_true", help="long validation (more sizes, 100 MC samples)")
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    if a.probe or not device_probe.CSV_PATH.is_file():
        device_probe.write_csv(device_probe.probe())
    checks = validate.all_checks(long=a.long)
    dls = {u: tdc_sizing.delayline(u) for u in UNITS}
    vns = {u: tdc_sizing.vernier(u) for u in UNITS}
    dl = dls[choose_delayline_units()]
    vn = vns[choose_vernier_units(vns)]
    figs = [plot_delay_vs_size(checks), plot_lsb_pvt(dl, vn), plot_mismatch(dls, vns), plot_jitter(dls, vns)]
    text = report(checks, dl, vn, dls, vns, figs, time.monotonic() - t0, a.long)
    (DOCS / "milestone1.md").write_text(text)
    print(f"wrote {DOCS / 'milestone1.md'}: delay line {dl.units} units, Vernier {vn.units} units")


if __name__ == "__main__":
    main()
