"""Which nodes of an RC-extracted TDC are the pins and targets of the point-to-point check,
found from the block's own schematic (tdc_*.sp and the cell netlists), never by node number.

* A **stage** (an inverter instance of the schematic, `dinv6`/`dinv14`): the extracted devices
  whose gate is on the instance's input net, one source/drain on a supply and the other on its
  output net. Labelled nets keep their names through Magic; an unlabelled one (Magic names it
  `a_<x>_<y>`) is learnt from the devices of the instance that drives it, stage by stage. The
  devices found must be the cell's, model, W and L each (else: an error naming the instance).
  Its supply targets: the source/drain nodes of those devices on vdd and on vss.
* A **flip-flop** (an `srff` instance): the devices joined through the cell's own unnamed nets
  (channel-connected: source/drain) to the input pair gated by its d and db nets; its clock
  input is every device of it gated by its clock net, together with the clock inverter it
  drives (a group gated by the clock net whose unnamed output reaches the input pair's group
  through gates within three steps). The clock-gated devices found must be the cell's.
  Clock targets: their gate nodes; supply targets: the source/drain nodes on vdd and vss of
  every device in those groups (the decision path: tail, footers, pair, loads, precharge).
* The **clock pin** of a flip-flop: the output source/drain nodes of the stage that drives its
  clock net, shorted together (the driver's fingers as one pin).
"""
from __future__ import annotations

import re
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .. import tdc
from . import cdl
from .p2p import Device, P2PError, RCNetlist, net_of

SUPPLIES = ("vdd", "vss")
ANON = re.compile(r"^a_n?\d+_n?\d+#?$")   # Magic's name of a net no label names
INVERTERS = ("dinv6", "dinv14")
FLOP = "srff"


def anonymous(net: str) -> bool:
    return bool(ANON.match(net))


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict[str, str]          # cell port -> block net


@dataclass
class Found:
    stages: dict[str, list[Device]] = field(default_factory=dict)
    flops: dict[str, list[Device]] = field(default_factory=dict)       # every device of its groups
    flop_clock: dict[str, list[Device]] = field(default_factory=dict)  # its clock-gated devices
    clock_pin: dict[str, list[str]] = field(default_factory=dict)      # flip-flop -> driver nodes
    nets: dict[str, str] = field(default_factory=dict)                 # schematic net -> extracted


def instances(netlist: Path, top: str, cells=tdc.CELL_NETLISTS) -> list[Instance]:
    subs = {}
    for p in (*cells, netlist):
        subs.update(cdl.parse(Path(p).read_text()))
    if top not in subs:
        raise P2PError(f"{netlist}: no .subckt {top}")
    out = []
    for f in subs[top].lines:
        pos = [p for p in f[1:] if "=" not in p]
        cell = pos[-1]
        if cell in subs:
            out.append(Instance(f[0][1:], cell, dict(zip(subs[cell].ports, pos[:-1]))))
    return out


def signature(devs) -> Counter:
    """What a set of devices is, whatever their order: (model, W, L) counted."""
    return Counter((d.model, round(d.w_um, 3), round(d.l_um, 3)) for d in devs)


def cell_signature(cell: str, gate_port: str | None = None) -> Counter:
    """The cell's kit devices (only those gated by `gate_port`), flattened (cdl.flat_devices)."""
    texts = [Path(p).read_text() for p in tdc.CELL_NETLISTS]
    flat = cdl.flat_devices(texts, cell)
    out = Counter()
    for _, (d, g, s, b), model, kv in flat:
        if gate_port is None or g == gate_port:
            out[(model, round(cdl._nm(kv["w"]) / 1000, 3), round(cdl._nm(kv["l"]) / 1000, 3))] += 1
    return out


def _other(d: Device, supply: set[str]) -> str | None:
    """The non-supply source/drain net of a device with its other one on a supply."""
    a, b = (net_of(n) for n in d.sd)
    if a in supply and b not in supply:
        return b
    if b in supply and a not in supply:
        return a
    return None


def find(rc: RCNetlist, netlist: Path, top: str) -> Found:
    insts = instances(netlist, top)
    have = rc.nets
    supply = set(SUPPLIES)
    missing = [s for s in SUPPLIES if s not in have]
    if missing:
        raise P2PError(f"{rc.path}: no supply net {missing}")
    found = Found(nets={n: n for n in have if not anonymous(n)})
    claimed: set[str] = set()

    # ---- stages, learning unlabelled nets from their drivers
    todo = [i for i in insts if i.cell in INVERTERS]
    want = {c: cell_signature(c) for c in INVERTERS}
    while todo:
        progress = []
        for inst in todo:
            a, y = inst.pins["a"], inst.pins["y"]
            if a not in found.nets:
                continue
            cand: dict[str, list[Device]] = {}
            for d in rc.devices:
                if d.name in claimed or net_of(d.g) != found.nets[a]:
                    continue
                o = _other(d, supply)
                if o is None:
                    continue
                if y in found.nets and o != found.nets[y]:
                    continue
                if y not in found.nets and (not anonymous(o) or o in found.nets.values()):
                    continue
                cand.setdefault(o, []).append(d)
            fits = {o: ds for o, ds in cand.items() if signature(ds) == want[inst.cell]}
            if len(fits) != 1:
                raise P2PError(f"{rc.path}: stage {inst.name} ({inst.cell}, {a} -> {y}): "
                               f"{len(fits)} device sets fit the cell (candidates on {sorted(cand)[:4]})")
            (o, ds), = fits.items()
            found.nets[y] = o
            found.stages[inst.name] = ds
            claimed.update(d.name for d in ds)
            progress.append(inst)
        if not progress:
            raise P2PError(f"{rc.path}: stages {[i.name for i in todo][:6]} have no input net "
                           "in the extracted netlist (unlabelled and driven by no stage found)")
        todo = [i for i in todo if i not in progress]

    # ---- flip-flops: channel-connected groups through unnamed nets
    parent = {d.name: d.name for d in rc.devices}

    def root(x):
        while parent[x] != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x
    by_net: dict[str, list[str]] = {}
    for d in rc.devices:
        for n in d.sd:
            if anonymous(net_of(n)):
                by_net.setdefault(net_of(n), []).append(d.name)
    for names in by_net.values():
        for n in names[1:]:
            parent[root(n)] = root(names[0])
    groups: dict[str, list[Device]] = {}
    for d in rc.devices:
        groups.setdefault(root(d.name), []).append(d)
    gated: dict[str, list[str]] = {}          # net -> groups with a device gated by it
    for g, ds in groups.items():
        for d in ds:
            gated.setdefault(net_of(d.g), []).append(g)

    flops = [i for i in insts if i.cell == FLOP]
    want_clk = cell_signature(FLOP, "clk")
    main_of: dict[str, str] = {}
    for inst in flops:
        d_net, db_net = (found.nets.get(inst.pins[p]) for p in ("d", "db"))
        if d_net is None or db_net is None:
            raise P2PError(f"{rc.path}: flip-flop {inst.name}: input net {inst.pins['d']}/{inst.pins['db']} "
                           "not found in the extracted netlist")
        pair = [g for g in set(gated.get(d_net, [])) & set(gated.get(db_net, []))
                if not any(x.name in claimed for x in groups[g])]
        if len(pair) != 1:
            raise P2PError(f"{rc.path}: flip-flop {inst.name}: {len(pair)} device groups gated by both "
                           f"{d_net} and {db_net} (expected its input pair's one)")
        main_of[inst.name] = pair[0]
    mains = {g: name for name, g in main_of.items()}
    for inst in flops:
        clk = found.nets.get(inst.pins["clk"])
        if clk is None:
            raise P2PError(f"{rc.path}: flip-flop {inst.name}: clock net {inst.pins['clk']} not found")
        mine = [main_of[inst.name]]
        for g in set(gated.get(clk, [])):
            if g in mains or any(x.name in claimed for x in groups[g]):
                continue
            if _reaches(g, groups, gated, mains) == main_of[inst.name]:
                mine.append(g)
        devs = [d for g in mine for d in groups[g]]
        ck = [d for d in devs if net_of(d.g) == clk]
        if signature(ck) != want_clk:
            raise P2PError(f"{rc.path}: flip-flop {inst.name}: clock-gated devices {dict(signature(ck))} "
                           f"are not the cell's {dict(want_clk)}")
        found.flops[inst.name] = devs
        found.flop_clock[inst.name] = ck
        drivers = [i for i in insts if i.cell in INVERTERS and i.pins["y"] == inst.pins["clk"]]
        if len(drivers) != 1:
            raise P2PError(f"{netlist}: clock net {inst.pins['clk']} of {inst.name} has {len(drivers)} drivers")
        found.clock_pin[inst.name] = sorted({n for d in found.stages[drivers[0].name] for n in d.sd
                                             if net_of(n) == clk})
    return found


def _reaches(g: str, groups, gated, mains, depth: int = 3) -> str | None:
    """The one input-pair group that group g drives through unnamed nets, gate by gate."""
    seen, front = {g}, [g]
    for _ in range(depth):
        nxt = []
        for x in front:
            for d in groups[x]:
                for n in d.sd:
                    net = net_of(n)
                    if not anonymous(net):
                        continue
                    for y in gated.get(net, []):
                        if y in mains:
                            return y
                        if y not in seen:
                            seen.add(y)
                            nxt.append(y)
        front = nxt
    return None


def supply_nodes(devs, supply: str) -> list[str]:
    return sorted({n for d in devs for n in d.sd if net_of(n) == supply})


def clock_nodes(devs) -> list[str]:
    return sorted({d.g for d in devs})
