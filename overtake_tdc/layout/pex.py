"""Parasitic extraction with Magic (ext2spice with coupling capacitances) and the ngspice check.

Why Magic and not klayout-pex: Magic 8.3 and the kit's magicrc are on the machine already,
extraction of a cell takes well under a second, and the netlist it writes calls the kit's
model subcircuits (sg13_lv_nmos/pmos with w, l, ad, as, pd, ps) so it simulates with the
kit models as it is. klayout-pex needs its own Python 3.12 environment and a package the
project does not otherwise use. What Magic gives here: device geometry, net capacitance
to substrate and net-to-net coupling capacitance (cthresh 0: every one); no wire resistance
(no extresist), which for cells of a few microns is far below the device resistance.

The layout is flattened (klayout.db) into one cell before Magic reads it: the kit PCells
and our templates split a device over several cells (the gate extension and contact live
in the template cell, the channel in the PCell), which Magic's hierarchical extractor
would not join into one device.

    python -m overtake_tdc.layout.pex X.gds [--top CELL] [--net NET ...]
"""
from __future__ import annotations

import argparse
import re
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .. import kit, runner
from . import tools

_MAGIC_SCRIPT = """\
gds read {gds}
load {top}
select top cell
extract do capacitance
extract do coupling
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {out}
quit -noprompt
"""
# ext2spice lvs resets cthresh to infinity, so cthresh must come after it (the kit notes).

# a .subckt header with its '+' continuation lines (Magic wraps long port lists)
_SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*(?:\n\+.*)*)$", re.I | re.M)
_MOS = re.compile(r"^X\S*\s.*\bsg13_(lv|hv)_(n|p)mos\b", re.I | re.M)
_CAP = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([fpnu]?)F?\s*$", re.I | re.M)
_SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


@dataclass
class PexResult:
    cell: str
    netlist: Path
    ports: list[str]
    devices: int
    caps: list[tuple[str, str, float]] = field(default_factory=list)  # (a, b, farad)
    log: Path | None = None
    seconds: float = 0.0
    flat: Path | None = None    # the flattened layout Magic read (handcap.py reads it too)

    @property
    def total_cap_f(self) -> float:
        return sum(c for _, _, c in self.caps)

    def cap_on(self, net: str) -> float:
        """Everything hanging on one net (to substrate and coupling), in farad."""
        return sum(c for a, b, c in self.caps if net in (a, b))

    def partners(self, net: str) -> dict[str, float]:
        """One net's capacitance by the net at the other end (vss: substrate, vdd: n-well
        and the supply), in farad; they sum to cap_on(net)."""
        out: dict[str, float] = {}
        for a, b, c in self.caps:
            if net in (a, b):
                other = b if a == net else a
                out[other] = out.get(other, 0.0) + c
        return out

    def summary(self) -> str:
        return (f"PEX {self.cell}: {self.devices} devices, {len(self.caps)} capacitances, "
                f"{self.total_cap_f * 1e15:.3f} fF in all ({self.seconds:.1f} s) -> {self.netlist}")


def parse_netlist(path: Path, top: str) -> tuple[list[str], int, list[tuple[str, str, float]]]:
    text = path.read_text()
    ports = None
    for name, pins in _SUBCKT.findall(text):
        if name == top:
            ports = pins.replace("\n+", " ").split()
    if ports is None:
        raise tools.ToolError(f"{path} has no .subckt {top}: Magic extracted something else; see its log")
    caps = [(a, b, float(v) * _SCALE[u.lower()]) for a, b, v, u in _CAP.findall(text)]
    return ports, len(_MOS.findall(text)), caps


_CAP_LINE = re.compile(r"^C\S*\s+(\S+\s+\S+\s+\S+)\s*$")


def canonical(text: str) -> str:
    """The netlist with its capacitors in one order (each one's two nodes sorted, then the
    lines sorted by nodes and value, renumbered): Magic writes the same set of capacitors in
    a different order on every run, sometimes with a coupling capacitor's nodes swapped
    (ls1 lsb1 against lsb1 ls1 on the Vernier), and ngspice's result moves in its last
    digits with the order of the elements (0.002 ps on a tap time). Devices and node names
    come out the same on every run and stay as written."""
    lines = text.split("\n")
    idx = [i for i, l in enumerate(lines) if _CAP_LINE.match(l)]

    def ordered(body: str) -> str:
        a, b, v = body.split()
        return " ".join((*sorted((a, b)), v))
    body = sorted(ordered(_CAP_LINE.match(lines[i]).group(1)) for i in idx)
    for n, (i, b) in enumerate(zip(idx, body)):
        lines[i] = f"C{n} {b}"
    return "\n".join(lines)


def flatten(gds: Path, top: str | None, out: Path) -> str:
    # reading rebuilds kit PCells, not thread-safe (tools.GDS_READ_LOCK)
    with tools.GDS_READ_LOCK:
        return _flatten(gds, top, out)


def _flatten(gds: Path, top: str | None, out: Path) -> str:
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top) if top else ly.top_cell()
    if cell is None:
        raise tools.ToolError(f"{gds} has no cell {top!r}")
    # Labels of child cells (a standard cell's A, X, VDD) would name or port top-level nets
    # after flattening: only the top cell's own labels count.
    for ci in cell.called_cells():
        child = ly.cell(ci)
        for li in ly.layer_indexes():
            texts = [s for s in child.shapes(li).each() if s.is_text()]
            for s in texts:
                child.shapes(li).erase(s)
    cell.flatten(True)
    opt = kdb.SaveLayoutOptions()
    opt.add_cell(cell.cell_index())
    ly.write(str(out), opt)
    return cell.name


def extract(gds: Path, top: str | None = None, *, cell: str | None = None) -> PexResult:
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise tools.ToolError(f"PEX: no layout at {gds}")
    magic = tools.need("magic", "parasitic extraction")
    d = tools.build_dir(cell or top or gds.stem, "pex")
    flat = d / "flat.gds"
    top = flatten(gds, top, flat)
    out = d / f"{top}_pex.spice"
    (d / "extract.tcl").write_text(_MAGIC_SCRIPT.format(gds=flat.name, top=top, out=out.name))
    r = tools.run([magic, "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), "extract.tcl"], d, "magic.log")
    if r.returncode != 0 or not out.is_file():
        raise tools.ToolError(f"Magic extraction of {gds} failed (exit {r.returncode}, netlist "
                              f"{'written' if out.is_file() else 'missing'}); read {r.log}")
    out.write_text(canonical(out.read_text()))
    ports, devices, caps = parse_netlist(out, top)
    if devices == 0:
        raise tools.ToolError(f"{out} holds no transistor: check the layers Magic read ({r.log})")
    return PexResult(cell or top, out, ports, devices, caps, r.log, r.seconds, flat)


def with_ports(text: str, top: str, ports: list[str]) -> str:
    """The extracted netlist with `top`'s ports in the order the layout declares (ports.py;
    Magic orders them its own way). cellflow.run_pex checks first that the order is the
    schematic's, so the view drops in wherever the schematic subcircuit is instantiated."""
    m = [x for x in _SUBCKT.finditer(text) if x.group(1) == top]
    if len(m) != 1:
        raise tools.ToolError(f"extracted netlist: {len(m)} .subckt {top} (expected one)")
    have = m[0].group(2).replace("\n+", " ").split()
    if sorted(have) != sorted(ports):
        raise tools.ToolError(f"extracted {top} has ports {have}, the layout declares {ports}: "
                              f"a pin label is missing or extra in the layout")
    a, b = m[0].span(2)
    return text[:a] + " ".join(ports) + text[b:]


def simulate(run_dir: Path, deck_text: str, measures: tuple[str, ...]) -> dict[str, float]:
    """Run one ngspice deck in run_dir (beside the kit .spiceinit); its measured values.

    The project runner's log reader decides whether the run is to be trusted."""
    tools.need("ngspice", "the post-layout simulation")
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.spiceinit(), run_dir / ".spiceinit")
    (run_dir / "deck.cir").write_text(deck_text)
    r = tools.run(["ngspice", "-b", "deck.cir"], run_dir, "deck.log")
    values, problems = runner.parse_log(r.text())
    missing = [m for m in measures if m.lower() not in values]
    if r.returncode != 0 or problems or missing:
        why = [f"exit {r.returncode}"] + problems[:5] + ([f"missing {', '.join(missing)}"] if missing else [])
        raise tools.ToolError(f"ngspice on {run_dir / 'deck.cir'}: {'; '.join(why)} (log {r.log})")
    return {m: values[m.lower()] for m in measures}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds", type=Path)
    ap.add_argument("--top")
    ap.add_argument("--net", nargs="+", default=[], help="print these nets' capacitance in all and by partner net")
    a = ap.parse_args(argv)
    res = extract(a.gds, a.top)
    print(res.summary())
    for net in a.net:
        parts = sorted(res.partners(net).items(), key=lambda kv: -kv[1])
        print(f"{net}: {res.cap_on(net) * 1e15:.3f} fF -- " + ", ".join(f"{o} {c * 1e15:.3f}" for o, c in parts))
    return 0


if __name__ == "__main__":
    sys.exit(main())
