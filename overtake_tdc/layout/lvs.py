"""LVS with the kit's KLayout deck (run_lvs.py --run_mode=deep) against a CDL netlist.

run_lvs.py exits 0 even when the netlists differ, so the verdict is read twice: from the
deck's own line in the log ("Netlists match" / "Netlists don't match") and from the
cross-reference in the .lvsdb it writes (per-net, per-device and per-pin status). The two
must agree. A device pair that matched by connection but differs in W or L is reported as
a size mismatch with both values.

The CDL holds the cell as ``.SUBCKT``; devices use the ``M`` prefix and the kit model
names (``MN0 y a vss vss sg13_lv_nmos W=1u L=0.13u``); standard cells come in with
``.INCLUDE "<kit>/sg13g2_stdcell.cdl"`` (see stdcell_include()).

    python -m overtake_tdc.layout.lvs X.gds X.cdl [--top CELL]
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .. import kit
from . import tools

_X = kdb.NetlistCrossReference
_OK = {_X.Match, _X.MatchWithWarning}


@dataclass
class SizeMismatch:
    layout_device: str
    schematic_device: str
    param: str
    layout_value: float  # um
    schematic_value: float  # um

    def __str__(self) -> str:
        return (f"{self.schematic_device} ({self.layout_device} in layout): {self.param} "
                f"{self.layout_value:g}u in layout vs {self.schematic_value:g}u in schematic")


@dataclass
class LvsResult:
    cell: str
    match: bool
    log_says_match: bool
    layout_nets: int = 0
    schematic_nets: int = 0
    layout_devices: int = 0
    schematic_devices: int = 0
    layout_subcircuits: int = 0  # instances of cells (e.g. kit standard cells) paired
    schematic_subcircuits: int = 0
    bad_nets: list[str] = field(default_factory=list)  # "layout/schematic" names, '-' if missing
    bad_devices: list[str] = field(default_factory=list)
    bad_pins: list[str] = field(default_factory=list)
    size_mismatches: list[SizeMismatch] = field(default_factory=list)
    lvsdb: Path | None = None
    log: Path | None = None
    seconds: float = 0.0

    def summary(self) -> str:
        head = (f"LVS {self.cell}: {'MATCH' if self.match else 'MISMATCH'} -- nets layout/schematic "
                f"{self.layout_nets}/{self.schematic_nets}, devices {self.layout_devices}/"
                f"{self.schematic_devices}"
                + (f", cell instances {self.layout_subcircuits}/{self.schematic_subcircuits}"
                   if self.layout_subcircuits or self.schematic_subcircuits else "")
                + f" ({self.seconds:.1f} s)")
        lines = [head]
        if self.bad_nets:
            lines.append(f"  nets not matched: {', '.join(self.bad_nets)}")
        if self.bad_devices:
            lines.append(f"  devices not matched: {', '.join(self.bad_devices)}")
        if self.bad_pins:
            lines.append(f"  pins not matched: {', '.join(self.bad_pins)}")
        lines += [f"  size: {s}" for s in self.size_mismatches]
        return "\n".join(lines)


def stdcell_include() -> str:
    """The CDL line that brings in the kit's standard cells."""
    return f'.INCLUDE "{kit.stdcell_cdl()}"'


def _name(obj) -> str:
    if obj is None:
        return "-"
    return obj.expanded_name() if hasattr(obj, "expanded_name") else (obj.name or "?")


def _sizes(a: kdb.Device, b: kdb.Device) -> list[tuple[str, float, float]]:
    out = []
    for p in ("W", "L"):
        try:
            va, vb = a.parameter(p), b.parameter(p)
        except RuntimeError:  # device class without that parameter
            continue
        if abs(va - vb) > 1e-6 * max(abs(va), abs(vb), 1e-3):
            out.append((p, va, vb))
    return out


def read_lvsdb(path: Path, res: LvsResult) -> None:
    """Fill res from the cross-reference of a .lvsdb (first = layout, second = schematic)."""
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(path))
    xref = lvs.xref()
    if xref is None:
        raise tools.ToolError(f"{path} holds no comparison (was the run extraction-only?)")
    all_ok = True
    for cp in xref.each_circuit_pair():
        all_ok &= cp.status() in _OK
        for np_ in xref.each_net_pair(cp):
            res.layout_nets += np_.first() is not None
            res.schematic_nets += np_.second() is not None
            if np_.status() not in _OK:
                res.bad_nets.append(f"{_name(np_.first())}/{_name(np_.second())}")
        for dp in xref.each_device_pair(cp):
            a, b = dp.first(), dp.second()
            res.layout_devices += a is not None
            res.schematic_devices += b is not None
            if dp.status() not in _OK:
                res.bad_devices.append(f"{_name(a)}/{_name(b)}")
            if a is not None and b is not None:
                for p, va, vb in _sizes(a, b):
                    res.size_mismatches.append(SizeMismatch(_name(a), _name(b), p, va, vb))
        for sp in xref.each_subcircuit_pair(cp):
            res.layout_subcircuits += sp.first() is not None
            res.schematic_subcircuits += sp.second() is not None
            if sp.status() not in _OK:
                res.bad_devices.append(f"{_name(sp.first())}/{_name(sp.second())}")
        for pp in xref.each_pin_pair(cp):
            if pp.status() not in _OK:
                res.bad_pins.append(f"{_name(pp.first())}/{_name(pp.second())}")
    res.match = all_ok and not (res.bad_nets or res.bad_devices or res.bad_pins or res.size_mismatches)


_MATCH = re.compile(r"Congratulations! Netlists match")
_NOMATCH = re.compile(r"Netlists don't match")


def run(gds: Path, cdl: Path, top: str | None = None, *, cell: str | None = None,
        options: tuple[str, ...] = ()) -> LvsResult:
    """options: extra run_lvs.py switches, e.g. ("--no_simplify",) to compare every
    device on its own instead of after the deck's merging of parallel devices."""
    gds, cdl = Path(gds).resolve(), Path(cdl).resolve()
    for p, what in ((gds, "layout"), (cdl, "schematic CDL")):
        if not p.is_file():
            raise tools.ToolError(f"LVS: no {what} at {p}")
    py = tools.need(tools.EDA_PYTHON, "LVS")
    tools.need("klayout", "LVS")
    name = cell or top or gds.stem
    d = tools.build_dir(name, "lvs")
    cmd = [py, str(kit.lvs_script()), f"--layout={gds}", f"--netlist={cdl}", f"--run_dir={d}",
           "--run_mode=deep"]
    if top:
        cmd.append(f"--topcell={top}")
    cmd += list(options)
    r = tools.run(cmd, d, "lvs.log")
    text = r.text()
    dbs = sorted(d.glob("*.lvsdb"))
    said_match, said_nomatch = bool(_MATCH.search(text)), bool(_NOMATCH.search(text))
    if r.returncode != 0 or not dbs or said_match == said_nomatch:
        tail = "\n".join(text.splitlines()[-15:])
        raise tools.ToolError(
            f"LVS of {gds} against {cdl} did not finish with a verdict (exit {r.returncode}, "
            f"{len(dbs)} .lvsdb); read {r.log}. Last lines:\n{tail}"
        )
    res = LvsResult(name, False, said_match, lvsdb=dbs[0], log=r.log, seconds=r.seconds)
    read_lvsdb(dbs[0], res)
    if res.match and not said_match:
        # The deck also fails on things the cross-reference does not show (e.g. ports).
        res.bad_pins.append("deck reports a mismatch the cross-reference does not show; see log")
    elif said_match and not res.match and not res.size_mismatches:
        raise tools.ToolError(f"LVS log says match but {dbs[0]} does not; see {r.log}")
    res.match = res.match and said_match
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds", type=Path)
    ap.add_argument("cdl", type=Path)
    ap.add_argument("--top")
    a = ap.parse_args(argv)
    res = run(a.gds, a.cdl, a.top)
    print(res.summary())
    return 0 if res.match else 1


if __name__ == "__main__":
    sys.exit(main())
