"""Datasheet page of one TDC from its characterisation data (docs/<block>.md + PNGs)."""
from __future__ import annotations

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import check, report, spec  # noqa: E402

REPO = Path(__file__).resolve().parent.parent
DOCS = REPO / "docs"


def _save(fig, block: str, name: str) -> str:
    out = DOCS / block
    out.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(out / name, dpi=80)
    plt.close(fig)
    return f"{block}/{name}"


def plot_transfer(block: str, data: dict) -> str:
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for name, f in data["transfer"].items():
        t = np.array(f["transitions_ps"])
        x = np.concatenate([[t[0] - f["lsb_ps"]], np.repeat(t, 2), [t[-1] + f["lsb_ps"]]])
        y = np.concatenate([[0, 0], np.repeat(np.arange(1, 16), 2)[:-1], [15, 15]])[: len(x)]
        ax.step(np.concatenate([[t[0] - f["lsb_ps"]], t, [t[-1] + f["lsb_ps"]]]),
                np.concatenate([[0], np.arange(1, 16), [15]]), where="post", label=name, lw=1)
    for name, lit in (data.get("literal") or {}).items():
        pts = np.array(lit.get("points") or [])
        if len(pts):
            ax.plot(pts[:, 0] * 1e12, pts[:, 1], "k.", ms=3, label=f"literal runs {name}")
    ax.set(xlabel="input time START->STOP (ps)", ylabel="code", title=f"{block}: transfer curve")
    ax.legend(fontsize=6)
    return _save(fig, block, "transfer.png")


def plot_linearity(block: str, data: dict) -> str:
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(8, 3.2))
    for name, f in data["transfer"].items():
        a1.plot(range(1, 15), f["dnl_lsb"], ".-", ms=3, lw=0.8, label=name)
        a2.plot(range(1, 16), f["inl_lsb"], ".-", ms=3, lw=0.8, label=name)
    for a, t in ((a1, "DNL"), (a2, "INL")):
        a.axhline(0.25, color="r", lw=0.6)
        a.axhline(-0.25, color="r", lw=0.6)
        a.set(xlabel="code", ylabel=f"{t} (LSB)", title=f"{t} over PVT corners")
    if len(data["transfer"]) <= 8:
        a1.legend(fontsize=6)
    return _save(fig, block, "linearity.png")


def plot_mc(block: str, data: dict) -> str:
    fig, ax = plt.subplots(figsize=(6, 3.2))
    for name, samples in data["mc"].items():
        ax.hist([s["dnl_max_lsb"] for s in samples], bins=20, alpha=0.6, label=f"max|DNL| {name}")
        ax.hist([s["inl_max_lsb"] for s in samples], bins=20, alpha=0.6, label=f"max|INL| {name}")
    ax.axvline(0.25, color="r", lw=0.8)
    ax.set(xlabel="LSB", ylabel="samples", title=f"{block}: Monte Carlo (mismatch)")
    ax.legend(fontsize=6)
    return _save(fig, block, "montecarlo.png")


def corner_table(data: dict) -> str:
    rows = []
    for name, f in data["transfer"].items():
        pc = data["power_conversion"].get(name, {})
        j = data["jitter"].get(name, {})
        rows.append([name, f["lsb_ps"], f["offset_ps"], f["full_scale_ps"], f["dnl_max_lsb"], f["dnl_pp_lsb"],
                     f["inl_max_lsb"], f["inl_pp_lsb"], f["codes_seen"], "yes" if f["monotonic"] else "NO",
                     pc.get("power_uw", float("nan")), pc.get("conversion_ns", float("nan")),
                     j.get("jitter_rms_ps", "-"), (f.get("composite") or {}).get("inl_max_lsb", "-")])
    return report.table(["corner", "LSB (ps)", "offset (ps)", "full scale (ps)", "max abs DNL", "DNL p-p",
                         "max abs INL", "INL p-p", "codes", "monotonic", "power (uW)", "conversion, worst over codes (ns)",
                         "jitter (ps)", "max abs INL, composite"], rows)


def mc_summary(data: dict) -> str:
    lines = []
    for name, samples in data["mc"].items():
        dnl = np.array([s["dnl_max_lsb"] for s in samples])
        inl = np.array([s["inl_max_lsb"] for s in samples])
        lsb = np.array([s["lsb_ps"] for s in samples])
        widths = np.array([np.diff(s["transitions_ps"]) for s in samples])
        ok = np.array([s["dnl_max_lsb"] < 0.25 and s["inl_max_lsb"] < 0.25 and s["codes_seen"] == 16
                       and s["monotonic"] for s in samples])
        lines.append(f"- {name}, {len(samples)} seeds: LSB {lsb.mean():.2f} ps (sigma {lsb.std(ddof=1):.3f}); "
                     f"max abs DNL median {np.median(dnl):.3f}, worst {dnl.max():.3f} LSB; max abs INL "
                     f"median {np.median(inl):.3f}, worst {inl.max():.3f} LSB; sigma of one code width "
                     f"{widths.std(axis=0, ddof=1).mean():.3f} ps ({widths.std(axis=0, ddof=1).mean() / lsb.mean():.3f} LSB); "
                     f"yield against the limits {100 * ok.mean():.0f} %")
    return "\n".join(lines)


def crosscheck_section(data: dict) -> str:
    """What each figure of the corner table was held against (tests/test_tdc_crosschecks.py
    holds them; docs/cross-checks.md lists every figure of the project)."""
    x = data.get("crosscheck")
    if not x:
        return ""
    rows = []
    for name, r in x["corners"].items():
        w = r["worst_conversion"]
        rows.append([name, r["offset_ps"], r["composite_offset_ps"], "NO" if r["reads_contradict"] else "yes",
                     r["literal_lsb_ps"], r["composite_lsb_ps"], r["power_uw"], r["power_several_uw"],
                     r["power_hand_uw"], r["conversion_ns"],
                     f"{w['conversion_ns']:.4g} (to code {w['want']})"])
    first = ", ".join(f"{n} {v:.3f} LSB" for n, v in x["first_lsb"].items())
    return "\n".join([
        "## Cross-checks\n",
        f"Each figure of the corner table against a second way of getting it (`overtake_tdc/tdc_crosscheck.py`; "
        f"the long form is committed in `{x['file']}`; every figure of the project: [cross-checks.md](cross-checks.md)). "
        "**Offset and LSB** are the literal ones at every CI corner: T1 and T15 of the committed two-period "
        "reference at typical, elsewhere bisected on warm racing runs "
        "(a warm-up period, then both edges racing, every flip-flop read), the composite curve mapped onto them "
        f"(DNL and INL unchanged); two-period conversions through the decoder {x['read_delta_lsb']:g} LSB either "
        "side of T1 and T15 read the codes they imply. The composite form's own offset (beside it) rests on the "
        "flip-flop threshold of the cell bench, measured with other edges than the TDC's: it is what this page "
        "printed before. **Power**: the conversion the table reports (every output bit toggles) against the "
        f"average over {x['power_periods']} such conversions and against C V^2 f of the netlist's device "
        "capacitances (`sizing/power_model.py`, every net switching once: no wires, no short-circuit current). "
        "**Conversion time**: the reported 0->15 conversion against the worst of 0->15, 15->0, 7->8 and 8->7 "
        "(each final code held against the transfer curve), and against the code read every 50 ps after STOP.\n",
        report.table(["corner", "offset (ps)", "composite offset (ps)", "point reads agree", "literal LSB (ps)",
                      "composite LSB (ps)", "power (uW)", f"power, {x['power_periods']} conversions (uW)",
                      "power by hand (uW)", "conversion 0->15 (ns)", "worst conversion over codes (ns)"], rows),
        "",
        "First four transitions at the skewed corners, literal (cold racing runs) against the figures above, "
        f"largest difference once a straight line (offset and LSB, the literal ends' to hold) is removed: {first}.\n"])


def cpu_table(block: str) -> str:
    """CPU seconds per bench, summed over the runs stored for this block (cached runs count
    once: the figure is what the bench costs from scratch)."""
    import json
    from . import runner
    rows = []
    root = runner.BUILD / "sim" / block
    # eq_*: the replaced CI forms the equality report runs beside CI's (overtake_tdc/equal_forms.py),
    # not benches of the block
    benches = sorted(p.name for p in root.iterdir() if p.is_dir() and not p.name.startswith("eq_")) \
        if root.is_dir() else []
    for bench in benches:
        cpu = [json.loads(f.read_text())["cpu_s"] for f in (root / bench).rglob("result.json")]
        if cpu:
            rows.append([bench, len(cpu), sum(cpu), sum(cpu) / len(cpu)])
    return report.table(["bench", "runs", "CPU total (s)", "CPU per run (s)"], rows)


def postlayout_section(block: str, scope: str) -> str:
    """The extracted view: the checker's verdicts on block <block>_pex at the scope's post-layout
    corners (spec/tdc.yaml `postlayout`), and the pre/post table of the committed long form."""
    import json
    from . import tdc_postlayout
    sp = spec.load()
    lines = check.evaluate(sp, scope, [block + spec.PEX])
    out = ["## After extraction\n",
           f"The Magic-extracted layout (coupling capacitances, no wire resistance) in the composite taps "
           f"bench, held to the rows {', '.join(sp.postlayout.rows)} at the {scope} scope's post-layout corners "
           f"(block `{block}{spec.PEX}`; CI: `tests/test_postlayout_spec.py`; long form: "
           f"`TDC_JOBS=4 python -m {block}.postlayout`).\n",
           "```", check.render(lines), "```\n"]
    long = REPO / block / "postlayout.json"
    if long.is_file():
        res = json.loads(long.read_text())
        out += [f"Pre- against post-layout, the committed long form `{block}/postlayout.json` "
                f"({len(res['corners'])} corners; made by `TDC_JOBS=4 python -m {block}.postlayout`):\n",
                tdc_postlayout.table(res, common_clock=block == "tdc_delayline"), ""]
    else:
        out += [f"No committed long form `{block}/postlayout.json`: run `python -m {block}.postlayout`.\n"]
    return "\n".join(out)


def write(block: str, title: str, intro: str, data: dict, scope: str, extra: str = "") -> Path:
    figs = [plot_transfer(block, data), plot_linearity(block, data), plot_mc(block, data)]
    lines = check.evaluate(spec.load(), scope, [block])
    text = [f"# {title}\n", intro.strip(), "",
            f"Figures from `python -m {block}.bench --scope {scope}` (CPU per bench in the table below); "
            "composite short form per corner, literal bisection where stated.\n",
            "## Specification check\n", "```", check.render(lines), "```\n",
            "## Corners\n", corner_table(data), "",
            "## Monte Carlo\n", mc_summary(data), ""]
    lits = dict(data.get("literal") or {})
    if data.get("reference") and "tt_1p20_27" not in lits:
        lits["tt_1p20_27"] = data["reference"]
    if lits:
        text += ["## Composite form against the literal transfer curve\n",
                 "The composite form measures each line with the other line's edge far away; the literal "
                 "form is the real conversion. Where they differ in shape, the figures above carry the "
                 "literal shape (`overtake_tdc/tdc_flow.py`): the corner table's INL is the corrected one, "
                 "the composite's own INL is beside it.\n"]
        for name, lit in lits.items():
            text.append(f"- {name}: literal bisection ({lit['runs']} runs, brackets {lit['tol_ps']:.2f} ps): "
                        f"LSB {lit['literal']['lsb_ps']:.3f} ps, max abs DNL {lit['literal']['dnl_max_lsb']:.3f}, "
                        f"max abs INL {lit['literal']['inl_max_lsb']:.3f} LSB; composite transitions differ by "
                        f"{lit['mean_shift_ps']:+.2f} ps on average (offset) and by at most "
                        f"**{lit['max_rel_diff_lsb']:.3f} LSB** after it (the short form's target: 0.02 LSB)")
        text.append("")
    text += [postlayout_section(block, scope), crosscheck_section(data), extra,
             "## CPU time of the benches\n", cpu_table(block), "",
             "## Plots\n"] + [f"![{f}]({f})" for f in figs]
    out = DOCS / f"{block}.md"
    out.write_text("\n".join(text) + "\n")
    return out
