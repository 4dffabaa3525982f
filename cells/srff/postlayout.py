"""Post-layout bench of the flip-flop (not run in CI: tens of minutes).

Extracts the layout (Magic, coupling capacitances), then runs the cell's own benches on the
schematic and on the extracted netlist at the five `ci` corners: decision threshold (offset)
by bisection; clock to decision 0.1 ... 30 ps either side of the threshold (the ordinary
bench, timed on the regeneration nodes); and the metastability bench on the regeneration
nodes (bench.metastability_regen, its short form: each side of the threshold fitted on its
own, tau the larger side's, the window undecided 3 ns after the edge the sum of both sides').
Also the extracted capacitance of each net of a matched pair. The result carries the netlists'
fingerprint and the layout generator's, so a stale file is refused.

    python -m cells.srff.postlayout [--corners ci] [--tol 0.01]
"""
from __future__ import annotations

import argparse
import hashlib
import json
import time
from pathlib import Path

from overtake_tdc import kit, report, runner
from overtake_tdc.layout import cellflow

from . import bench, crosscheck, layout

CORNERS = "ci"
PAIRS = (("d", "db"), ("x", "y"), ("sm", "sp"), ("s", "r"), ("q", "qb"))
# overdrives either side of the threshold: the smallest well outside the bisection's bracket
# (TOL_PS) and the simulator's noise (bench.TOL, 0.01 ps)
OVERDRIVE_PS = (0.1, 0.3, 1, 10, 30)
TOL_PS = 0.01
HERE = Path(__file__).resolve().parent
COMMITTED = HERE / "postlayout.json"
MADE_BY = "python -m cells.srff.postlayout"


def fingerprint() -> str:
    """The schematic netlists (crosscheck._fingerprint) and the layout generator."""
    h = hashlib.sha256(crosscheck._fingerprint().encode())
    h.update(Path(layout.__file__).read_bytes())
    return h.hexdigest()


def extract() -> cellflow.CellResult:
    return cellflow.check(layout.build(), layout.NETLIST, layout.CELL, do_drc=False, do_lvs=False, do_png=False)


def measure(cs, netlist, tag: str, tol: float) -> dict[str, dict]:
    """Per corner: threshold, clock to decision (ordinary bench) and the metastability bench."""
    out = {}
    for c in cs:
        thr = bench.thresholds(c, prevs=(0,), tol=tol, bench=f"thr_{tag}", netlist=netlist)[0]
        rows = bench.clk_to_decision(c, thr.lead_ps * 1e-12, offsets_ps=OVERDRIVE_PS, bench=f"c2d_{tag}",
                                     netlist=netlist)
        out[c.name] = {"offset_ps": thr.offset_ps, "lead_ps": thr.lead_ps, "bracket_ps": thr.bracket_ps,
                       "c2d_ps": {f"{r['dlead_ps']:+g}": r["clk_to_dec_ps"] for r in rows}, **bench.nominal(rows)}
    # the short form's offsets and bracket, read at 3 ns: the extracted view regenerates slower
    # (tau up to ~150 ps at ss), its search points would still be close to even at 1.5 ns
    form = dict(bench.META_FORMS["short"], read_s=bench.READ_S)
    meta = bench.metastability_regen(cs, {n: v["lead_ps"] * 1e-12 for n, v in out.items()}, bench=f"meta_{tag}",
                                     netlist=netlist, **form)
    for n, m in meta.items():
        out[n].update(tau_ps=m["tau_ps"], window_fs_3ns=m["window_fs_3ns"], meta=m)
    return out


def run(corners: str = CORNERS, tol_ps: float = TOL_PS) -> dict:
    t0 = time.monotonic()
    cell = extract()
    out = {"written_by": MADE_BY, "fingerprint": fingerprint(),
           "caps_fF": {a: [cell.pex.cap_on(a) * 1e15, cell.pex.cap_on(b) * 1e15] for a, b in PAIRS},
           "total_fF": cell.pex.total_cap_f * 1e15, "corners": {}}
    cs = kit.corners(corners)
    pre, post = measure(cs, bench.NETLIST, "pre", tol_ps * 1e-12), measure(cs, cell.netlist, "post", tol_ps * 1e-12)
    out["corners"] = {c.name: {"pre": pre[c.name], "post": post[c.name]} for c in cs}
    out["seconds"] = time.monotonic() - t0
    text = json.dumps(out, indent=1) + "\n"
    (runner.BUILD / "layout" / layout.CELL / "postlayout.json").write_text(text)
    COMMITTED.write_text(text)   # read by the cross-check tests (this run is not in CI)
    return out


class StaleResult(AssertionError):
    """The committed post-layout result is missing, of another form, or of other netlists."""


def load() -> dict:
    """The committed result, refused if missing, made by the older bench (no per-side
    metastability) or on other netlists or another layout generator."""
    fix = f"run `{MADE_BY}` and commit {COMMITTED.name}"
    if not COMMITTED.is_file():
        raise StaleResult(f"{COMMITTED} is missing: {fix}")
    data = json.loads(COMMITTED.read_text())
    if data.get("fingerprint") != fingerprint():
        raise StaleResult(f"{COMMITTED} was made on other netlists or another layout than now "
                          f"(or by the bench before the regeneration-node metastability): {fix}")
    for name, v in data["corners"].items():
        for tag in ("pre", "post"):
            if "sides" not in v[tag].get("meta", {}):
                raise StaleResult(f"{COMMITTED}: {name} {tag} has no per-side metastability: {fix}")
    return data


def window_errors(data: dict, corners) -> list[str]:
    """The extracted view's window undecided 3 ns after the edge at each corner against the
    srff.window_fs_3ns gate; a corner missing from the result is an error."""
    g = bench.gate("window_fs_3ns")
    bad = []
    for name in corners:
        if name not in data["corners"]:
            bad.append(f"{name}: not in the post-layout result")
            continue
        w = data["corners"][name]["post"]["meta"]
        total = sum(s["window_fs_3ns"] for s in w["sides"].values())
        if abs(total / w["window_fs_3ns"] - 1) > 1e-9:
            bad.append(f"{name}: window {w['window_fs_3ns']:.3g} fs is not the sum of its sides' ({total:.3g} fs)")
        if not g.holds(w["window_fs_3ns"]):
            bad.append(f"{name}: window after extraction {w['window_fs_3ns']:.3g} fs (tau {w['tau_ps']:.1f} ps), "
                       f"gate {g.name} {g.limit.text()}")
    return bad


def table(res: dict) -> str:
    lines = ["| corner | offset (ps) | clk->decision at -10 / +10 ps (ps) | at -1 / +1 ps (ps) | tau (ps) "
             "| window undecided at 3 ns (fs) |", "|---|---|---|---|---|---|"]
    for name, v in res["corners"].items():
        for tag in ("pre", "post"):
            m = v[tag]
            d = m["c2d_ps"]
            lines.append(f"| {name} {tag} | {m['offset_ps']:.2f} | {d['-10']:.1f} / {d['+10']:.1f} | "
                         f"{d['-1']:.1f} / {d['+1']:.1f} | {m['tau_ps']:.1f} | {m['window_fs_3ns']:.2e} |")
    return "\n".join(lines)


def caps_table(res: dict) -> str:
    lines = ["| net pair | extracted C (fF) | difference |", "|---|---|---|"]
    for (a, b) in PAIRS:
        ca, cb = res["caps_fF"][a]
        lines.append(f"| {a} / {b} | {ca:.2f} / {cb:.2f} | {ca - cb:+.2f} |")
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", default=CORNERS)
    ap.add_argument("--tol", type=float, default=TOL_PS, help="bisection tolerance, ps")
    ap.add_argument("--table", action="store_true", help="rewrite the README's table from the committed run, no runs")
    a = ap.parse_args(argv)
    res = load() if a.table else run(a.corners, a.tol)
    text = table(res) + "\n\n" + caps_table(res)
    report.replace_section(HERE / "README.md", "postlayout",
                           f"Made by `{MADE_BY}` (committed run `cells/srff/{COMMITTED.name}`, "
                           f"{res['seconds'] / 60:.0f} minutes of wall time).\n\n" + text)
    print(text)
    print(f"\n{res['seconds']:.0f} s")


if __name__ == "__main__":
    main()
