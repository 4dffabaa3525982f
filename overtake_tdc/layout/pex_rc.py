"""RC view of a layout: Magic's wire and supply resistance with the C-only view's capacitors,
every capacitance counted once.

Magic 8.3 (`extract do resistance`, `extresist all`, `ext2spice extresist on`, on the same
flattened layout as pex.py) splits every net into a resistor network, but its capacitors
cannot be used as written: it spreads each net's coupling capacitance over the net's nodes
as capacitance to `vss` *and* keeps coupling capacitors between labelled nets, while the
substrate and coupling capacitance of unlabelled nets is dropped (delay line: 1869 fF
against 1173 fF in the C-only view; see docs/postlayout-rc.md). So this module keeps from
Magic's RC netlist the devices, the resistors and the node split only, and puts the C-only
view's capacitors (pex.py: every net pair, `vss` being the substrate too) onto its nodes:

* the weight of a node is the capacitance Magic gave it in its resistor network (the
  `rnode` records of <top>.res.ext): how Magic spread the net's capacitance over its wire by
  area and perimeter, which is all it says about where along a net its capacitance sits;
* a C-only capacitor C between nets a and b is split over the nodes of the net with fewer
  weighted nodes (say a) in proportion to their weights; each piece's other end is the node
  of b nearest to the a node (by the rnode coordinates).

Why not spread both ends by their weights: that needs a transport plan per pair, at least
|a| + |b| - 1 pieces (delay line: 110,000 capacitors between signal nets alone, a million
with the supplies), and which node of a meets which node of b would still be arbitrary. With
the smaller net spread, a flip-flop-internal net's coupling to the clock lands on the clock
wire next to that flip-flop, a line tap's capacitance to vdd on the vdd rail beside it, and
the clock's own capacitance to the supplies along the clock tree as Magic spread it. What
it gives up: on the larger net of a pair the pieces follow their partner, not Magic's area
weights. What it keeps exactly: every net pair's capacitance, so every net's and the total
(checked after writing, `check_counted_once`, 1 %: by construction it is exact to the
printed digits).

Names: a node keeps Magic's name (`net`, `net.tN`, `net.nN`); every port and every labelled
net must have its plain name as a node (`check_names`): a labelled net whose name Magic left
only on suffixed nodes gets it back on the node nearest its label. Probe points (a block's
Plan.probes, {alias: (net, x_nm, y_nm)}) name the node of `net` nearest (x, y) as `alias`
(`net.<suffix>`): the delay line's clock is one net feeding 16 flip-flops, and the bench reads
each flip-flop's clock where it gets it (`clk.ff<k>`, its clock bar).

One label per net: two labels of one net make Magic build two nodes of one name joined by
a resistor to itself, the wire between them gone; such a resistor fails the view
(ToolError) unless the net is a port, whose pins are joined by whatever the cell is placed in
(dinv6's two gate pads, srff's two vdd rails). `labels_once` checks a GDS for it.

    python -m overtake_tdc.layout.pex_rc X.gds [--top CELL]
"""
from __future__ import annotations

import argparse
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import kit
from . import layers, pex, ports, tools

_MAGIC_SCRIPT = """\
gds read {gds}
load {top}
select top cell
extract do capacitance
extract do coupling
extract do resistance
extract all
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o {out}
quit -noprompt
"""
TOLERANCE = 0.01   # RC view's capacitance against the C-only view's, total and per net
_RNODE = re.compile(r'^rnode\s+"([^"]+)"\s+\S+\s+([0-9.eE+-]+)\s+(-?\d+)\s+(-?\d+)', re.M)
_SCALE = re.compile(r"^scale\s+\S+\s+\S+\s+([0-9.eE+-]+)\s*$", re.M)


def net_of(node: str) -> str:
    """The net of a node of either view: Magic's RC nodes are net, net.tN, net.nN; its
    unlabelled nets end in '#' in the C-only view only."""
    return node.split(".", 1)[0].rstrip("#")


@dataclass
class RcResult:
    cell: str
    netlist: Path                       # the RC view (ports in Magic's order)
    raw: Path                           # Magic's own RC netlist (its capacitors double count)
    ports: list[str]
    devices: int
    resistors: int
    caps: list[tuple[str, str, float]] = field(default_factory=list)
    raw_total_f: float = 0.0
    log: Path | None = None
    seconds: float = 0.0

    @property
    def total_cap_f(self) -> float:
        return sum(c for _, _, c in self.caps)

    def summary(self) -> str:
        return (f"PEX-RC {self.cell}: {self.devices} devices, {self.resistors} resistors, "
                f"{len(self.caps)} capacitances, {self.total_cap_f * 1e15:.3f} fF in all (Magic's own "
                f"RC netlist: {self.raw_total_f * 1e15:.3f} fF) ({self.seconds:.1f} s) -> {self.netlist}")


# ------------------------------------------------------------------ reading Magic's files
@dataclass
class _Raw:
    ports: list[str]
    devices: list[list[str]]            # tokens; terminals are tokens[1:n_terminals + 1]
    terminals: list[int]
    resistors: list[tuple[str, str, float]]
    caps: list[tuple[str, str, float]]


def _lines(text: str) -> list[str]:
    out: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def read_raw(path: Path, top: str) -> _Raw:
    """Magic's RC netlist: ports, devices, resistors and capacitors of `.subckt top`."""
    path = Path(path)
    if not path.is_file():
        raise tools.ToolError(f"no RC netlist at {path}: run the layout flow (or "
                              f"python -m overtake_tdc.layout.pex_rc on the GDS) first")
    raw, inside, ended = _Raw([], [], [], [], []), False, False
    for line in _lines(path.read_text(errors="replace")):
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        key = tok[0].lower()
        if key == ".subckt" and len(tok) > 1 and tok[1] == top:
            raw.ports, inside = tok[2:], True
        elif key == ".ends" and inside:
            inside, ended = False, True
        elif inside and key[0] in "rc":
            try:
                value = pex.value(tok[3])
            except (IndexError, ValueError):
                raise tools.ToolError(f"{path}: unreadable line '{line}'; extract the layout again") from None
            (raw.resistors if key[0] == "r" else raw.caps).append((tok[1], tok[2], value))
        elif inside and key[0] == "x":
            params = [i for i, t in enumerate(tok) if "=" in t]
            n = (params[0] if params else len(tok)) - 2   # name, terminals..., model, params
            if n < 2:
                raise tools.ToolError(f"{path}: unreadable device line '{line}'; extract the layout again")
            raw.devices.append(tok)
            raw.terminals.append(n)
    if not ended or not raw.ports or not raw.devices or not raw.resistors:
        raise tools.ToolError(f"{path}: no whole .subckt {top} with devices and resistors (ports "
                              f"{len(raw.ports)}, devices {len(raw.devices)}, resistors "
                              f"{len(raw.resistors)}, .ends {'found' if ended else 'missing'}); "
                              f"read Magic's log beside it and extract again")
    return raw


def read_nodes(res_ext: Path) -> dict[str, list[tuple[float, float, float]]]:
    """Magic's resistor-network nodes: name -> [(weight aF, x nm, y nm)] (a name twice: a net
    labelled at two places)."""
    res_ext = Path(res_ext)
    if not res_ext.is_file():
        raise tools.ToolError(f"no {res_ext}: Magic's extresist wrote no node file; read the "
                              f"magic.log beside it and extract again")
    text = res_ext.read_text(errors="replace")
    scale = _SCALE.search(text)
    found = _RNODE.findall(text)
    if not scale or not found:
        raise tools.ToolError(f"{res_ext} has no {'scale line' if not scale else 'rnode record'}: "
                              f"garbled or truncated; extract the layout again")
    nm = float(scale.group(1)) * 10.0   # Magic's lscale is in centimicrons
    out: dict[str, list] = defaultdict(list)
    for name, cap, x, y in found:
        out[name].append((float(cap), int(x) * nm, int(y) * nm))
    return out


def top_labels(gds: Path, top: str | None = None) -> list[tuple[str, int, int, bool]]:
    """(text, x, y, is a port pin) of every label of the top cell itself on a routing layer."""
    ly = ports.read_layout(gds)
    cell = ly.cell(top) if top else ly.top_cell()
    if cell is None:
        raise tools.ToolError(f"{gds} has no cell {top!r}")
    out = []
    for name in layers.ROUTING:
        li = ly.find_layer(*layers.text_of([name, "text"]))
        if li is None:
            continue
        for s in cell.shapes(li).each():
            if s.is_text():
                out.append((s.text.string, s.text.x, s.text.y, s.property(ports.PORT_ATTR) is not None))
    return out


def labels_once(gds: Path, top: str | None = None) -> list[str]:
    """Nets labelled at more than one place in the top cell (empty: fine). A port may have
    several pins (its labels all pins): what the cell is placed in joins them."""
    places: dict[str, set] = defaultdict(set)
    all_pins: dict[str, bool] = defaultdict(lambda: True)
    for text, x, y, pin in top_labels(gds, top):
        places[text].add((x, y))
        all_pins[text] &= pin
    return [f"{n} labelled at {len(p)} places {sorted(p)}" for n, p in sorted(places.items())
            if len(p) > 1 and not all_pins[n]]


# ------------------------------------------------------------------ building the view
class _Nodes:
    """The RC view's nodes by net, with Magic's weights and positions."""

    def __init__(self, raw: _Raw, rnodes: dict):
        names = {t for d, n in zip(raw.devices, raw.terminals) for t in d[1:n + 1]}
        names |= {n for a, b, _ in raw.resistors for n in (a, b)} | set(raw.ports)
        self.by_net: dict[str, list[str]] = defaultdict(list)
        for n in sorted(names):
            self.by_net[net_of(n)].append(n)
        self.rnodes = rnodes

    def weights(self, net: str) -> list[tuple[str, float]]:
        nodes = self.by_net[net]
        w = [(n, sum(c for c, _, _ in self.rnodes.get(n, ()))) for n in nodes]
        total = sum(v for _, v in w)
        if total <= 0:   # Magic spread nothing here: the net's plain node, else all alike
            keep = [n for n in nodes if n == net] or nodes
            return [(n, 1.0 / len(keep)) for n in keep]
        return [(n, v / total) for n, v in w if v > 0]

    def points(self, net: str) -> tuple[list[str], np.ndarray]:
        names, xy = [], []
        for n in self.by_net[net]:
            for _, x, y in self.rnodes.get(n, ()):
                names.append(n)
                xy.append((x, y))
        return names, np.asarray(xy, dtype=float).reshape(-1, 2)

    def nearest(self, net: str, x: float, y: float) -> str:
        names, xy = self.points(net)
        if not names:
            plain = [n for n in self.by_net[net] if n == net]
            return (plain or self.by_net[net])[0]
        return names[int(np.argmin(((xy - (x, y)) ** 2).sum(axis=1)))]

    def position(self, node: str) -> tuple[float, float] | None:
        r = self.rnodes.get(node)
        return (r[0][1], r[0][2]) if r else None


def distribute(c_only: list[tuple[str, str, float]], nodes: _Nodes) -> list[tuple[str, str, float]]:
    """The C-only view's capacitors on the RC view's nodes (module doc)."""
    pairs: dict[tuple[str, str], float] = defaultdict(float)
    for a, b, c in c_only:
        a, b = net_of(a), net_of(b)
        if c > 0 and a != b:
            pairs[tuple(sorted((a, b)))] += c
    missing = sorted({n for p in pairs for n in p if n not in nodes.by_net})
    if missing:
        raise tools.ToolError(f"nets of the C-only view missing from the RC view: {missing[:8]}; "
                              f"both views must come from one layout: extract it again")
    weights = {n: nodes.weights(n) for p in pairs for n in p}
    pts = {n: nodes.points(n) for n in weights}
    out: dict[tuple[str, str], float] = defaultdict(float)
    for (a, b), c in sorted(pairs.items()):
        small, big = (a, b) if (len(weights[a]), a) <= (len(weights[b]), b) else (b, a)
        names, xy = pts[big]
        for node, w in weights[small]:
            p = nodes.position(node)
            if names and p is not None:
                other = names[int(np.argmin(((xy - p) ** 2).sum(axis=1)))]
            else:
                other = nodes.nearest(big, 0, 0) if not names else names[0]
            out[(node, other)] += c * w
    return [(a, b, c) for (a, b), c in sorted(out.items())]


def build(raw: _Raw, rnodes: dict, c_only: list[tuple[str, str, float]], top: str,
          labels: list[tuple[str, int, int, bool]] = (), probes: dict | None = None) -> tuple[str, list]:
    """The RC view's text and its capacitors."""
    nodes = _Nodes(raw, rnodes)
    twice = sorted({n for n, at in rnodes.items() if len(at) > 1 and n not in raw.ports}
                   | {a for a, b, _ in raw.resistors if a == b and a not in raw.ports})
    if twice:
        raise tools.ToolError(f"{top}: net(s) {twice} labelled at more than one place (Magic makes "
                              f"one node of the two places and drops the wire between): label every "
                              f"net once (pex_rc.labels_once)")
    rename: dict[str, str] = {}
    # a labelled net whose plain name Magic left on no node: the node nearest its label
    for text, x, y, _ in labels:
        if text in nodes.by_net and text not in nodes.by_net[text] and text not in rename.values():
            rename[nodes.nearest(text, x, y)] = text
    for alias, (net, x, y) in sorted((probes or {}).items()):
        if net_of(alias) != net or alias == net:
            raise tools.ToolError(f"probe {alias} must be named {net}.<suffix> (the net it sits on)")
        if net not in nodes.by_net:
            raise tools.ToolError(f"probe {alias}: {top} has no net {net} in its RC view")
        node = nodes.nearest(net, x, y)
        if node in rename:
            raise tools.ToolError(f"probes {rename[node]} and {alias} land on one node {node}: "
                                  f"move one of them (its Plan.probes point)")
        rename[node] = alias
    caps = distribute(c_only, nodes)
    rename.update(_canonical(raw, rnodes, nodes, rename))
    r = lambda n: rename.get(n, n)  # noqa: E731
    lines = [f"* RC view of {top}: Magic's devices, resistors and node split; the C-only view's",
             "* capacitors on its nodes, each counted once (overtake_tdc/layout/pex_rc.py)",
             f".subckt {top} {' '.join(raw.ports)}"]
    devices = sorted(" ".join([r(t) for t in tok[1:n + 1]] + tok[n + 1:]) for tok, n in zip(raw.devices, raw.terminals))
    lines += [f"X{i} {d}" for i, d in enumerate(devices)]
    kept = sorted((*sorted((r(a), r(b))), v) for a, b, v in raw.resistors if a != b)
    lines += [f"R{i} {a} {b} {v:.6g}" for i, (a, b, v) in enumerate(kept)]
    caps = sorted((*sorted((r(a), r(b))), c) for a, b, c in caps)
    lines += [f"C{i} {a} {b} {c:.6e}" for i, (a, b, c) in enumerate(caps)]
    return "\n".join(lines + [".ends", ""]), caps


def _canonical(raw: _Raw, rnodes: dict, nodes: _Nodes, fixed: dict) -> dict[str, str]:
    """Names for Magic's suffixed nodes from the geometry, not from Magic's numbering: Magic
    numbers them (net.tN, net.nN) in another order on every run, and ngspice's result moves
    in its last digits with the order of the elements. A node is known by its net, position,
    the values of its resistors and the device terminals on it; it becomes net.<rank>. (Magic's
    extresist also moves a few resistor values by about 0.03 % from run to run, so two
    extractions still differ in those values and in the names of the nodes they touch.)"""
    sig: dict[str, list] = defaultdict(list)
    for a, b, v in raw.resistors:
        sig[a].append(("r", f"{v:.6g}"))
        sig[b].append(("r", f"{v:.6g}"))
    for tok, n in zip(raw.devices, raw.terminals):
        for i, t in enumerate(tok[1:n + 1]):
            sig[t].append(("x", i, " ".join(tok[n + 1:])))
    out: dict[str, str] = {}
    for net, members in nodes.by_net.items():
        free = [m for m in members if m != net and m not in fixed]
        pos = lambda m: nodes.position(m) or (float("inf"), float("inf"))  # noqa: E731
        for i, m in enumerate(sorted(free, key=lambda m: (pos(m), sorted(sig[m]), m))):
            out[m] = f"{net}.{i}"
    return out


# ------------------------------------------------------------------ checks of a written view
def caps_by_net(path: Path, top: str) -> tuple[float, dict[str, float]]:
    """Total capacitance of `.subckt top` in a netlist of either view and each net's share
    (a capacitor counts on both of its nets)."""
    path = Path(path)
    if not path.is_file():
        raise tools.ToolError(f"no netlist at {path}: run the layout flow first")
    _, _, caps = pex.parse_netlist(path, top)
    if not caps:
        raise tools.ToolError(f"{path}: no capacitor in .subckt {top}: garbled or empty; extract again")
    per: dict[str, float] = defaultdict(float)
    for a, b, c in caps:
        per[net_of(a)] += c
        per[net_of(b)] += c
    return sum(c for _, _, c in caps), per


def check_counted_once(rc: Path, c_only: Path, top: str, nets=(), tol: float = TOLERANCE) -> list[str]:
    """Problems (empty: fine): the RC view's total, and each of `nets`', against the C-only view's."""
    t_rc, n_rc = caps_by_net(rc, top)
    t_c, n_c = caps_by_net(c_only, top)
    out = []
    per_net = sorted({net_of(n) for n in nets})   # a probe node (clk.ff3) stands for its net
    for what, x, ref in [("total", t_rc, t_c)] + [(f"net {n}", n_rc.get(n, 0.0), n_c.get(n, 0.0)) for n in per_net]:
        if ref <= 0 or abs(x - ref) > tol * ref:
            out.append(f"{what}: {x * 1e15:.3f} fF in the RC view, {ref * 1e15:.3f} fF in the C-only "
                       f"view (limit {tol:.0%})")
    return out


def node_names(path: Path, top: str) -> set[str]:
    raw = read_raw(path, top)
    return ({t for d, n in zip(raw.devices, raw.terminals) for t in d[1:n + 1]}
            | {n for a, b, _ in raw.resistors for n in (a, b)})


def check_names(rc: Path, top: str, names) -> list[str]:
    """Problems (empty: fine): each of `names` (ports, probed nets, probe aliases) must be a
    node of the RC view, ports also on its .subckt line."""
    have = node_names(rc, top)
    port_list = read_raw(rc, top).ports
    out = [f"{n} is no node of {rc}" for n in names if n not in have]
    out += [f"port {p} is on the .subckt line but on no device or resistor" for p in port_list if p not in have]
    return out


# ------------------------------------------------------------------ the flow step
def extract(c_view: pex.PexResult, top: str, probes: dict | None = None, *, cell: str | None = None) -> RcResult:
    """The RC view of the layout the C-only view `c_view` was extracted from (its flattened
    GDS and its capacitors): build/layout/<cell>/pex_rc/<top>_rc.spice."""
    if c_view.flat is None or not Path(c_view.flat).is_file():
        raise tools.ToolError(f"no flattened layout beside {c_view.netlist}: run pex.extract first")
    magic = tools.need("magic", "RC extraction")
    d = tools.build_dir(cell or top, "pex_rc")
    raw_out = d / f"{top}_magic_rc.spice"
    (d / "extract.tcl").write_text(_MAGIC_SCRIPT.format(gds=Path(c_view.flat).resolve(), top=top, out=raw_out.name))
    r = tools.run([magic, "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), "extract.tcl"], d, "magic.log")
    if r.returncode != 0 or not raw_out.is_file():
        raise tools.ToolError(f"Magic RC extraction of {c_view.flat} failed (exit {r.returncode}, netlist "
                              f"{'written' if raw_out.is_file() else 'missing'}); read {r.log}")
    raw = read_raw(raw_out, top)
    rnodes = read_nodes(d / f"{top}.res.ext")
    labels = top_labels(c_view.flat, top)
    text, caps = build(raw, rnodes, c_view.caps, top, labels, probes)
    out = d / f"{top}_rc.spice"
    out.write_text(text)
    problems = check_counted_once(out, c_view.netlist, top)
    named = [n for n, *_ in labels] + raw.ports + sorted(probes or {})
    problems += check_names(out, top, named)
    if problems:
        raise tools.ToolError(f"RC view {out}: " + "; ".join(problems[:6]))
    resistors = sum(a != b for a, b, _ in raw.resistors)
    return RcResult(cell or top, out, raw_out, raw.ports, len(raw.devices), resistors, caps,
                    sum(c for _, _, c in raw.caps), r.log, r.seconds)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds", type=Path)
    ap.add_argument("--top")
    a = ap.parse_args(argv)
    c = pex.extract(a.gds, a.top)
    print(c.summary())
    print(extract(c, c.cell).summary())
    return 0


if __name__ == "__main__":
    sys.exit(main())
