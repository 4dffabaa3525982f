"""A TDC block's layout through the checks: GDS, CDL, DRC (full deck with antenna rules, no
density), LVS, Magic extraction (C-only and RC views), PNG -- like cellflow, for a block assembled in a Top.

The block netlist (tdc_*.sp) calls the library cells (inverter.sp, srff.sp, therm2bin.sp)
without defining them, so the CDL is written from the cell netlists and the block netlist
read as one file: the cells flattened to kit devices, the decoder's kit standard cells kept
as cell instances. The block's port order is declared by its layout module (Top(name, ports))
and checked by LVS against the CDL; the extracted netlist defines the block under its own
name, ports in that order (cellflow.run_pex), so a bench that includes it instead of the
schematic runs unchanged.
"""
from __future__ import annotations

import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import runner, tdc
from . import cdl, cellflow, drc, picture
from .top import Top


def schematic(netlist: Path, cell: str, cells=tdc.CELL_NETLISTS, out: Path | None = None) -> Path:
    """One file holding the cell netlists and the block netlist (input of the CDL writer);
    `cells` and `out` default to the committed cell netlists and build/layout/<cell>/."""
    if out is None:
        out = runner.BUILD / "layout" / cell / f"{cell}_schematic.sp"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(Path(p).read_text() for p in (*cells, netlist)))
    return out


def prepare(top: Top, netlist: Path, cell: str) -> cellflow.CellResult:
    d = runner.BUILD / "layout" / cell
    t0 = time.monotonic()
    gds = top.write(d / f"{cell}.gds")
    cdl_path = d / f"{cell}.cdl"
    cdl_path.write_text(cdl.to_cdl(schematic(netlist, cell), cell, stdcells=True))
    res = cellflow.CellResult(cell, gds, cdl_path, size_um=cellflow.bbox_um(gds, cell))
    res.schematic = Path(netlist)
    res.seconds["draw"] = time.monotonic() - t0
    return res


def run_drc(res: cellflow.CellResult) -> None:
    res.drc_gds_sha256 = cellflow.sha256(res.gds)
    res.drc = drc.run(res.gds, res.cell, cell=res.cell, antenna=True)
    res.seconds["drc"] = res.drc.seconds


def run_png(res: cellflow.CellResult) -> None:
    res.png = picture.png(res.gds, res.gds.parent / f"{res.cell}.png", res.cell, texts=False)


def check(top: Top, netlist: Path, cell: str, *, do_drc: bool = True, do_lvs: bool = True,
          do_pex: bool = True, do_png: bool = True, jobs: int = 3, do_rc: bool = True,
          probes: dict | None = None) -> cellflow.CellResult:
    """The steps run side by side (separate tool processes); `jobs` of them at once. The RC
    view follows the C-only one (it reads its flattened layout and capacitors); `probes` are
    the layout plan's RC node names (pex_rc)."""
    res = prepare(top, netlist, cell)

    def extraction(r):
        cellflow.run_pex(r)
        if do_rc:
            cellflow.run_pex_rc(r, probes)
    steps = [s for wanted, s in ((do_drc, run_drc), (do_lvs, cellflow.run_lvs), (do_pex, extraction))
             if wanted]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        for f in [pool.submit(s, res) for s in steps]:
            f.result()
    if do_png:  # after the others: reading the GDS rebuilds kit PCells, not thread-safe
        run_png(res)
    return res


def main_for(build, netlist, cell) -> int:
    """Command line of a block's layout module: draw, check, print the verdict."""
    top, plan = build()
    res = check(top, netlist, cell, probes=getattr(plan, "probes", None))
    print(res.summary())
    return 0 if res.clean else 1
