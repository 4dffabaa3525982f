"""The first release's comparison: which TDC survives the supply and temperature range, and why.

    python -m overtake_tdc.comparison

Reads the stored characterisation of both TDCs (the long form if it exists, else the short
form), writes each TDC's datasheet page (docs/tdc_delayline.md, docs/tdc_vernier.md) and
docs/comparison.md. Every number comes from build/results/; nothing is typed in.
"""
from __future__ import annotations

import json
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import check, kit, report, results, spec, tdc_report  # noqa: E402

# The blocks compared are the specification's; each one's title and introduction come with its
# stored figures (the block's bench module writes them, tdc_flow.cli): nothing here imports a block.
BLOCKS = spec.committed().blocks


def load(block: str) -> tuple[dict, str]:
    for scope in ("full", "ci"):
        p = results.path(block, "characterise", scope)
        if p.is_file():
            return json.loads(p.read_text()), scope
    raise FileNotFoundError(f"no characterisation of {block} under {results.results_dir()}: "
                            f"run `make tdc` (or python -m {block}.bench)")


def _worst(lines, row):
    sel = [l for l in lines if l.row == row]
    bad = [l for l in sel if l.status != "PASS"]
    pick = check.worst(sel)
    if pick is None:
        return "-", "-"
    status = "PASS" if not bad else f"{pick.status} ({len(bad)} of {len(sel)})"
    return f"{pick.value:.4g} @ {pick.corner}" if pick.value is not None else "missing", status


def lsb_plot(datas) -> str:
    fig, ax = plt.subplots(figsize=(7.5, 3.4))
    for block, (data, _) in datas.items():
        names = list(data["transfer"])
        ax.plot(range(len(names)), [data["transfer"][n]["lsb_ps"] for n in names], "o-", ms=3, label=block)
    ax.axhline(20, color="r", lw=0.8, label="limit 20 ps")
    ax.set_xticks(range(len(names)), names, rotation=60, fontsize=6)
    ax.set(ylabel="LSB (ps)", title="Measured LSB over the corners")
    ax.legend(fontsize=7)
    fig.tight_layout()
    out = tdc_report.DOCS / "comparison_lsb.png"
    fig.savefig(out, dpi=80)
    plt.close(fig)
    return out.name


def iso_section(data: dict) -> str:
    """The Vernier's isolated-input variant against the committed design (composite forms)."""
    iso = data["iso"]
    rows = [[n, data["transfer"][n].get("composite", data["transfer"][n])["lsb_ps"], f["lsb_ps"],
             f["dnl_max_lsb"], f["inl_max_lsb"]] for n, f in iso["transfer"].items()]
    def dist(samples, key):
        v = np.array([s[key] for s in samples])
        return f"median {np.median(v):.3f}, worst {v.max():.3f} LSB"
    text = ["## Variant: isolated flip-flop inputs (not the committed design)\n",
            "Every flip-flop input (d, db, clock) through its own buffer of two unit inverters "
            "(`python -m tdc_vernier.bench --variants`; netlist `tdc_vernier/netlist.py` with `iso=True` and "
            f"{iso['dload']} gate-load units instead of {iso['dload_committed']}). "
            "Composite form on both sides, without the interaction correction, so that the table "
            "shows what the buffers cost in mismatch.\n",
            report.table(["corner", "LSB committed (ps)", "LSB iso (ps)", "max abs DNL iso", "max abs INL iso"], rows),
            "",
            f"- Monte Carlo at typical, {len(iso['mc'])} seeds, composite: committed design max abs DNL "
            f"{dist(iso['mc_plain'], 'dnl_max_lsb')}, INL {dist(iso['mc_plain'], 'inl_max_lsb')}; iso "
            f"variant DNL {dist(iso['mc'], 'dnl_max_lsb')}, INL {dist(iso['mc'], 'inl_max_lsb')}."]
    lit = iso.get("literal")
    if lit:
        text.append(f"- Literal curve of the variant at typical ({lit['runs']} runs): its shape differs from "
                    f"the composite one by {lit['max_rel_diff_lsb']:.3f} LSB (committed design: "
                    f"{data['reference']['max_rel_diff_lsb']:.3f} LSB); literal max abs INL "
                    f"{lit['literal']['inl_max_lsb']:.3f} LSB.")
    else:
        text.append("- What the buffers buy against the edge interaction needs the variant's literal curve "
                    "(long form only, `--scope full --variants`): not measured in this scope.")
    return "\n".join(text) + "\n\n"


def lead_section(data: dict) -> str:
    """The Vernier with and without its lead-in, both with racing edges at typical."""
    lead = data["lead"]
    rows = []
    for n, v in lead["variants"].items():
        r, comp = v["racing"], v["composite"]
        rows.append([n, r["lsb_ps"], r["dnl_max_lsb"], r["inl_max_lsb"], r["inl_pp_lsb"],
                     comp["inl_max_lsb"], r["offset_ps"], v["runs"]])
    return "\n".join([
        "## Lead-in stages: the racing edges' interaction made an offset\n",
        f"Racing-edge transfer at {lead['corner']} (`overtake_tdc/tdc_bench.py`: racing_deck, both edges "
        "launched the input time apart and left to race down the lines, every flip-flop read; bisected) "
        f"for the committed design ({lead['committed']} lead-in stages) and for the same lines without "
        "them (`python -m tdc_vernier.bench --variants`). Without a lead-in, the flip-flops that fire "
        "while the START edge is inside the next stage slow it only for the first codes (each "
        "transition sees the gaps 1..k LSB behind it): a bow. With it, every transition sees all of "
        "them (`tdc_vernier/netlist.py`).\n",
        report.table(["lead-in stages", "LSB (ps)", "max abs DNL", "max abs INL", "INL p-p",
                      "max abs INL, edges apart", "offset (ps)", "runs"], rows), "\n"])


BEFORE = tdc_report.DOCS / "comparison_srff_before.json"


def moved_section(rows_now: dict[str, dict[str, tuple[str, str]]], scopes: str) -> str:
    """Each row's worst figure of both TDCs before the flip-flop of issue 22 (the committed
    snapshot BEFORE) beside today's. A row missing on either side is printed as missing."""
    if not BEFORE.is_file():
        raise FileNotFoundError(f"{BEFORE}: the snapshot of the figures before the flip-flop change is missing")
    before = json.loads(BEFORE.read_text())
    rows = []
    for title, now in rows_now.items():
        b = before["rows"].get(title)
        line = [title]
        for block in BLOCKS:
            old = f"{b[block]['worst']} ({b[block]['verdict']})" if b else "missing"
            new = f"{now[block][0]} ({now[block][1]})"
            line += [old, new]
        rows.append(line)
    return ("## What moved with the flip-flop of issue 22\n\n"
            "The flip-flop's always-on equaliser gave way to footers on a delayed clock, its input pair "
            "grew from 2 to 4 um and its tail from 4 to 8 um (cells/srff/README.md). Before: "
            f"{before['source']}. After: this page's figures ({scopes}).\n\n"
            + report.table(["row", "delay line before", "delay line after", "Vernier before", "Vernier after"], rows)
            + "\n")


FLOP_MC = tdc_report.DOCS.parent / "cells" / "srff" / "montecarlo_long.json"


def flop_sentence() -> str:
    """The flip-flop's threshold sigma from its committed long form, against its gate
    (spec/tdc.yaml srff.offset_sigma_ps)."""
    data = json.loads(FLOP_MC.read_text())
    gate = spec.committed().gates["srff.offset_sigma_ps"]
    parts = [f"{v['offset_sigma_ps']:.3f} ps at {name}" for name, v in data["corners"].items()]
    over = [name for name, v in data["corners"].items() if not gate.holds(v["offset_sigma_ps"])]
    head = (f"its threshold sigma over {min(v['samples'] for v in data['corners'].values())} seeds is "
            + ", ".join(parts) + f" against the limit ({gate.limit.text()}) the Vernier's DNL budget assumed")
    return head + (f", over it at {', '.join(over)} (spec/unmet.yaml)." if over else ".")


def main(argv=None) -> int:
    datas = {}
    for block in BLOCKS:
        try:
            datas[block] = load(block)
        except FileNotFoundError as exc:
            print(exc, file=sys.stderr)
            return 1
    sp = spec.load()
    verdicts = {}
    for block, (data, scope) in datas.items():
        if "datasheet" not in data:
            print(f"{results.path(block, 'characterise', scope)} has no datasheet title: rerun "
                  f"`python -m {block}.bench --scope {scope} --variants`", file=sys.stderr)
            return 1
        title, intro = data["datasheet"]["title"], data["datasheet"]["intro"]
        extra = ""
        if "dummy" in data:
            rows = []
            for corner, v in data["dummy"].items():
                for tag in ("plain", "dummy"):
                    x = v[tag]
                    rows.append([corner, tag, x["first_stage_ps"], x["lsb_ps"], x["dnl_max_lsb"],
                                 x["inl_max_lsb"], x["offset_ps"], x["power_uw"]])
            extra += ("## Dummy input inverter (thesis sec. 5.1.6)\n\n" + report.table(
                ["corner", "variant", "first stage (ps)", "LSB (ps)", "max abs DNL", "max abs INL",
                 "offset (ps)", "power (uW)"], rows) +
                "\n\nKept: the plain line. The delay-matched START split already gives the first stage a "
                "line-like input edge, so the dummy buys no linearity; it adds a stage of offset and "
                "the power of two more inverters.\n\n")
        if "lead" in data:
            extra += lead_section(data)
        if "iso" in data:
            extra += iso_section(data)
        tdc_report.write(block, title, intro, data, scope, extra)
        verdicts[block] = check.evaluate(sp, scope, [block])
    png = lsb_plot(datas)
    rows, now = [], {}
    for r in sp.rows:
        row = [r.title, r.requirement_text, r.limit.text()]
        now[r.title] = {}
        for block in BLOCKS:
            worst = list(_worst(verdicts[block], r.id))
            row += worst
            now[r.title][block] = tuple(str(x) for x in worst)
        rows.append(row)
    dl, vn = datas["tdc_delayline"][0], datas["tdc_vernier"][0]
    lsb = {b: {n: f["lsb_ps"] for n, f in d[0]["transfer"].items()} for b, d in datas.items()}
    def span(b):
        v = lsb[b]
        return f"{min(v.values()):.1f}-{max(v.values()):.1f} ps ({max(v, key=v.get)} worst)"
    passes = {b: all(l.status == "PASS" for l in verdicts[b]) for b in BLOCKS}
    survivors = [b for b in BLOCKS if passes[b]]
    def mc_worst(d, key):
        return max(s[key] for samples in d["mc"].values() for s in samples)

    def mc_yield(d, key):
        vals = [s[key] for samples in d["mc"].values() for s in samples]
        return 100.0 * sum(v < 0.25 for v in vals) / len(vals)

    def mc_count(d):
        return sum(len(samples) for samples in d["mc"].values())

    def interaction(d):
        ref = d.get("reference") or {}
        return ref.get("max_rel_diff_lsb", float("nan"))

    def lead_sentence(d):
        lead = d.get("lead")
        text = ""
        if lead:
            v = lead["variants"]
            bare, kept = v["0"]["racing"], v[str(lead["committed"])]["racing"]
            text = (f"Without a lead-in that slows only the first codes (each transition sees the "
                    f"flip-flops behind it at gaps of 1..k LSB): racing-edge max abs INL "
                    f"{bare['inl_max_lsb']:.3f} LSB at typical. The {lead['committed']} lead-in stages, each "
                    "with the same flip-flop on its taps, give every transition the whole interaction, "
                    f"an offset instead of a bow: {kept['inl_max_lsb']:.3f} LSB. ")
        return text + (f"Its literal transfer curve (through the decoder, two periods) and the composite "
                       f"one (edges apart) agree to {interaction(d):.3f} LSB after the offset.")

    def next_step(passes):
        if passes["tdc_vernier"] and not passes["tdc_delayline"]:
            return ("The Vernier survives the supply and temperature range; the delay line does not, "
                    "and no sizing brings it there: its LSB is a loaded inverter delay. What remains "
                    "weak in the Vernier: its INL margin under mismatch (the Monte Carlo above), its "
                    "power (two 24-stage lines of 14-unit inverters) and the lead-in's area; and, under both, "
                    "the flip-flop: " + flop_sentence())
        if not passes["tdc_vernier"]:
            return ("The Vernier fails a row (table below): its linearity under mismatch is where it is "
                    "closest to its limit; larger line inverters or a larger LSB (ss_1p08_120 leaves "
                    "little room under 20 ps) are the levers.")
        return "Both TDCs meet every row."
    text = [
        "# Delay-line TDC against Vernier TDC on SG13G2\n",
        f"Generated by `python -m overtake_tdc.comparison` from the stored figures "
        f"(delay line: {datas['tdc_delayline'][1]} scope, Vernier: {datas['tdc_vernier'][1]} scope). "
        "Datasheets: [tdc_delayline.md](tdc_delayline.md), [tdc_vernier.md](tdc_vernier.md); the "
        "specification and its reasons: `spec/tdc.yaml`, [milestone1.md](milestone1.md).\n",
        "## Verdict\n",
        (f"**{', '.join(survivors) or 'Neither'}** meets every row of the specification over the supply "
         f"and temperature range." if survivors else "**Neither TDC meets every row.**"),
        "",
        f"- The delay-line TDC's LSB is one inverter delay inside a loaded line: "
        f"{lsb['tdc_delayline']['tt_1p20_27']:.1f} ps at typical and {span('tdc_delayline')} over the corners. "
        "On SG13G2 a fan-out-of-one inverter delay is about 26 ps at 1.2 V and 27 C whatever its width "
        "(cells/inverter/README.md), so the 20 ps the ADPLL needs is out of its reach at typical and "
        "more so at low supply and high temperature; everything else it meets with margin "
        f"(worst Monte Carlo max abs DNL {mc_worst(dl, 'dnl_max_lsb'):.3f}, INL {mc_worst(dl, 'inl_max_lsb'):.3f} LSB).",
        f"- The Vernier's LSB is the difference of two delays built from the same cell and the same "
        f"kind of gate load, so it scales with them: {lsb['tdc_vernier']['tt_1p20_27']:.1f} ps at typical, "
        f"{span('tdc_vernier')} over the corners. It pays in linearity twice. Mismatch: INL accumulates "
        "along two lines whose stage delays are five times its LSB, hence 14-unit inverters "
        f"(worst Monte Carlo max abs DNL {mc_worst(vn, 'dnl_max_lsb'):.3f}, INL {mc_worst(vn, 'inl_max_lsb'):.3f} LSB, "
        f"INL yield {mc_yield(vn, 'inl_max_lsb'):.0f} % of {mc_count(vn)} samples). Edge interaction: the two "
        "edges race side by side, and a flip-flop that fires while the START edge is still inside the "
        "next stage slows that edge. " + lead_sentence(vn) + " The delay line has no race -- STOP "
        f"samples every tap at once -- and its literal and composite curves agree to {interaction(dl):.3f} LSB.",
        "",
        next_step(passes),
        "",
        "## Row by row (worst corner of each)\n",
        report.table(["row", "requirement", "limit", "delay line worst", "verdict",
                      "Vernier worst", "verdict"], rows),
        "",
        f"![LSB over the corners]({png})",
        "",
        moved_section(now, f"delay line: {datas['tdc_delayline'][1]} scope, Vernier: {datas['tdc_vernier'][1]} scope"),
    ]
    (tdc_report.DOCS / "comparison.md").write_text("\n".join(text) + "\n")
    print(f"wrote {tdc_report.DOCS / 'comparison.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
