"""LVS with the kit's KLayout deck (run_lvs.py --run_mode=deep) against a CDL netlist.

run_lvs.py exits 0 even when the netlists differ, so the verdict is read twice: from the
deck's own line in the log ("Netlists match" / "Netlists don't match") and from the
cross-reference in the .lvsdb it writes (per-net, per-device and per-pin status). The two
must agree. A device pair that matched by connection but differs in W or L is reported as
a size mismatch with both values.

The deck pairs pins by name only; the order of the ports is checked here: the layout
declares its port order in the GDS (ports.py: each pin label of the top cell carries its
index), and it must equal the order of the CDL's ``.SUBCKT <top>`` line, or the result is
a mismatch. A layout whose order cannot be read (pins without indices, an index twice or
missing) raises ToolError before the deck runs.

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
from . import ports, tools

_X = kdb.NetlistCrossReference
_OK = {_X.Match, _X.MatchWithWarning}


@dataclass
class SizeMismatch:
    layout_device: str
    schematic_device: str
    param: str
    layout_value: float  # um
    schematic_value: float  # um
    circuit: str = ""  # the subcircuit holding the pair, if not the top (e.g. a kit cell)

    def __str__(self) -> str:
        return (f"{self.circuit + ': ' if self.circuit else ''}"
                f"{self.schematic_device} ({self.layout_device} in layout): {self.param} "
                f"{self.layout_value:g}u in layout vs {self.schematic_value:g}u in schematic")


@dataclass
class LvsResult:
    cell: str
    match: bool
    log_says_match: bool
    top: str = ""  # the compared cell (CDL .SUBCKT and GDS cell); cell is the run's tag
    layout_nets: int = 0
    schematic_nets: int = 0
    layout_devices: int = 0
    schematic_devices: int = 0
    layout_subcircuits: int = 0  # instances of cells (e.g. kit standard cells) paired
    schematic_subcircuits: int = 0
    bad_nets: list[str] = field(default_factory=list)  # "layout/schematic" names, '-' if missing
    size_nets: list[str] = field(default_factory=list)  # flagged by the deck for a device size only
    bad_devices: list[str] = field(default_factory=list)
    bad_pins: list[str] = field(default_factory=list)
    size_mismatches: list[SizeMismatch] = field(default_factory=list)
    layout_ports: list[str] = field(default_factory=list)  # as the GDS declares them (ports.py)
    schematic_ports: list[str] = field(default_factory=list)  # the CDL's .SUBCKT line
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
        if self.size_nets:
            lines.append(f"  nets flagged only for the size of a device on them: {len(self.size_nets)}")
        if not self.ports_agree:
            lines.append(f"  port order: layout ({' '.join(self.layout_ports)}) vs schematic "
                         f"({' '.join(self.schematic_ports)})")
        return "\n".join(lines)

    @property
    def ports_agree(self) -> bool:
        """The layout's declared port order is the schematic's (names compared as SPICE does,
        without case)."""
        return [p.lower() for p in self.layout_ports] == [p.lower() for p in self.schematic_ports]


def stdcell_include(path: Path | None = None) -> str:
    """The CDL line that brings in the kit's standard cells (or the CDL file `path`)."""
    return f'.INCLUDE "{path or kit.stdcell_cdl()}"'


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


def _ends(net: kdb.Net, device_key, subcircuit_key) -> list | None:
    """What a net connects to, as keys of the schematic side: (device, terminal) with a MOS's
    S and D as one, (subcircuit, pin). None if something on it has no partner. (The cell's
    own pins are left out: the layout's top circuit has none, its pins pair by name, and
    those pairs are read on their own.)"""
    out = []
    for t in net.each_terminal():
        name = t.terminal_def().name
        key = device_key(t.device())
        if key is None:
            return None
        out.append(("d", key, "S/D" if name in ("S", "D") else name))
    for r in net.each_subcircuit_pin():
        key = subcircuit_key(r.subcircuit(), r.pin())
        if key is None:
            return None
        out.append(("x",) + key)
    return sorted(out)


def _flagged_for_size_only(xref, a: kdb.Net, b: kdb.Net, sized: set[int]) -> bool:
    """The deck flags every net on a device whose W or L differs. Such a paired net is no
    connection error when a size-mismatched device is on it and everything on the layout net
    has its partner on the schematic net and the other way round."""
    if not any(t.device().id() in sized for t in a.each_terminal()):
        return False

    def dev(d):
        o = xref.other_device_for(d)
        return None if o is None else o.id()

    def sub(sc, pin):
        o, op = xref.other_subcircuit_for(sc), xref.other_pin_for(pin)
        return None if o is None or op is None else (o.id(), op.id())

    mine = _ends(a, dev, sub)
    theirs = _ends(b, lambda d: d.id(), lambda sc, p: (sc.id(), p.id()))
    return mine is not None and mine == theirs


def read_lvsdb(path: Path, res: LvsResult) -> None:
    """Fill res from the cross-reference of a .lvsdb (first = layout, second = schematic).
    A file that does not read, or holds no comparison of the top cell, raises ToolError."""
    lvs = kdb.LayoutVsSchematic()
    try:
        lvs.read(str(path))
    except RuntimeError as e:
        raise tools.ToolError(f"{path} does not read as an LVS database ({str(e).splitlines()[0]}): "
                              f"rerun LVS") from None
    xref = lvs.xref()
    pairs = list(xref.each_circuit_pair()) if xref is not None else []
    if not any(cp.second() is not None and cp.second().name.lower() == res.top.lower() for cp in pairs):
        raise tools.ToolError(f"{path} holds no comparison of {res.top} (cross-reference "
                              f"{'missing' if not pairs else 'without it'}): was the run "
                              f"extraction-only, or the file cut short? Rerun LVS")
    all_ok = True
    for cp in pairs:
        all_ok &= cp.status() in _OK
        top_pair = cp.second() is not None and cp.second().name.lower() == res.top.lower()
        where = "" if top_pair else _name(cp.second() or cp.first())
        sized = set()  # layout devices paired by connection but of another W or L
        for dp in xref.each_device_pair(cp):
            a, b = dp.first(), dp.second()
            res.layout_devices += a is not None
            res.schematic_devices += b is not None
            if dp.status() not in _OK:
                res.bad_devices.append(f"{_name(a)}/{_name(b)}")
            if a is not None and b is not None:
                for p, va, vb in _sizes(a, b):
                    res.size_mismatches.append(SizeMismatch(_name(a), _name(b), p, va, vb, where))
                    sized.add(a.id())
        for np_ in xref.each_net_pair(cp):
            a, b = np_.first(), np_.second()
            res.layout_nets += a is not None
            res.schematic_nets += b is not None
            if np_.status() in _OK:
                continue
            if a is not None and b is not None and _flagged_for_size_only(xref, a, b, sized):
                res.size_nets.append(f"{_name(a)}/{_name(b)}")
            else:
                res.bad_nets.append(f"{_name(a)}/{_name(b)}")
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


def log_verdict(log: Path) -> bool:
    """The deck's own verdict line: True for a match; ToolError if the log has none or both."""
    text = log.read_text(errors="replace") if log.is_file() else ""
    said_match, said_nomatch = bool(_MATCH.search(text)), bool(_NOMATCH.search(text))
    if said_match == said_nomatch:
        tail = "\n".join(text.splitlines()[-15:])
        raise tools.ToolError(f"LVS log {log} {'is missing' if not log.is_file() else 'holds no verdict'} "
                              f"(\"Netlists match\" or \"Netlists don't match\", one of them): the deck did "
                              f"not finish; read the log. Last lines:\n{tail}")
    return said_match


def judge(res: LvsResult, log: Path, lvsdb: Path) -> LvsResult:
    """Fill res (its ports already read) from the deck's log and .lvsdb; the verdict."""
    said_match = log_verdict(log)
    res.log_says_match, res.lvsdb, res.log = said_match, lvsdb, log
    read_lvsdb(lvsdb, res)
    if res.match and not said_match:
        # The deck also fails on things the cross-reference does not show (e.g. ports).
        res.bad_pins.append("deck reports a mismatch the cross-reference does not show; see log")
    elif said_match and not res.match and not res.size_mismatches:
        raise tools.ToolError(f"LVS log says match but {lvsdb} does not; see {log}")
    res.match = res.match and said_match and res.ports_agree
    return res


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
    # the port orders first: a layout that declares none cannot be checked (ToolError)
    top, layout_ports = ports.read(gds, top)
    schematic_ports = ports.subckt(cdl, top)
    d = tools.build_dir(name, "lvs")
    cmd = [py, str(kit.lvs_script()), f"--layout={gds}", f"--netlist={cdl}", f"--run_dir={d}",
           "--run_mode=deep", f"--topcell={top}"]
    cmd += list(options)
    r = tools.run(cmd, d, "lvs.log")
    dbs = sorted(d.glob("*.lvsdb"))
    if r.returncode != 0 or len(dbs) != 1:
        tail = "\n".join(r.text().splitlines()[-15:])
        raise tools.ToolError(
            f"LVS of {gds} against {cdl} did not finish with a verdict (exit {r.returncode}, "
            f"{len(dbs)} .lvsdb); read {r.log}. Last lines:\n{tail}"
        )
    res = LvsResult(name, False, False, top=top, layout_ports=layout_ports,
                    schematic_ports=schematic_ports, seconds=r.seconds)
    return judge(res, r.log, dbs[0])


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
