"""Dynamic power of a block by hand, from its netlist: C V^2 f.

Every net's capacitance is the gate capacitance of the devices it drives plus the drain (and
non-rail source) capacitance of the devices on it, per micrometre of width from the first
milestone's device table (sizing/device_params.csv, L = 0.13 um; a longer gate scales its
gate capacitance with L). Wires are left out (the schematic has none). In a conversion every
line node, every flip-flop's sense nodes and the clock rise and fall once; the decoder's
nodes move only where the code does: all nets are counted as switching once up and once
down per conversion, which overstates the decoder and leaves out short-circuit current --
the measured power must stand within a factor of 2 of it, not closer.
"""
from __future__ import annotations

from pathlib import Path

from overtake_tdc import kit
from overtake_tdc.layout import cdl

from .delay_model import Device

RAILS = {"vdd", "vss", "0", "gnd", "vddut"}
L_PROBE_UM = 0.13


def _um(value: str) -> float:
    return cdl._nm(value) / 1000.0


def net_capacitance(netlists: list[Path], top: str, c: kit.Corner) -> dict[str, float]:
    """Capacitance per net of `top` (F), rails left out."""
    texts = [Path(p).read_text() for p in netlists]
    caps: dict[str, float] = {}
    for _, (d, g, s, _b), model, kv in cdl.flat_devices(texts, top):
        dev = Device(c.name, "n" if "nmos" in model else "p")
        w = _um(kv["w"]) * float(kv.get("m", 1))
        l = _um(kv["l"])
        for net, cap in ((g, dev.at("cgg_avg", w) * l / L_PROBE_UM),
                         (d, 0.5 * (dev.at("cdd_off", w) + dev.at("cdd_on", w))),
                         (s, 0.5 * (dev.at("cdd_off", w) + dev.at("cdd_on", w)))):
            if net.lower() not in RAILS:
                caps[net] = caps.get(net, 0.0) + cap
    return caps


def switched_capacitance(netlists: list[Path], top: str, c: kit.Corner) -> float:
    return float(sum(net_capacitance(netlists, top, c).values()))


def dynamic_power(netlists: list[Path], top: str, c: kit.Corner, f: float = 100e6) -> float:
    """W: every net charged and discharged once per conversion at rate f."""
    return switched_capacitance(netlists, top, c) * c.vdd ** 2 * f
