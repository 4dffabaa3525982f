"""Hold every measured figure against spec/tdc.yaml (``make check`` / ``tdc-check``).

Prints one table: row, block, corner, measured, limit, the row's reference figure, margin, status.
Status is PASS, FAIL, MISSING (no finite figure) or REFUSED (a Monte Carlo set with fewer
samples than the scope asks). Exits 1 on anything but PASS, 2 if the table itself is refused.
"""
from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass

from . import results, spec as spec_mod


@dataclass
class Line:
    row: str
    block: str
    corner: str
    value: float | None
    limit: str
    requirement: str   # the requirement's figure the row's limit answers
    margin: float | None
    status: str  # PASS / FAIL / MISSING / REFUSED
    note: str = ""


def fmt(x: float | None) -> str:
    if x is None:
        return "-"
    return f"{x:.4g}"


def _worst_sample(row: spec_mod.Row, values: list[float]) -> float:
    lim = row.limit
    if lim.compare in ("lt", "le"):
        return max(values)
    if lim.compare in ("gt", "ge"):
        return min(values)
    if lim.compare == "eq":
        return max(values, key=lambda v: abs(v - lim.value))
    return max(values, key=abs)


def _judge(row, block, corner, value, note=""):
    lim = row.limit
    if value is None or not isinstance(value, (int, float)) or not math.isfinite(value):
        return Line(row.id, block, corner, None, lim.text(), row.requirement_text, None, "MISSING",
                    note or "no figure measured")
    ok = lim.holds(value)
    return Line(row.id, block, corner, float(value), lim.text(), row.requirement_text,
                lim.margin(value), "PASS" if ok else "FAIL", note)


def _judge_bound(row, block, corner, fig, scope):
    """A row judged on its upper confidence bound (row.bound), the estimate beside it in the
    note; a figure made from fewer runs than the scope asks is refused, not judged."""
    b = row.bound
    if fig is None:
        return _judge(row, block, corner, None)
    runs, est = fig.get("runs"), fig.get(row.metric)
    line = _judge(row, block, corner, fig.get(b.metric),
                  f"{100 * b.confidence:g} % upper bound of {row.metric}={fmt(est)}, n={runs} runs")
    if not isinstance(runs, int) or runs < b.runs_for(scope):
        line.status = "REFUSED"
        line.note = f"n={runs} runs, scope {scope} asks >= {b.runs_for(scope)}"
    elif line.status == "PASS" and not (isinstance(est, (int, float)) and 0 <= est <= line.value):
        line.status = "MISSING"   # an estimate above its own bound (or none) is a broken figure
        line.note = f"estimate {row.metric}={est!r} is not under its bound {fmt(line.value)}"
    return line


def evaluate(spec: spec_mod.Spec, scope: str = "ci", blocks=None) -> list[Line]:
    if scope not in spec.scopes:
        raise spec_mod.SpecError(f"{spec.path}: unknown scope {scope!r}; use one of {list(spec.scopes)}")
    lines: list[Line] = []
    need = spec.mc_samples(scope)
    for block in blocks or spec.all_blocks:
        for row in spec.rows:
            for c in spec.corners_for(row, scope, block):
                fig = results.read(block, row.bench, c.name)
                if row.bound is not None:
                    lines.append(_judge_bound(row, block, c.name, fig, scope))
                    continue
                value = None if fig is None else fig.get(row.metric)
                extra = ", ".join(f"{k}={fmt(fig.get(k))}" for k in row.also_report) if fig else ""
                lines.append(_judge(row, block, c.name, value, extra))
            if not row.mismatch or spec.is_pex(block):   # Monte Carlo: on the schematic
                continue
            for c in spec.mc_corners(scope):
                mc = results.read(block, row.bench, c.name, mc=True)
                label = f"MC {c.name}"
                samples = (mc or {}).get("samples") or []
                vals = [s.get(row.metric) for s in samples]
                if not samples or any(not isinstance(v, (int, float)) for v in vals):
                    lines.append(_judge(row, block, label, None, "no Monte Carlo figures"))
                    continue
                if not all(math.isfinite(v) for v in vals):
                    lines.append(_judge(row, block, label, None, "a Monte Carlo sample is not finite"))
                    continue
                good = sum(row.limit.holds(v) for v in vals)
                note = f"n={len(vals)}, yield {100 * good / len(vals):.0f}%, worst sample"
                line = _judge(row, block, label, _worst_sample(row, vals), note)
                if len(vals) < need:   # too few samples prove nothing about yield
                    line.status = "REFUSED"
                    line.note = f"n={len(vals)} samples, scope {scope} asks >= {need}"
                lines.append(line)
    return lines


def worst(lines: list[Line]) -> Line | None:
    """The worst line of a row: a missing figure first, else the smallest margin (the largest
    violation, or the least room), else -- a 'reported' row, no limit -- the largest |figure|.
    Never simply the first failing line."""
    if not lines:
        return None
    missing = [l for l in lines if l.value is None]
    if missing:
        return missing[0]
    judged = [l for l in lines if l.margin is not None]
    if judged:
        return min(judged, key=lambda l: l.margin)
    return max(lines, key=lambda l: abs(l.value))


def render(lines: list[Line]) -> str:
    head = ("row", "block", "corner", "measured", "limit", "requirement", "margin", "status",
            "note")
    rows = [head] + [(l.row, l.block, l.corner, fmt(l.value), l.limit, l.requirement, fmt(l.margin),
                      l.status, l.note) for l in lines]
    widths = [max(len(r[i]) for r in rows) for i in range(len(head))]
    out = ["  ".join(c.ljust(w) for c, w in zip(r, widths)).rstrip() for r in rows]
    out.insert(1, "  ".join("-" * w for w in widths))
    n_fail = sum(l.status != "PASS" for l in lines)
    out.append(f"\n{len(lines)} figures: {len(lines) - n_fail} PASS, "
               f"{sum(l.status == 'FAIL' for l in lines)} FAIL, "
               f"{sum(l.status == 'MISSING' for l in lines)} MISSING, "
               f"{sum(l.status == 'REFUSED' for l in lines)} REFUSED")
    return "\n".join(out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--scope", default="ci", help="corner scope from the spec's 'scopes' (ci, full)")
    ap.add_argument("--block", action="append", help="check only this block (repeatable)")
    ap.add_argument("--spec", default=str(spec_mod.SPEC_PATH), help="specification table")
    a = ap.parse_args(argv)
    try:
        sp = spec_mod.load(a.spec)
        unknown = [b for b in a.block or [] if b not in sp.all_blocks]
        if unknown:
            raise spec_mod.SpecError(f"{sp.path}: unknown block(s) {unknown}; table has {list(sp.all_blocks)}")
        lines = evaluate(sp, a.scope, a.block)
    except spec_mod.SpecError as exc:
        print(f"check refused: {exc}", file=sys.stderr)
        return 2
    print(render(lines))
    return 0 if all(l.status == "PASS" for l in lines) else 1


if __name__ == "__main__":
    sys.exit(main())
