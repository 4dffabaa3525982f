"""The one list of what is not met (``make unmet``; printed at the end of every CI run).

Two kinds of row:

* figures -- every specification figure the checker finds not PASS (FAIL, MISSING, REFUSED)
  at a scope, with its measured or best figure, limit and the requirement's figure;
* unbuilt -- every part of the mission (and every open finding) not built or not met yet.
  Each names the check that proves it met (`met_by`: a test's node id); it leaves the list only
  when that test ran and passed, never because a file appeared.

Both are acknowledged in the committed list ``spec/unmet.yaml``. The list must say exactly
what is true: a figure that is not met but not on the list, or a row on the list that is now
met (a figure that passes, an unbuilt part whose `met_by` test passed in this run), is a
disagreement, and ``main`` exits 1 on it. Test outcomes come from the pytest run (tests/conftest.py
passes them at the end of every run); without them (``make unmet`` alone) no unbuilt row can be
proven met, so each stays. A row that analysis and three recorded attempts show
out of reach stays on the list with its best figure and `attempts` pointing at the record.

    python -m overtake_tdc.unmet [--scope ci|full] [--list spec/unmet.yaml] [--table FILE]
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import check, spec as spec_mod

REPO = spec_mod.REPO
LIST_PATH = REPO / "spec" / "unmet.yaml"


class UnmetError(ValueError):
    """The committed unmet list cannot be read; the message names the file and entry."""


@dataclass(frozen=True)
class FigureEntry:
    block: str
    row: str
    corner: str
    best: str          # best figure so far and where it comes from
    attempts: str      # where analysis and attempts are recorded (or that none are yet)
    scope: str = ""    # judged only at this scope ('' = wherever the corner is checked); a Monte
                       # Carlo set is named alike in every scope but holds 20 or 200 samples

    @property
    def key(self) -> tuple[str, str, str]:
        return (self.block, self.row, self.corner)


@dataclass(frozen=True)
class UnbuiltEntry:
    id: str
    block: str
    what: str
    issue: str
    met_by: str        # node id of the test that proves the part built and met
    best: str = ""


@dataclass
class UnmetList:
    path: Path
    figures: tuple[FigureEntry, ...]
    unbuilt: tuple[UnbuiltEntry, ...]


@dataclass
class Verdict:
    """What the checker finds against what the list says, at one scope."""
    scope: str
    lines: list            # check.Line, every figure of the scope
    unmet: list            # the lines that are not PASS
    unlisted: list         # not met, not on the list
    stale_figures: list    # on the list, evaluated at this scope, and now PASS
    built: list            # unbuilt rows whose `met_by` test passed in this run
    entries: UnmetList = None
    by_key: dict = field(default_factory=dict)

    @property
    def agrees(self) -> bool:
        return not (self.unlisted or self.stale_figures or self.built)


def _need(d: dict, key: str, where: str) -> str:
    v = d.get(key) if isinstance(d, dict) else None
    if v is None or (isinstance(v, str) and not v.strip()):
        raise UnmetError(f"{where}: missing field {key!r}")
    return str(v)


def _judged(sp: spec_mod.Spec, row: spec_mod.Row, scope: str, block: str) -> set[str]:
    """The corner labels the checker gives this row of this block at this scope (check.evaluate)."""
    out = {c.name for c in sp.corners_for(row, scope, block)}
    if row.mismatch and not sp.is_pex(block):
        out |= {f"MC {c.name}" for c in sp.mc_corners(scope)}
    return out


def load(path: Path | str = LIST_PATH, sp: spec_mod.Spec | None = None) -> UnmetList:
    path = Path(path)
    raw = spec_mod.read_yaml(path, UnmetError, "the unmet list")
    if not isinstance(raw, dict) or not isinstance(raw.get("figures"), list) \
            or not isinstance(raw.get("unbuilt"), list):
        raise UnmetError(f"{path}: expected a mapping with lists 'figures' and 'unbuilt'")
    sp = sp or spec_mod.load()
    rows = {r.id: r for r in sp.rows}
    figs = []
    for i, e in enumerate(raw["figures"]):
        where = f"{path} figures[{i}]"
        f = FigureEntry(_need(e, "block", where), _need(e, "row", where), _need(e, "corner", where),
                        _need(e, "best", where), _need(e, "attempts", where), str(e.get("scope") or ""))
        if f.scope and f.scope not in sp.scopes:
            raise UnmetError(f"{where}: unknown scope {f.scope!r}; the table has {list(sp.scopes)}")
        if f.block not in sp.all_blocks:
            raise UnmetError(f"{where}: unknown block {f.block!r}; the table has {list(sp.all_blocks)}")
        if f.row not in rows:
            raise UnmetError(f"{where}: unknown row {f.row!r}; the table has {sorted(rows)}")
        if not any(f.corner in _judged(sp, rows[f.row], sc, f.block) for sc in ([f.scope] if f.scope else sp.scopes)):
            raise UnmetError(f"{where}: row {f.row} is never judged at {f.corner!r} "
                             f"(scope {f.scope or 'any'}): a corner name, or 'MC <corner>' of a Monte Carlo set")
        figs.append(f)
    keys = [(f.key, f.scope) for f in figs]
    if len(set(keys)) != len(keys):
        raise UnmetError(f"{path}: a figure is listed twice")
    unbuilt = []
    for i, e in enumerate(raw["unbuilt"]):
        where = f"{path} unbuilt[{i}]"
        if isinstance(e, dict) and "built_when" in e:
            raise UnmetError(f"{where}: 'built_when' (a file) proves nothing; name the test that "
                             f"proves the part met in 'met_by' (tests/<file>.py::<test>)")
        met_by = _need(e, "met_by", where)
        if not MET_BY.fullmatch(met_by):
            raise UnmetError(f"{where}: met_by {met_by!r} is not a test's node id "
                             f"(tests/<file>.py::<test>, optionally [<parameter>])")
        unbuilt.append(UnbuiltEntry(_need(e, "id", where), _need(e, "block", where), _need(e, "what", where),
                                    _need(e, "issue", where), met_by, str(e.get("best") or "")))
    ids = [u.id for u in unbuilt]
    if len(set(ids)) != len(ids):
        raise UnmetError(f"{path}: an unbuilt row id is listed twice")
    return UnmetList(path, tuple(figs), tuple(unbuilt))


MET_BY = re.compile(r"tests/[\w/]+\.py::\w+(\[[^\]]+\])?")


def proven(met_by: str, outcomes: dict[str, str] | None) -> bool:
    """The test `met_by` (every parametrisation of it, when it names none) ran in this run and
    passed, each phase. No outcomes, no such test, a failure or a skip: not proven."""
    if not outcomes:
        return False
    ran = [o for n, o in outcomes.items() if n == met_by or ("[" not in met_by and n.startswith(met_by + "["))]
    return bool(ran) and all(o == "passed" for o in ran)


def verdict(scope: str = "ci", path: Path | str = LIST_PATH, sp: spec_mod.Spec | None = None,
            outcomes: dict[str, str] | None = None) -> Verdict:
    """`outcomes`: {test node id: passed/failed/skipped} of this run (tests/conftest.py)."""
    sp = sp or spec_mod.load()
    lst = load(path, sp)
    lines = check.evaluate(sp, scope)
    unmet = [l for l in lines if l.status != "PASS"]
    here = [f for f in lst.figures if f.scope in ("", scope)]
    listed = {f.key: f for f in here}
    status = {(l.block, l.row, l.corner): l.status for l in lines}
    unlisted = [l for l in unmet if (l.block, l.row, l.corner) not in listed]
    stale = [f for f in here if status.get(f.key) == "PASS"]
    built = [u for u in lst.unbuilt if proven(u.met_by, outcomes)]
    return Verdict(scope, lines, unmet, unlisted, stale, built, lst, listed)


WHOLE_LIST_TEST = "tests/test_unmet.py::test_committed_list_agrees_with_the_checker"


def run_agrees(v: Verdict, outcomes: dict[str, str]) -> bool:
    """The verdict of a pytest run on the list: a row met by a test of the run must come off;
    the figures are judged when the run measured them all (it ran WHOLE_LIST_TEST, which asks
    for every figure), not in a run of a few test files."""
    whole = any(n == WHOLE_LIST_TEST for n in outcomes)
    return not v.built and (v.agrees or not whole)


def _table(rows: list[tuple]) -> list[str]:
    widths = [max(len(r[i]) for r in rows) for i in range(len(rows[0]))]
    out = []
    for k, r in enumerate(rows):
        out.append("  ".join(c.ljust(w) for c, w in zip(r, widths)).rstrip())
        if k == 0:
            out.append("  ".join("-" * w for w in widths))
    return out


def render(v: Verdict) -> str:
    where = v.entries.path
    where = where.relative_to(REPO) if where.is_relative_to(REPO) else where
    out = [f"UNMET LIST (scope {v.scope}; committed list {where})", ""]
    # a block with no figure at all is one line, not a hundred MISSING ones
    empty = {b for b in {l.block for l in v.lines}
             if all(l.status == "MISSING" for l in v.lines if l.block == b)}
    rows = [("block", "row", "corner / set", "status", "measured", "limit", "requirement",
             "best so far / attempts")]
    for b in sorted(empty):
        n = sum(l.block == b for l in v.lines)
        rows.append((b, "(every row)", "-", "MISSING", "-", "-", "-",
                     f"none of {n} figures measured: run `make tdc` or the TDC tests"))
    for l in v.unmet:
        if l.block in empty:
            continue
        e = v.by_key.get((l.block, l.row, l.corner))
        note = f"{e.best}; {e.attempts}" if e else f"NOT ON THE LIST ({l.note})"
        rows.append((l.block, l.row, l.corner, l.status, check.fmt(l.value), l.limit, l.requirement, note))
    evaluated = {(l.block, l.row, l.corner) for l in v.lines}
    def elsewhere(f):   # acknowledged at another scope, not judged at this one
        return f.key not in evaluated or f.scope not in ("", v.scope)
    groups: dict = {}
    for f in v.entries.figures:
        if elsewhere(f):
            groups.setdefault((f.block, f.row, f.scope or "full"), []).append(f)
    for (block, row, scope), fs in groups.items():
        if len(fs) <= 3:
            for f in fs:
                rows.append((block, row, f.corner, "LISTED", "-", "-", "-",
                             f"{f.best}; {f.attempts} (scope {scope}, not {v.scope})"))
            continue
        # many corners of a wider scope: one line, the range of their best figures
        nums = [float(m.group()) for f in fs if (m := re.match(r"[-+]?\d+(\.\d*)?", f.best))]
        span = f"best {min(nums):g} to {max(nums):g}, " if nums else ""
        rows.append((block, row, f"{len(fs)} more corners", "LISTED", "-", "-", "-",
                     f"{span}each in {v.entries.path.name}; {fs[0].attempts} (scope {scope}, not {v.scope})"))
    out.append("Specification figures not met:")
    out += _table(rows) if len(rows) > 1 else ["  (none)"]
    out.append("")
    out.append("Parts of the mission not built, and open findings:")
    parts = [("id", "block", "issue", "status", "best so far", "met when this passes", "what")]
    for u in v.entries.unbuilt:
        status = "MET: take it off" if u in v.built else ("OPEN" if u.best else "UNBUILT")
        parts.append((u.id, u.block, u.issue, status, u.best or "-", u.met_by, u.what))
    out += _table(parts) if len(parts) > 1 else ["  (none)"]
    out.append("")
    n_fig = len(v.unmet) + sum(elsewhere(f) for f in v.entries.figures)
    out.append(f"{n_fig} specification figures not met ({len(v.unmet)} of {len(v.lines)} checked at scope "
               f"{v.scope}), {len(v.entries.unbuilt)} parts unbuilt or open")
    for b in sorted(empty):
        out.append(f"DISAGREES: {b} has no figure measured (every row MISSING)")
    for l in v.unlisted:
        if l.block not in empty:
            out.append(f"DISAGREES: {l.block} {l.row} {l.corner} is {l.status} but not on the list")
    for f in v.stale_figures:
        out.append(f"DISAGREES: {f.block} {f.row} {f.corner} is on the list but now PASSES: take it off")
    for u in v.built:
        out.append(f"DISAGREES: unbuilt row {u.id} is met ({u.met_by} passed): take it off")
    if v.agrees:
        out.append("The list agrees with the checker: every row above is known and written in spec/unmet.yaml.")
    return "\n".join(out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--scope", default="ci", help="corner scope from the spec's 'scopes' (ci, full)")
    ap.add_argument("--list", default=str(LIST_PATH), help="the committed unmet list")
    ap.add_argument("--table", help="also write the checker's whole table (every figure) to this file")
    a = ap.parse_args(argv)
    try:
        v = verdict(a.scope, a.list)
    except (spec_mod.SpecError, UnmetError) as exc:
        print(f"unmet list refused: {exc}", file=sys.stderr)
        return 2
    if a.table:
        Path(a.table).parent.mkdir(parents=True, exist_ok=True)
        Path(a.table).write_text(check.render(v.lines) + "\n")
        print(f"wrote the checker's table to {a.table}")
    print(render(v))
    return 0 if v.agrees else 1


if __name__ == "__main__":
    sys.exit(main())
