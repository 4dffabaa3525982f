"""The order of a cell's ports: declared by its layout generator and carried in the GDS.

The LVS deck pairs pins by name only, yet every netlist that instantiates the cell connects
it by position: a `.SUBCKT` line with two ports swapped would pass LVS and wire the cell
wrongly. So the layout generator declares its ordered port list once (as a LEF pin list
does) and every pin label of the top cell carries it: the GDS property attribute PORT_ATTR
holds the label's index in that list ("0", "1", ...). lvs.run compares the order read here
with the CDL's `.SUBCKT <top>` line; the extracted view (cellflow.run_pex) takes it.

Writers: export.declare_ports (laygo2 designs), Top(name, ports) (blocks).
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as kdb

from . import layers, tools

PORT_ATTR = 1  # GDS PROPATTR of a pin label: its index in the cell's port list


def checked(ports) -> tuple[str, ...]:
    """The declared list as a tuple; it must name each port once."""
    ports = tuple(str(p) for p in ports)
    if not ports or len(set(ports)) != len(ports) or not all(ports):
        raise ValueError(f"a port list names each port once, not {list(ports)}")
    return ports


def properties(ly: kdb.Layout, ports: tuple[str, ...], net: str) -> int:
    """Property id for a pin label of `net` (its index in `ports`) in layout `ly`."""
    if net not in ports:
        raise ValueError(f"pin {net!r} is not in the declared port list {list(ports)}")
    return ly.properties_id({PORT_ATTR: str(ports.index(net))})


def read_layout(gds: Path) -> kdb.Layout:
    ly = kdb.Layout()
    try:
        with tools.GDS_READ_LOCK:  # reading rebuilds kit PCells: one thread at a time
            ly.read(str(gds))
    except RuntimeError as e:
        raise tools.ToolError(f"{gds} does not read as a layout ({str(e).splitlines()[0]}): "
                              f"rewrite it with its layout generator") from None
    return ly


def _routing_layers(ly: kdb.Layout, purpose: int) -> list[tuple[str, int]]:
    out = []
    for name in layers.ROUTING:
        ln, _ = layers.gds([name, "drawing"])
        li = ly.find_layer(ln, purpose)
        if li is not None:
            out.append((name, li))
    return out


def read(gds: Path, top: str | None = None) -> tuple[str, list[str]]:
    """(cell, the port order its layout declares): the cell `top`, or the GDS's one top cell.

    ToolError (the order cannot be read) when: the cell has pins but no label carries an
    index; two nets share an index or one net has two; an index is missing (0..n-1 each
    once); a label on a pin shape carries no index."""
    gds = Path(gds)
    ly = read_layout(gds)
    cell = ly.cell(top) if top else (ly.top_cell() if len(ly.top_cells()) == 1 else None)
    if cell is None:
        raise tools.ToolError(f"{gds}: no cell {top!r} to read the port order of" if top else
                              f"{gds}: {len(ly.top_cells())} top cells; name the one to read")
    where = f"{gds} (cell {cell.name})"
    index: dict[int, set[str]] = {}
    of_net: dict[str, set[int]] = {}
    loose: list[str] = []
    pins = {name: cell.shapes(li) for name, li in _routing_layers(ly, layers.PIN)}
    for name, li in _routing_layers(ly, layers.TEXT):
        for s in cell.shapes(li).each(kdb.Shapes.STexts):
            value = s.property(PORT_ATTR)
            net = s.text_string
            if value is None:
                p = s.text_pos
                if name in pins and any(True for _ in pins[name].each_touching(kdb.Box(p, p))):
                    loose.append(f"{net} on {name} at ({p.x}, {p.y})")
                continue
            try:
                i = int(str(value))
            except ValueError:
                raise tools.ToolError(f"{where}: pin label {net} has port index {value!r}, not a "
                                      f"number: rewrite the GDS with its layout generator") from None
            index.setdefault(i, set()).add(net)
            of_net.setdefault(net, set()).add(i)
    has_pins = any(not shapes.is_empty() for shapes in pins.values())
    if not index:
        if has_pins:
            raise tools.ToolError(
                f"{where} has pins but declares no port order (GDS property {PORT_ATTR} on its pin "
                f"labels): declare the ports in its layout generator (export.declare_ports, or "
                f"Top(name, ports)) and rewrite the GDS")
        return cell.name, []
    dup = [f"index {i}: {', '.join(sorted(n))}" for i, n in sorted(index.items()) if len(n) > 1]
    dup += [f"{n}: indices {sorted(i)}" for n, i in sorted(of_net.items()) if len(i) > 1]
    if dup:
        raise tools.ToolError(f"{where}: port order declared twice over ({'; '.join(dup)}): "
                              f"each port one index; fix its layout generator's port list")
    missing = sorted(set(range(len(index))) - set(index))
    if missing or max(index) != len(index) - 1:
        raise tools.ToolError(f"{where}: port indices {sorted(index)} leave out {missing or 'none'} "
                              f"(expected 0..{len(index) - 1} once each): a port has no pin label")
    if loose:
        raise tools.ToolError(f"{where}: pin label(s) without a port index: {'; '.join(loose)}: "
                              f"add the port to its layout generator's port list")
    return cell.name, [next(iter(index[i])) for i in range(len(index))]


_CONT = re.compile(r"\n\+")


def subckt(netlist: Path, top: str) -> list[str]:
    """The ports of `.SUBCKT <top>` in a CDL or SPICE file (that file only, not includes)."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise tools.ToolError(f"no netlist at {netlist} to read the ports of {top} from")
    text = _CONT.sub(" ", netlist.read_text())
    found = [line.split()[2:] for line in text.splitlines()
             if line.split()[:1] and line.split()[0].lower() == ".subckt"
             and len(line.split()) > 1 and line.split()[1].lower() == top.lower()]
    if len(found) != 1:
        raise tools.ToolError(f"{netlist}: {len(found)} '.SUBCKT {top}' lines (expected one)")
    return [p for p in found[0] if "=" not in p]
