"""CDL for LVS written from the same ngspice netlist the benches simulate.

The simulation netlists call the kit devices as subcircuits (``XN y a vss vss sg13_lv_nmos
w=1u l=0.13u ng=1``) and may nest their own subcircuits (dinv6 = six dinv_unit). The CDL
for one cell is that cell flattened down to kit devices, written with the ``M`` prefix the
LVS deck wants; every device stays a device of its own (hierarchical names joined by
``_``), so the schematic side holds exactly what the simulation holds. Instances of
subcircuits the file does not define (kit standard cells) stay ``X`` calls: LVS reads them
from the kit CDL (lvs.stdcell_include()).

    python -m overtake_tdc.layout.cdl cells/inverter/inverter.sp dinv6
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import lvs

KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
_UNSUPPORTED = re.compile(r"^\s*\.(param|include|lib|model|global)\b", re.I)


class CdlError(ValueError):
    pass


@dataclass
class Subckt:
    name: str
    ports: list[str]
    lines: list[list[str]] = field(default_factory=list)  # instance lines, split in fields


def _logical_lines(text: str) -> list[str]:
    """Comments dropped, '+' continuations joined, inline '$' / ';' comments cut."""
    out: list[str] = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not out:
                raise CdlError(f"continuation line with nothing to continue: {raw!r}")
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


def parse(text: str) -> dict[str, Subckt]:
    subs: dict[str, Subckt] = {}
    cur: Subckt | None = None
    for line in _logical_lines(text):
        f = line.split()
        head = f[0].lower()
        if head == ".subckt":
            if cur is not None:
                raise CdlError(f"nested .subckt {f[1]} inside {cur.name}")
            ports = [p for p in f[2:] if "=" not in p]
            if len(ports) != len(f) - 2:
                raise CdlError(f".subckt {f[1]}: subcircuit parameters are not supported")
            cur = Subckt(f[1], ports)
        elif head == ".ends":
            if cur is None:
                raise CdlError(".ends without .subckt")
            subs[cur.name] = cur
            cur = None
        elif _UNSUPPORTED.match(line):
            raise CdlError(f"{line!r}: not supported in a cell netlist converted to CDL")
        elif head.startswith(".") or cur is None:
            continue  # .end, or a bench line outside any subcircuit
        elif head[0] != "x":
            raise CdlError(f"{cur.name}: only X instances are converted, not {line!r}")
        else:
            cur.lines.append(f)
    if cur is not None:
        raise CdlError(f".subckt {cur.name} has no .ends")
    return subs


def _split_call(f: list[str]) -> tuple[str, list[str], str, list[str]]:
    """X line -> (instance name, nets, subcircuit/model, parameters)."""
    params = [p for p in f[1:] if "=" in p]
    pos = [p for p in f[1:] if "=" not in p]
    return f[0][1:], pos[:-1], pos[-1], params


def _device_params(params: list[str]) -> str:
    kv = dict(p.split("=", 1) for p in params)
    kv = {k.lower(): v for k, v in kv.items()}
    if "w" not in kv or "l" not in kv:
        raise CdlError(f"device without w or l: {params}")
    out = [f"W={kv.pop('w')}", f"L={kv.pop('l')}"]
    out += [f"{k}={v}" for k, v in kv.items()]
    return " ".join(out)


def _flatten(subs: dict[str, Subckt], name: str, nets: dict[str, str], prefix: str, out: list[str]) -> None:
    for f in subs[name].lines:
        inst, conns, ref, params = _split_call(f)
        mapped = [nets.get(n, f"{prefix}{n}" if prefix else n) for n in conns]
        tag = f"{prefix}{inst}"
        if ref in KIT_DEVICES:
            if len(mapped) != 4:
                raise CdlError(f"{name}.{inst}: a MOS has 4 terminals, not {len(mapped)}")
            out.append(f"M{tag} {' '.join(mapped)} {ref} {_device_params(params)}")
        elif ref in subs:
            child = subs[ref]
            if len(mapped) != len(child.ports) or params:
                raise CdlError(f"{name}.{inst}: call of {ref} does not match its ports/parameters")
            _flatten(subs, ref, dict(zip(child.ports, mapped)), f"{tag}_", out)
        else:  # a cell from elsewhere (kit standard cell): by reference
            out.append(f"X{tag} {' '.join(mapped)} {ref}" + (" " + " ".join(params) if params else ""))


def to_cdl(netlist: Path | str, top: str, *, stdcells: bool = False, stdcell_cdl: Path | None = None) -> str:
    """The CDL of `top` from the spice file `netlist`, flattened to kit devices; stdcells:
    include the kit's standard-cell CDL (or the file `stdcell_cdl`, e.g. a patched copy)."""
    text = Path(netlist).read_text()
    subs = parse(text)
    if top not in subs:
        raise CdlError(f"{netlist} defines no .subckt {top} (it has {', '.join(subs) or 'none'})")
    body: list[str] = []
    _flatten(subs, top, {p: p for p in subs[top].ports}, "", body)
    head = [f"* {top} from {Path(netlist).name}, flattened to kit devices (overtake_tdc.layout.cdl)"]
    if stdcells:
        head.append(lvs.stdcell_include(stdcell_cdl))
    return "\n".join(head + [f".SUBCKT {top} {' '.join(subs[top].ports)}", *body, ".ENDS", ""])


_SCALE_NM = {"u": 1000, "n": 1, "m": 1_000_000}


def _nm(value: str) -> int:
    v = value.strip().lower()
    if v[-1] in _SCALE_NM:
        return round(float(v[:-1]) * _SCALE_NM[v[-1]])
    return round(float(v) * 1e9)


def devices(netlist: Path | str, top: str) -> dict[str, tuple[str, int, int, int]]:
    """Kit devices drawn directly in `top`: instance name without the X -> (model, w nm,
    l nm, ng). A layout generator sizes its devices from this, never from its own copy."""
    out = {}
    for f in parse(Path(netlist).read_text())[top].lines:
        inst, _, ref, params = _split_call(f)
        if ref in KIT_DEVICES:
            kv = {k.lower(): v for k, v in (q.split("=", 1) for q in params)}
            out[inst] = (ref, _nm(kv["w"]), _nm(kv["l"]), int(kv.get("ng", 1)))
    return out


def ports(netlist: Path | str, top: str) -> list[str]:
    return parse(Path(netlist).read_text())[top].ports


def flat_devices(texts: list[str], top: str) -> list[tuple[str, list[str], str, dict[str, str]]]:
    """Every kit device of `top` with the subcircuits of all `texts` (e.g. a block, its cells
    and the kit's standard cells) flattened: (name, [d, g, s, b] nets, model, parameters)."""
    subs: dict[str, Subckt] = {}
    for t in texts:
        subs.update(parse(t))
    if top not in subs:
        raise CdlError(f"no .subckt {top} in the netlists given")
    lines: list[str] = []
    _flatten(subs, top, {p: p for p in subs[top].ports}, "", lines)
    out = []
    for line in lines:
        f = line.split()
        if not f[0].startswith("M"):
            raise CdlError(f"{top}: {f[-1] if f else line} is defined in none of the netlists given")
        kv = {k.lower(): v for k, v in (p.split("=", 1) for p in f[6:])}
        out.append((f[0][1:], f[1:5], f[5], kv))
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist", type=Path)
    ap.add_argument("top")
    ap.add_argument("--stdcells", action="store_true", help="include the kit standard-cell CDL")
    a = ap.parse_args(argv)
    sys.stdout.write(to_cdl(a.netlist, a.top, stdcells=a.stdcells))
    return 0


if __name__ == "__main__":
    sys.exit(main())
