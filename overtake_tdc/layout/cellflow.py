"""One cell of the library through the layout checks: GDS, CDL from its simulation
netlist, DRC (full deck, no density), LVS (port order included), Magic extraction with the
ports in the layout's declared order, and a PNG. Everything goes to build/layout/<cell>/.

The extracted netlists (<cell>_pex.sp, capacitance only; <cell>_pex_rc.sp, the RC view of
pex_rc.py: wire and supply resistance, each capacitance counted once) define the cell under its own name and with the
port order the layout declares in its GDS (ports.py); run_pex refuses a layout whose order
is not the schematic's, so a bench that includes the extracted view instead of the
schematic file runs on it unchanged, and no reordering can hide a port mismatch.
"""
from __future__ import annotations

import hashlib
import time
from dataclasses import dataclass, field
from pathlib import Path

import laygo2.object as lo

from .. import runner
from . import cdl, drc, export, lvs, pex, pex_rc, picture, ports, tools


@dataclass
class CellResult:
    cell: str
    gds: Path
    cdl: Path
    netlist: Path | None = None  # extracted, ports in the layout's declared order
    png: Path | None = None
    size_um: tuple[float, float] = (0.0, 0.0)
    drc: drc.DrcResult | None = None
    lvs: lvs.LvsResult | None = None
    pex: pex.PexResult | None = None
    rc: pex_rc.RcResult | None = None
    rc_netlist: Path | None = None  # the RC view, ports in the layout's declared order
    schematic: Path | None = None  # the simulation netlist the CDL was written from
    seconds: dict[str, float] = field(default_factory=dict)
    drc_gds_sha256: str = ""  # the GDS file DRC read (a later check can show it is the same)

    @property
    def area_um2(self) -> float:
        return self.size_um[0] * self.size_um[1]

    @property
    def clean(self) -> bool:
        return bool(self.drc and self.drc.clean and self.lvs and self.lvs.match and self.pex)

    def summary(self) -> str:
        w, h = self.size_um
        lines = [f"{self.cell}: {w:.2f} x {h:.2f} um = {self.area_um2:.1f} um2"]
        for part in (self.drc, self.lvs, self.pex, self.rc):
            if part is not None:
                lines.append("  " + part.summary().replace("\n", "\n  "))
        lines.append("  times: " + ", ".join(f"{k} {v:.1f} s" for k, v in self.seconds.items()))
        return "\n".join(lines)


def bbox_um(gds: Path, top: str) -> tuple[float, float]:
    """Cell size: its prBoundary (the abutment outline) if it has one, else the outline of
    its diffusions, poly and metals (not of implants and wells that reach past the edge)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    box = kdb.Box()
    pr = ly.find_layer(189, 0)
    if pr is not None and not cell.bbox_per_layer(pr).empty():
        box = cell.bbox_per_layer(pr)
        return box.width() * ly.dbu, box.height() * ly.dbu
    for ln, dt in ((1, 0), (5, 0), (8, 0), (10, 0), (30, 0)):
        li = ly.find_layer(ln, dt)
        if li is not None:
            box += cell.bbox_per_layer(li)
    return box.width() * ly.dbu, box.height() * ly.dbu


def prepare(dsn: lo.Design, netlist: Path, cell: str, *, stdcells: bool = False) -> CellResult:
    """GDS and CDL of the cell (in this process: the export builds kit PCells)."""
    d = runner.BUILD / "layout" / cell
    d.mkdir(parents=True, exist_ok=True)
    t0 = time.monotonic()
    gds = export.write_gds(dsn, d / f"{cell}.gds")
    cdl_path = d / f"{cell}.cdl"
    cdl_path.write_text(cdl.to_cdl(netlist, cell, stdcells=stdcells))
    res = CellResult(cell, gds, cdl_path, size_um=bbox_um(gds, cell))
    res.seconds["draw"] = time.monotonic() - t0
    res.schematic = Path(netlist)
    return res


def sha256(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def run_drc(res: CellResult) -> None:
    res.drc_gds_sha256 = sha256(res.gds)
    res.drc = drc.run(res.gds, res.cell, cell=res.cell)
    res.seconds["drc"] = res.drc.seconds


def run_lvs(res: CellResult) -> None:
    # --no_simplify: the deck's simplify merges parallel devices; without it every unit
    # device of the netlist is paired with one drawn device, W and L each.
    res.lvs = lvs.run(res.gds, res.cdl, res.cell, cell=res.cell, options=("--no_simplify",))
    res.seconds["lvs"] = res.lvs.seconds


def run_pex(res: CellResult) -> None:
    """Magic extraction; <cell>_pex.sp has the layout's declared port order, which must be
    the schematic's (ToolError otherwise; see module doc)."""
    _, order = ports.read(res.gds, res.cell)
    schematic = cdl.ports(res.schematic, res.cell)
    if order != schematic:
        raise tools.ToolError(
            f"{res.gds} declares the ports of {res.cell} as ({' '.join(order)}), {res.schematic} "
            f"as ({' '.join(schematic)}): the extracted view would not drop in for the schematic; "
            f"make the layout's port list and the .subckt line agree")
    res.pex = pex.extract(res.gds, res.cell, cell=res.cell)
    res.seconds["pex"] = res.pex.seconds
    res.netlist = res.gds.parent / f"{res.cell}_pex.sp"
    res.netlist.write_text(pex.with_ports(res.pex.netlist.read_text(), res.cell, order))


def run_pex_rc(res: CellResult, probes: dict | None = None) -> None:
    """The RC view beside the C-only one (after run_pex, from the same flattened layout):
    <cell>_pex_rc.sp, same name and port order; `probes` name nodes for the benches (pex_rc)."""
    if res.pex is None:
        raise tools.ToolError(f"RC view of {res.cell}: no C-only extraction yet (run_pex first)")
    res.rc = pex_rc.extract(res.pex, res.cell, probes, cell=res.cell)
    res.seconds["pex_rc"] = res.rc.seconds
    _, order = ports.read(res.gds, res.cell)
    res.rc_netlist = res.gds.parent / f"{res.cell}_pex_rc.sp"
    res.rc_netlist.write_text(pex.with_ports(res.rc.netlist.read_text(), res.cell, order))


def run_png(res: CellResult) -> None:
    w, h = res.size_um
    res.png = picture.png(res.gds, res.gds.parent / f"{res.cell}.png", res.cell, texts=w < 4 * h)


def check(dsn: lo.Design, netlist: Path, cell: str, *, stdcells: bool = False, do_drc: bool = True,
          do_lvs: bool = True, do_pex: bool = True, do_png: bool = True, do_rc: bool = True) -> CellResult:
    res = prepare(dsn, netlist, cell, stdcells=stdcells)
    for wanted, step in ((do_drc, run_drc), (do_lvs, run_lvs), (do_pex, run_pex), (do_pex and do_rc, run_pex_rc),
                         (do_png, run_png)):
        if wanted:
            step(res)
    return res
