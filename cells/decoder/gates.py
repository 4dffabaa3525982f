"""Gate-level evaluation of a standard-cell netlist (the decoder's own .sp file).

Pin order of each cell is read from the kit's sg13g2_stdcell.spice, the logic function from
the table below, so the model evaluates exactly the instances that ngspice simulates.
Anything in the subcircuit that is not a known kit cell is refused (no ideal elements).
"""
from __future__ import annotations

import re
from functools import lru_cache
from pathlib import Path

import numpy as np

from overtake_tdc import kit

# Logic of the kit cells a decoder may use: output pin, function of the input pins.
FUNCS = {
    "sg13g2_inv_1": ("Y", lambda p: 1 - p["A"]),
    "sg13g2_buf_1": ("X", lambda p: p["A"]),
    "sg13g2_and2_1": ("X", lambda p: p["A"] & p["B"]),
    "sg13g2_or2_1": ("X", lambda p: p["A"] | p["B"]),
    "sg13g2_nand2_1": ("Y", lambda p: 1 - (p["A"] & p["B"])),
    "sg13g2_nor2_1": ("Y", lambda p: 1 - (p["A"] | p["B"])),
    "sg13g2_xor2_1": ("X", lambda p: p["A"] ^ p["B"]),
    "sg13g2_xnor2_1": ("Y", lambda p: 1 - (p["A"] ^ p["B"])),
    "sg13g2_mux2_1": ("X", lambda p: np.where(p["S"] == 1, p["A1"], p["A0"]).astype(np.uint8)),
    "sg13g2_a21oi_1": ("Y", lambda p: 1 - ((p["A1"] & p["A2"]) | p["B1"])),
    "sg13g2_o21ai_1": ("Y", lambda p: 1 - ((p["A1"] | p["A2"]) & p["B1"])),
}
SUPPLY_PINS = ("VDD", "VSS")


class NetlistError(ValueError):
    """The netlist is not a plain standard-cell netlist the model can evaluate."""


@lru_cache(maxsize=None)
def kit_pins() -> dict[str, tuple[str, ...]]:
    """Pin order of every kit standard cell, from its .subckt line."""
    pins = {}
    for line in kit.stdcell_spice().read_text().splitlines():
        f = line.split()
        if f and f[0].lower() == ".subckt":
            pins[f[1].lower()] = tuple(p.upper() for p in f[2:])
    return pins


def parse(path: Path, name: str) -> tuple[list[str], list[tuple[str, str, dict[str, str]]]]:
    """Ports of subcircuit `name` and its instances as (instance, cell, {pin: net})."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    ports, insts, inside = None, [], False
    for raw in text.splitlines():
        f = raw.split("*", 1)[0].split() if not raw.lstrip().startswith("*") else []
        if not f:
            continue
        key = f[0].lower()
        if key == ".subckt" and f[1].lower() == name:
            ports, inside = [p.lower() for p in f[2:]], True
        elif key.startswith(".ends") and inside:
            inside = False
        elif inside:
            if not key.startswith("x"):
                raise NetlistError(f"{path}: '{raw.strip()}' is not a standard-cell instance")
            cell = f[-1].lower()
            if cell not in FUNCS:
                raise NetlistError(f"{path}: {f[0]} uses {cell}, not a cell the model knows")
            pins = kit_pins()[cell]
            if len(f) - 2 != len(pins):
                raise NetlistError(f"{path}: {f[0]} has {len(f) - 2} nets, {cell} has {len(pins)} pins")
            insts.append((f[0], cell, dict(zip(pins, (n.lower() for n in f[1:-1])))))
    if ports is None:
        raise NetlistError(f"{path}: no .subckt {name}")
    return ports, insts


def evaluate(path: Path, name: str, inputs: dict[str, np.ndarray], supply=("vdd", "vss")) -> dict[str, np.ndarray]:
    """Every net's value for the given input vectors (numpy uint8 arrays, one entry per pattern)."""
    _, insts = parse(path, name)
    nets = {k.lower(): np.asarray(v, dtype=np.uint8) for k, v in inputs.items()}
    pending = list(insts)
    while pending:
        left = []
        for inst, cell, conn in pending:
            out_pin, fn = FUNCS[cell]
            if conn["VDD"] != supply[0] or conn["VSS"] != supply[1]:
                raise NetlistError(f"{inst}: supply pins on {conn['VDD']}/{conn['VSS']}")
            ins = {p: n for p, n in conn.items() if p not in SUPPLY_PINS and p != out_pin}
            if all(n in nets for n in ins.values()):
                if conn[out_pin] in nets:
                    raise NetlistError(f"{inst}: net {conn[out_pin]} has two drivers")
                nets[conn[out_pin]] = fn({p: nets[n] for p, n in ins.items()}).astype(np.uint8)
            else:
                left.append((inst, cell, conn))
        if len(left) == len(pending):
            raise NetlistError(f"undriven input or loop at {', '.join(i[0] for i in left)}")
        pending = left
    return nets
