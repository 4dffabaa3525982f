"""Pre- against post-layout transfer of a TDC block by the composite "taps" bench.

The same bench runs on the schematic netlist and on the Magic-extracted one (a Design whose
netlist is the extracted file; the internal nets the bench probes -- every flip-flop's d,
db and clock -- are labelled in the layout, so they keep their names). The flip-flop's
decision threshold phi is the flip-flop bench's own per corner (cells/srff/bench.py:
offsets, -25.4 ps at typical); it shifts every transition alike, so LSB, DNL and INL do not
depend on it, only the offset does.

Two extracted views (`view`): "c", Magic's capacitance-only netlist (<block>_pex.sp, judged
by the checker as block <block>_pex), and "rc", the RC view of overtake_tdc/layout/pex_rc.py
(<block>_pex_rc.sp: wire and supply resistance, each capacitance counted once), on which
the bench reads every flip-flop's clock where the flip-flop gets it (the probe node
`<clock>.ff<k>` the layout plan names, where one clock net feeds several flip-flops). The RC
view is compared, not judged (`python -m overtake_tdc.postlayout_rc`, docs/postlayout-rc.md).
"""
from __future__ import annotations

import time
from dataclasses import replace
from pathlib import Path

import hashlib

from . import deck, kit, results, runner, spec
from . import tdc_bench as tb
from .layout import tools

VIEWS = ("c", "rc")
# ngspice's KLU solver: 14x faster on the delay line's RC view, but its offset 0.075 ps off the
# default solver's (docs/postlayout-rc.md), so its RC figures are marked, never judged
KLU = deck.TIMING_OPTIONS + "\n.options klu"

FIGS = ("lsb_ps", "dnl_max_lsb", "inl_max_lsb", "offset_ps", "ofs_transition_ps", "monotonic")


def corners_of(scope: str) -> str:
    """The post-layout corners of a scope (spec/tdc.yaml `postlayout`), as a corner list."""
    return ",".join(c.name for c in kit.corners(spec.committed().postlayout.corners[scope]))


CORNERS = corners_of("full")     # the long form (committed <block>/postlayout.json)


def phis(corners) -> dict[str, float]:
    from cells.srff import bench as srff
    return srff.offsets(corners)


def post_design(pre: tb.Design, netlist: Path, view: str = "c") -> tb.Design:
    """The bench's design on an extracted view; on the RC view every probed node must be there
    (pex_rc keeps their names) and a clock net shared by several flip-flops is read at each
    flip-flop's probe node."""
    if view == "c":
        return replace(pre, block=f"{pre.block}_pex", netlist=Path(netlist))
    if view != "rc":
        raise ValueError(f"view {view!r}: one of {VIEWS}")
    from .layout import pex_rc
    nodes = pex_rc.node_names(netlist, pre.subckt)
    shared = {ck for ck in pre.flop_clocks if pre.flop_clocks.count(ck) > 1}
    clocks = [f"{ck}.ff{k}" if ck in shared else ck for k, ck in enumerate(pre.flop_clocks)]
    missing = sorted({n for n in clocks + [x for p in pre.flop_inputs for x in p] if n not in nodes})
    if missing:
        raise tools.ToolError(f"{netlist}: no node {', '.join(missing[:6])} in the RC view of {pre.subckt}: "
                              f"a probed net lost its name or a shared clock has no per-flip-flop probe "
                              f"(the layout Plan.probes); run the layout flow again")
    return replace(pre, block=f"{pre.block}_pexrc", netlist=Path(netlist), flop_clocks=clocks)


def _read_refused(jobs: list[runner.Job], accept: str) -> list[runner.Result]:
    """Runs the runner refused, read anyway when every line it refused them for matches
    `accept` (a regex); each result's values carry the refused lines under 'refused'."""
    import re
    out = []
    for job in jobs:
        values, problems = runner.parse_log(job.log_path.read_text(errors="replace"))
        other = [p for p in problems if not re.search(accept, p, re.I)]
        missing = [m for m in job.measures if m.lower() not in values]
        if other or missing:
            raise runner.SimError(f"{job.deck_path}: {'; '.join(other[:3] + missing[:3])} (log {job.log_path})")
        res = runner.Result(job, {m: values[m.lower()] for m in job.measures}, float("nan"), False)
        res.values["refused"] = problems
        out.append(res)
    return out


def _refused_earlier(job: runner.Job, netlist: Path) -> bool:
    """A refused run of this very deck on this netlist is in its folder (the deck text is
    the same and its log is newer than the netlist): read it rather than run it again."""
    d, log = job.deck_path, job.log_path
    return (d.is_file() and log.is_file() and not (job.run_dir / "result.json").is_file()
            and d.read_text() == job.deck and log.stat().st_mtime > Path(netlist).stat().st_mtime)


def compare(pre: tb.Design, extracted: Path, corners: str = CORNERS, view: str = "c",
            options: str = deck.TIMING_OPTIONS, accept: str | None = None) -> dict:
    """Figures per corner for the schematic ('pre') and the extracted view ('post'), with the
    tap times X_k and clock times C_k of both (ps) and each run's ngspice CPU seconds;
    `options` is the extracted view's options line (KLU for the RC view). `accept`: log lines
    (regex) for which a refused run is read all the same, its figures marked 'refused' (the
    KLU runs' singular-matrix warnings; docs/postlayout-rc.md); never for a judged view."""
    t0 = time.monotonic()
    cs = list(kit.corners(corners))
    phi = phis(cs)
    post = post_design(pre, extracted, view)
    if options != deck.TIMING_OPTIONS:   # its own run folder: the default solver's stays
        post = replace(post, block=f"{post.block}_opt{hashlib.sha256(options.encode()).hexdigest()[:6]}")
    # the extracted decoder has no XDEC line to leave out: both views keep theirs; the
    # extracted view keeps every device as extracted (no merged simulation view)
    jobs = [tb.taps_job(d, c, decoder=True, merged=d is pre, options=deck.TIMING_OPTIONS if d is pre else options)
            for d in (pre, post) for c in cs]
    if accept is not None and all(_refused_earlier(j, extracted) for j in jobs[len(cs):]):
        res = runner.run(jobs[:len(cs)]) + _read_refused(jobs[len(cs):], accept)
    else:
        try:
            res = runner.run(jobs)
        except runner.SimError:
            if accept is None:
                raise
            res = runner.run(jobs[:len(cs)]) + _read_refused(jobs[len(cs):], accept)
    out = {"phi_ps": {c.name: phi[c.name] * 1e12 for c in cs}, "corners": {}}
    for i, (tag, d) in enumerate((("pre", pre), ("post", post))):
        for j, c in enumerate(cs):
            x, ck = tb.tap_times(res[i * len(cs) + j])
            figs = tb.figures(tb.composite_transitions(x, ck, phi[c.name]),
                              ofs_transition_s=(x - ck + phi[c.name])[0])
            entry = {k: figs[k] for k in FIGS}
            entry.update(dnl_lsb=figs["dnl_lsb"], inl_lsb=figs["inl_lsb"],
                         x_ps=[v * 1e12 for v in x], c_ps=[v * 1e12 for v in ck],
                         cpu_s=res[i * len(cs) + j].cpu_s, refused=res[i * len(cs) + j].values.get("refused", []))
            out["corners"].setdefault(c.name, {})[tag] = entry
    out["seconds"] = time.monotonic() - t0
    return out


def _extracted_key(extracted: Path, block: str) -> str:
    """The extracted netlist's content key; refuses a file that holds no `.subckt <block>`
    with transistors (a garbled or empty extraction fails here, not as odd figures)."""
    if not extracted.is_file():
        raise tools.ToolError(f"no extracted netlist at {extracted}: run the block's layout flow "
                              f"(python -m {block}.layout) first")
    text = extracted.read_text(errors="replace")
    from .layout import pex
    ports, devices, _ = pex.parse_netlist(extracted, block)
    if devices == 0 or not ports:
        raise tools.ToolError(f"{extracted}: .subckt {block} holds no transistor or no port; "
                              f"extract the layout again")
    return hashlib.sha256(text.encode()).hexdigest()[:16]


def judge(pre: tb.Design, extracted: Path, scope: str) -> dict:
    """The extracted view at the scope's post-layout corners, by the composite taps bench: its
    transfer figures written as results of block <block>_pex (bench `transfer`), which the
    checker holds to the rows spec/tdc.yaml `postlayout` names. Returns {corner: figures}."""
    extracted = Path(extracted)
    key = _extracted_key(extracted, pre.subckt)
    cs = list(kit.corners(corners_of(scope)))
    post = post_design(pre, extracted)
    phi = phis(cs)
    res = runner.run([tb.taps_job(post, c, decoder=True, merged=False) for c in cs])
    out = {}
    for c, r in zip(cs, res):
        x, ck = tb.tap_times(r)
        figs = tb.figures(tb.composite_transitions(x, ck, phi[c.name]), ofs_transition_s=(x - ck + phi[c.name])[0])
        figs.update(phi_ps=phi[c.name] * 1e12, x_ps=[v * 1e12 for v in x], c_ps=[v * 1e12 for v in ck],
                    extracted=key, form="composite taps on the extracted view")
        results.write(post.block, "transfer", c.name, figs)
        out[c.name] = figs
    return out


def table(res: dict, common_clock: bool = True) -> str:
    """Markdown table; with a common clock (delay line) also the spread of the clock edges
    over the 16 flip-flops after extraction (a Vernier's clocks are the STOP taps)."""
    head = ("| corner | LSB pre / post (ps) | max abs DNL pre / post (LSB) | max abs INL pre / post (LSB) "
            "| offset pre / post (ps) |")
    lines = [head + (" clock skew post (ps) |" if common_clock else ""),
             "|---|---|---|---|---|" + ("---|" if common_clock else "")]
    for name, v in res["corners"].items():
        p, q = v["pre"], v["post"]
        row = (f"| {name} | {p['lsb_ps']:.2f} / {q['lsb_ps']:.2f} | {p['dnl_max_lsb']:.3f} / "
               f"{q['dnl_max_lsb']:.3f} | {p['inl_max_lsb']:.3f} / {q['inl_max_lsb']:.3f} | "
               f"{p['offset_ps']:.1f} / {q['offset_ps']:.1f} |")
        if common_clock:
            row += f" {max(q['c_ps']) - min(q['c_ps']):.2f} |"
        lines.append(row)
    return "\n".join(lines)


def cli(block_bench, block_layout, clock_caps, argv=None, doc: str = "", common_clock: bool = True) -> None:
    """Command line shared by the TDCs' postlayout modules: draw, extract, compare, store."""
    import argparse
    import json
    from .layout import topflow
    ap = argparse.ArgumentParser(description=doc.splitlines()[0] if doc else None)
    ap.add_argument("--corners", default=CORNERS)
    a = ap.parse_args(argv)
    top, plan = block_layout.build()
    cell = topflow.check(top, block_layout.NETLIST, block_layout.CELL, do_drc=False, do_lvs=False, do_png=False,
                         probes=getattr(plan, "probes", None))
    res = compare(block_bench.design(), cell.netlist, a.corners)
    # the checker's results of the extracted view (block <block>_pex) at the long form's
    # corners: the same decks as compare's post runs, taken from their run folders
    judge(block_bench.design(), cell.netlist, "full")
    res["pex"] = {"devices": cell.pex.devices, "caps": len(cell.pex.caps), "total_fF": cell.pex.total_cap_f * 1e15,
                  **clock_caps(cell.pex, plan)}
    text = json.dumps(res, indent=1) + "\n"
    (cell.gds.parent / "postlayout.json").write_text(text)
    # the committed copy beside the block: the datasheet table and the cross-check tests read
    # it; CI holds its own corners equal to it (tests/test_postlayout_spec.py)
    (Path(block_layout.__file__).parent / "postlayout.json").write_text(text)
    print(table(res, common_clock=common_clock))
    print(f"{res['seconds']:.0f} s")
