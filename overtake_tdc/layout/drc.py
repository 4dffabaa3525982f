"""DRC with the kit's KLayout deck (run_drc.py): main + extra ("maximal") rules.

Density rules are off by default: they apply to a finished chip tile, and a lone block
fails them by construction. Antenna rules run on request. The verdict comes from the
merged result database (<gds>_<top>_full.lyrdb): violations per rule, not the exit code.

    python -m overtake_tdc.layout.drc X.gds [--top CELL] [--antenna] [--density]
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as krdb

from .. import kit
from . import tools


@dataclass
class DrcResult:
    cell: str
    violations: dict[str, int] = field(default_factory=dict)  # rule -> count, only rules that fired
    rules: set[str] = field(default_factory=set)  # every rule in the report
    markers: dict[str, list[kdb.DBox]] = field(default_factory=dict)  # rule -> marker boxes (um)
    # rule -> the cell each marker box lies in (same order as markers[rule]); a box is in that
    # cell's coordinates: a hierarchical run reports a violation in the cell that holds it
    marker_cells: dict[str, list[str]] = field(default_factory=dict)
    report: Path | None = None
    log: Path | None = None
    seconds: float = 0.0

    @property
    def clean(self) -> bool:
        return not self.violations

    @property
    def total(self) -> int:
        return sum(self.violations.values())

    def summary(self) -> str:
        if self.clean:
            return f"DRC {self.cell}: clean ({len(self.rules)} rules, {self.seconds:.1f} s)"
        rules = ", ".join(f"{r}: {n}" for r, n in sorted(self.violations.items()))
        return f"DRC {self.cell}: {self.total} violation(s) -- {rules} (report {self.report})"


def _items(cat):
    yield from cat.each_item()
    for sub in cat.each_sub_category():
        yield from _items(sub)


def _bbox(value) -> kdb.DBox | None:
    for kind in ("box", "edge_pair", "edge", "polygon", "path"):
        if getattr(value, f"is_{kind}")():
            shape = getattr(value, kind)()
            return shape if kind == "box" else shape.bbox()
    return None


@dataclass
class Report:
    violations: dict[str, int]
    rules: set[str]
    markers: dict[str, list[kdb.DBox]]
    marker_cells: dict[str, list[str]]


def read_report(path: Path) -> Report:
    """Violations per rule, every rule name, and the marker boxes (with the cell each lies in)
    of a KLayout .lyrdb report. A missing or unreadable report is a ToolError naming it."""
    path = Path(path)
    if not path.is_file():
        raise tools.ToolError(f"DRC report {path} is missing: the DRC run did not write it; rerun the DRC "
                              "(python -m overtake_tdc.layout.drc) and read drc.log beside it")
    db = krdb.ReportDatabase("drc")
    try:
        db.load(str(path))
    except RuntimeError as e:
        raise tools.ToolError(f"DRC report {path} cannot be read ({e}): it is garbled or cut short; "
                              "rerun the DRC (python -m overtake_tdc.layout.drc) and read drc.log beside it") from e
    rep = Report({}, set(), {}, {})
    for cat in db.each_category():
        rep.rules.add(cat.name())
        items = list(_items(cat))
        if items:
            rep.violations[cat.name()] = len(items)
            boxes, cells = rep.markers.setdefault(cat.name(), []), rep.marker_cells.setdefault(cat.name(), [])
            for it in items:
                cell = db.cell_by_id(it.cell_id())
                for b in map(_bbox, it.each_value()):
                    if b is not None:
                        boxes.append(b)
                        cells.append(cell.name() if cell is not None else "?")
    return rep


def run(gds: Path, top: str | None = None, *, antenna: bool = False, density: bool = False,
        cell: str | None = None) -> DrcResult:
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise tools.ToolError(f"DRC: no layout at {gds}; export the design first (export.write_gds)")
    py = tools.need(tools.EDA_PYTHON, "DRC")
    tools.need("klayout", "DRC")
    name = cell or top or gds.stem
    d = tools.build_dir(name, "drc")
    cmd = [py, str(kit.drc_script()), f"--path={gds}", f"--run_dir={d}"]
    if top:
        cmd.append(f"--topcell={top}")
    if not density:
        cmd.append("--no_density")
    if antenna:
        cmd.append("--antenna")
    r = tools.run(cmd, d, "drc.log")
    reports = sorted(d.glob("*_full.lyrdb"))
    if not reports:
        tail = "\n".join(r.text().splitlines()[-15:])
        raise tools.ToolError(
            f"DRC of {gds} wrote no report {d}/{gds.stem}_{top or '<top>'}_full.lyrdb (exit {r.returncode}); "
            f"read {r.log}. Last lines:\n{tail}"
        )
    rep = read_report(reports[0])
    violations = rep.violations
    if not rep.rules:
        raise tools.ToolError(f"DRC report {reports[0]} holds no rules at all: the deck did not run; see {r.log}")
    # The script exits 1 on violations and 0 when clean; anything else, or a disagreement
    # with the report, means the run itself is not to be trusted.
    if r.returncode not in (0, 1) or (r.returncode == 0) != (not violations):
        raise tools.ToolError(
            f"DRC exit code {r.returncode} disagrees with report {reports[0]} "
            f"({sum(violations.values())} violations); see {r.log}"
        )
    return DrcResult(name, violations, rep.rules, rep.markers, rep.marker_cells, reports[0], r.log, r.seconds)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds", type=Path)
    ap.add_argument("--top")
    ap.add_argument("--antenna", action="store_true")
    ap.add_argument("--density", action="store_true")
    a = ap.parse_args(argv)
    res = run(a.gds, a.top, antenna=a.antenna, density=a.density)
    print(res.summary())
    return 0 if res.clean else 1


if __name__ == "__main__":
    sys.exit(main())
