"""Point-to-point resistance in an RC-extracted netlist: from a pin to device terminals.

Input: a SPICE netlist with wire resistance, as Magic writes it after `extract do resistance`,
`extresist` and `ext2spice extresist on` (flattened layout): every net that was split into a
resistor network has nodes `<net>.t<k>` (a device terminal or a port) and `<net>.n<k>`
(inner nodes), joined by `R` lines; the net's port or label node keeps the bare name
(`vss`). Devices are `X` calls of the kit models with their terminals on those nodes.

What it computes: the effective resistance between a source (one node, or several nodes
shorted together, e.g. the drains of a driver's fingers) and each target node, from one
sparse factorisation of the network's conductance matrix (Laplacian) with the source
grounded: inject 1 A at the target, its voltage is the resistance.

Errors are never a pass: a missing or garbled netlist, one without resistors, a source or
target node the netlist does not hold raise P2PError; a target that no resistor path joins to
the source has an infinite resistance, which `Groups.check` refuses by name.

    python -m overtake_tdc.layout.p2p NETLIST --source vss --target vss.t3 vss.t7
"""
from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import splu


class P2PError(ValueError):
    """The netlist or a node asked for cannot give a resistance; the message says which."""


_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15}
_VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf]?)(?:ohm)?$", re.I)
_SPLIT = re.compile(r"\.[tn]\d+$")   # Magic's split-node suffix


def value(text: str) -> float:
    """A SPICE number with its scale suffix (1.5k, 2meg, 3.2)."""
    m = _VALUE.match(text.strip())
    if not m:
        raise ValueError(text)
    return float(m.group(1)) * _SUFFIX[m.group(2).lower()]


def net_of(node: str) -> str:
    """The net a split node belongs to: 'clk.t51' -> 'clk', 'a_1_2.n3' -> 'a_1_2'."""
    return _SPLIT.sub("", node)


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w_um: float
    l_um: float

    @property
    def sd(self) -> tuple[str, str]:
        return self.d, self.s


@dataclass
class RCNetlist:
    path: Path
    top: str
    ports: list[str]
    resistors: list[tuple[str, str, float]]
    devices: list[Device]
    nodes: set[str] = field(default_factory=set)   # every node named anywhere in the body

    @property
    def nets(self) -> set[str]:
        return {net_of(n) for n in self.nodes}


def _logical(text: str) -> list[tuple[int, str]]:
    out: list[tuple[int, str]] = []
    for i, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise P2PError(f"line {i}: a continuation with nothing to continue")
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:])
        else:
            out.append((i, line))
    return out


def parse(path: Path | str, top: str | None = None) -> RCNetlist:
    """The resistors and MOS devices of `top` (default: the netlist's only .subckt)."""
    path = Path(path)
    if not path.is_file():
        raise P2PError(f"no RC netlist at {path}: run the RC extraction first")
    lines = _logical(path.read_text(errors="replace"))
    heads = [(i, l.split()) for i, l in lines if l.lower().startswith(".subckt")]
    if top is None and len(heads) != 1:
        raise P2PError(f"{path}: {len(heads)} .subckt lines; name the top cell")
    chosen = [h for h in heads if top is None or (len(h[1]) > 1 and h[1][1] == top)]
    if len(chosen) != 1:
        raise P2PError(f"{path}: no single .subckt {top} (it has {[h[1][1] for h in heads if len(h[1]) > 1]})")
    start, head = chosen[0]
    if len(head) < 2:
        raise P2PError(f"{path} line {start}: a .subckt without a name")
    net = RCNetlist(path, head[1], head[2:], [], [])
    ended = False
    for i, line in lines:
        if i <= start:
            continue
        f = line.split()
        key = f[0].lower()
        if key.startswith(".ends"):
            ended = True
            break
        try:
            if key[0] == "r":
                if len(f) < 4:
                    raise ValueError("a resistor needs two nodes and a value")
                ohm = value(f[3].split("=")[-1])
                if not math.isfinite(ohm) or ohm < 0:
                    raise ValueError(f"resistance {f[3]}")
                net.resistors.append((f[1], f[2], ohm))
                net.nodes.update(f[1:3])
            elif key[0] == "x":
                pos = [p for p in f[1:] if "=" not in p]
                kv = {k.lower(): v for k, v in (p.split("=", 1) for p in f[1:] if "=" in p)}
                if "mos" in pos[-1].lower():
                    if len(pos) != 5 or "w" not in kv or "l" not in kv:
                        raise ValueError("a MOS call needs d g s b, a model, w and l")
                    net.devices.append(Device(f[0], pos[-1], *pos[:4], value(kv["w"]) * 1e6, value(kv["l"]) * 1e6))
                net.nodes.update(pos[:-1])
            elif key[0] == "c":
                net.nodes.update(f[1:3])
        except (ValueError, IndexError) as e:
            raise P2PError(f"{path} line {i}: cannot read {line[:80]!r} ({e})") from None
    if not ended:
        raise P2PError(f"{path}: .subckt {net.top} has no .ends: the netlist is cut short")
    if not net.resistors:
        raise P2PError(f"{path}: no resistor in .subckt {net.top}: not an RC extraction "
                       "(Magic needs extresist and 'ext2spice extresist on')")
    return net


class Network:
    """The resistor graph of a netlist; zero-ohm resistors join their two nodes into one."""

    def __init__(self, rc: RCNetlist):
        self.rc = rc
        parent: dict[str, str] = {}

        def find(a):
            parent.setdefault(a, a)
            while parent[a] != a:
                parent[a] = parent[parent[a]]
                a = parent[a]
            return a
        for a, b, r in rc.resistors:
            find(a), find(b)
            if r == 0.0:
                parent[find(a)] = find(b)
        roots = sorted({find(n) for n in parent})
        self._index = {n: i for i, n in enumerate(roots)}
        self._node = {n: self._index[find(n)] for n in parent}
        edges = [(self._node[a], self._node[b], 1.0 / r) for a, b, r in rc.resistors
                 if r > 0 and self._node[a] != self._node[b]]
        i, j, g = (np.array(x) for x in zip(*edges)) if edges else (np.zeros(0, int),) * 2 + (np.zeros(0),)
        n = len(roots)
        self.n = n
        self._i, self._j, self._g = i.astype(int), j.astype(int), g.astype(float)
        adj = coo_matrix((np.ones(len(i)), (self._i, self._j)), shape=(n, n))
        _, self._comp = connected_components(adj, directed=False)

    def has(self, node: str) -> bool:
        return node in self._node

    def resistance(self, source: str | list[str], targets: list[str]) -> np.ndarray:
        """Effective resistance (ohm) from `source` (nodes shorted together) to each target:
        +inf for a target no resistor path reaches. A node the netlist does not name raises;
        a terminal node with no resistor on it (a net Magic did not split) counts as joined
        to nothing, except when it is a source node itself (0 ohm)."""
        src = [source] if isinstance(source, str) else list(source)
        if not src:
            raise P2PError("no source node given")
        for n in [*src, *targets]:
            if n not in self.rc.nodes:
                raise P2PError(f"node {n!r} is not in {self.rc.path}")
        s_idx = sorted({self._node[n] for n in src if self.has(n)})
        if not s_idx:
            raise P2PError(f"source {src[:3]} has no resistor in {self.rc.path}: it is no RC node")
        comp = {self._comp[k] for k in s_idx}
        if len(comp) != 1:
            raise P2PError(f"source nodes {src[:4]}... lie in {len(comp)} unjoined pieces: no single pin")
        (c,) = comp
        out = np.full(len(targets), np.inf)
        tgt = []
        for k, t in enumerate(targets):
            if t in src:
                out[k] = 0.0
            elif self.has(t) and self._comp[self._node[t]] == c:
                if self._node[t] in s_idx:
                    out[k] = 0.0
                else:
                    tgt.append((k, self._node[t]))
        if not tgt:
            return out
        members = np.flatnonzero(self._comp == c)
        keep = np.setdiff1d(members, s_idx)          # the source is ground
        pos = -np.ones(self.n, int)
        pos[keep] = np.arange(len(keep))
        m = (self._comp[self._i] == c)
        i, j, g = self._i[m], self._j[m], self._g[m]
        diag = np.zeros(len(keep))
        np.add.at(diag, pos[i][pos[i] >= 0], g[pos[i] >= 0])
        np.add.at(diag, pos[j][pos[j] >= 0], g[pos[j] >= 0])
        both = (pos[i] >= 0) & (pos[j] >= 0)
        rows = np.concatenate([pos[i][both], pos[j][both], np.arange(len(keep))])
        cols = np.concatenate([pos[j][both], pos[i][both], np.arange(len(keep))])
        vals = np.concatenate([-g[both], -g[both], diag])
        lu = splu(coo_matrix((vals, (rows, cols)), shape=(len(keep),) * 2).tocsc())
        uniq = sorted({p for _, p in tgt})
        volts = {}
        for a in range(0, len(uniq), 256):     # right-hand sides in blocks: memory stays small
            part = uniq[a:a + 256]
            rhs = np.zeros((len(keep), len(part)))
            rhs[pos[part], np.arange(len(part))] = 1.0
            v = lu.solve(rhs)
            for q, p in enumerate(part):
                volts[p] = v[pos[p], q]
        for k, p in tgt:
            out[k] = volts[p]
        return out


@dataclass
class Groups:
    """Resistance from one pin to groups of target nodes (a flip-flop's clock gates, a stage's
    source contacts); a group's figure is its worst (largest) node's."""
    what: str
    source: list[str]
    ohm: dict[str, np.ndarray]            # group -> resistance of each of its nodes
    nodes: dict[str, list[str]]

    @classmethod
    def measure(cls, net: Network, what: str, source, groups: dict[str, list[str]]) -> "Groups":
        if not groups:
            raise P2PError(f"{what}: no target group found in {net.rc.path}")
        empty = [g for g, ns in groups.items() if not ns]
        if empty:
            raise P2PError(f"{what}: no target node in group(s) {empty}")
        flat = [n for ns in groups.values() for n in ns]
        r = net.resistance(source, flat)
        out, k = {}, 0
        for g, ns in groups.items():
            out[g] = r[k:k + len(ns)]
            k += len(ns)
        src = [source] if isinstance(source, str) else list(source)
        return cls(what, src, out, {g: list(ns) for g, ns in groups.items()})

    def subset(self, what: str, names) -> "Groups":
        """These groups only (a line's stages out of all stages on a rail), in the order given."""
        names = list(names)
        missing = [n for n in names if n not in self.ohm]
        if not names or missing:
            raise P2PError(f"{what}: {'no group asked for' if not names else f'no group {missing[:4]} in {self.what}'}")
        return Groups(what, self.source, {n: self.ohm[n] for n in names}, {n: self.nodes[n] for n in names})

    def worst(self) -> dict[str, float]:
        return {g: float(np.max(v)) for g, v in self.ohm.items()}

    def disconnected(self) -> list[str]:
        return [n for g, v in self.ohm.items() for n, x in zip(self.nodes[g], v) if not np.isfinite(x)]

    def summary(self) -> dict[str, float]:
        w = np.array(list(self.worst().values()))
        return {"groups": len(w), "largest": float(w.max()), "smallest": float(w.min()),
                "spread": float(w.max() - w.min())}

    def check(self, spread_gate=None) -> list[str]:
        """Failures against the gate on the spread, largest minus smallest group (empty: pass).
        A disconnected node raises: it is a broken layout or a wrong target, never a figure."""
        bad = self.disconnected()
        if bad:
            raise P2PError(f"{self.what}: no resistor path from {self.source[:3]} to {bad[:5]} "
                           f"({len(bad)} node(s)): infinite resistance")
        s = self.summary()
        fails = []
        if spread_gate is not None and not spread_gate.holds(s["spread"]):
            w = self.worst()
            hi, lo = max(w, key=w.get), min(w, key=w.get)
            fails.append(f"{self.what}: spread {s['spread']:.3f} ohm (largest at {hi}, smallest at {lo}) "
                         f"against {spread_gate.name} {spread_gate.limit.text()}")
        return fails


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist", type=Path)
    ap.add_argument("--top")
    ap.add_argument("--source", nargs="+", required=True, help="node(s) shorted together as the pin")
    ap.add_argument("--target", nargs="+", required=True)
    a = ap.parse_args(argv)
    net = Network(parse(a.netlist, a.top))
    for t, r in zip(a.target, net.resistance(a.source, a.target)):
        print(f"{t}: {r:.4f} ohm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
