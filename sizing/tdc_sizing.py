"""Both TDCs by hand: LSB over PVT, DNL/INL statistics from mismatch, jitter, power.

Delay line: each stage one inverter of `units` unit devices (1/1.4 um), loaded by the next
stage, one flip-flop input and a tap wire. LSB = mean of the falling and rising stage delay
(the two complementary lines cross half-way).
Vernier: each line stage two inverters of the same cell; the START line's inverters carry an
extra gate load dC (td1), the STOP line's do not (td2). LSB = td1 - td2, both lines scale
alike over PVT because dC is a gate capacitance like the rest of the load.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from overtake_tdc import kit

from . import mismatch_model as mm
from . import noise_model as nm
from .delay_model import WIRE_FF_PER_UM, TAP_WIRE_UM, Device, Inverter, line_stage

N_CODES = 16
UNIT_WN, UNIT_WP = 1.0, 1.4          # um: trip point near V_DD/2 (the kit notes, confirmed by probe)
FLOP_INPUT_WN = 1.0                  # um: the flip-flop's input device (cell library, issue 4)
SIGMA_FLOP_S = 0.3e-12               # flip-flop decision offset in time, first estimate
MC_SAMPLES = 4000
DELAYLINE_UNITS = 6                  # the first milestone's sizes (docs/milestone1.md, milestone1.choose_*)
VERNIER_UNITS = 14
VERNIER_LSB = 11e-12                 # the Vernier's LSB target at typical (sets dC)


def flop_and_wire(c: kit.Corner) -> float:
    """External load of a tap: one flip-flop input gate plus the tap wire."""
    return Device(c.name, "n").at("cgg_avg", FLOP_INPUT_WN) + WIRE_FF_PER_UM * TAP_WIRE_UM * 1e-15


def unit_inverter(units: int) -> Inverter:
    return Inverter(UNIT_WN, UNIT_WP, units=units)


@dataclass
class Design:
    name: str
    units: int
    lsb_tt: float
    lsb_pvt: dict            # corner name -> LSB (s)
    stats_tt: mm.LinearityStats
    jitter_tt: float         # s, rms of the last transition
    power_tt: float          # W at 100 MHz
    extra: dict


def _power(c: kit.Corner, inv: Inverter, c_node: float, nodes: int) -> float:
    """Dynamic power: every node charges and discharges once per 10 ns conversion."""
    return nodes * c_node * c.vdd ** 2 * 100e6


def delayline(units: int = 4, samples: int = MC_SAMPLES, seed: int = 1) -> Design:
    inv = unit_inverter(units)
    lsb = {c.name: line_stage(c, inv, flop_and_wire(c)).tp for c in kit.FULL}
    tt = kit.TYPICAL[0]
    st = line_stage(tt, inv, flop_and_wire(tt))
    sig = mm.stage_sigma(tt, UNIT_WN, UNIT_WP, units=units, c_ext=flop_and_wire(tt))
    rng = np.random.default_rng(seed)
    trans = mm.delayline_transitions(rng, N_CODES, st.tp, sig.sigma_hl, sig.sigma_lh,
                                     SIGMA_FLOP_S, samples)
    # two lines of 15 stages plus a load stage each
    power = _power(tt, inv, st.cload, 2 * 16)
    jit = delayline_jitter(tt, units)
    return Design("delay line", units, st.tp, lsb, mm.linearity(trans), jit, power,
                  {"sigma_hl": sig.sigma_hl, "sigma_lh": sig.sigma_lh, "cload": st.cload})


def vernier_dc(c: kit.Corner, inv: Inverter, lsb_target: float) -> float:
    """Extra START-line gate load (F per inverter) that makes td1 - td2 = lsb_target at c."""
    base = flop_and_wire(c)
    td2 = 2 * line_stage(c, inv, base).tp
    lo, hi = 0.0, 200e-15
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if 2 * line_stage(c, inv, base + mid).tp - td2 < lsb_target:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def delayline_jitter(c: kit.Corner, units: int = DELAYLINE_UNITS) -> float:
    """RMS jitter (s) of the delay line's last transition by hand at corner c: one line of 15
    stages, each loaded by the next stage, a flip-flop input and a tap wire (eq. 2.4)."""
    return nm.line_jitter(c, unit_inverter(units), 15, flop_and_wire(c))


def _vernier_jitter(c: kit.Corner, inv: Inverter, dc: float, stages: int = 15) -> float:
    # both edges travel `stages` stages of two inverters; the START line's carry dC more
    return float(np.hypot(nm.line_jitter(c, inv, 2 * stages, flop_and_wire(c) + dc),
                          nm.line_jitter(c, inv, 2 * stages, flop_and_wire(c))))


def vernier_jitter(c: kit.Corner, units: int = VERNIER_UNITS, lsb_target: float = VERNIER_LSB,
                   stages: int = 15) -> float:
    """RMS jitter (s) of the Vernier's last transition by hand at corner c, with the extra
    START-line load dC sized at typical (a drawn capacitance: the same at every corner).
    `stages`: line stages an edge crosses to the last flip-flop (15 at the first milestone;
    the built lines add their lead-in, tdc_vernier/netlist.py LEAD)."""
    inv = unit_inverter(units)
    return _vernier_jitter(c, inv, vernier_dc(kit.TYPICAL[0], inv, lsb_target), stages)


def vernier(units: int, lsb_target: float = VERNIER_LSB, samples: int = MC_SAMPLES, seed: int = 2) -> Design:
    inv = unit_inverter(units)
    tt = kit.TYPICAL[0]
    dc = vernier_dc(tt, inv, lsb_target)
    lsb, td2 = {}, {}
    for c in kit.FULL:
        base = flop_and_wire(c)
        t2 = 2 * line_stage(c, inv, base).tp
        lsb[c.name] = 2 * line_stage(c, inv, base + dc).tp - t2
        td2[c.name] = t2
    s1 = mm.stage_sigma(tt, UNIT_WN, UNIT_WP, units=units, c_ext=flop_and_wire(tt) + dc)
    s2 = mm.stage_sigma(tt, UNIT_WN, UNIT_WP, units=units, c_ext=flop_and_wire(tt))
    rng = np.random.default_rng(seed)
    trans = mm.vernier_transitions(rng, N_CODES, lsb[tt.name], s1.sigma_line(2), s2.sigma_line(2),
                                   SIGMA_FLOP_S, samples)
    st1 = line_stage(tt, inv, flop_and_wire(tt) + dc)
    st2 = line_stage(tt, inv, flop_and_wire(tt))
    # both lines: 15 stages of two inverters each (+ load stage)
    power = _power(tt, inv, st1.cload, 2 * 16) + _power(tt, inv, st2.cload, 2 * 16)
    jit = _vernier_jitter(tt, inv, dc)
    slowest = max(kit.FULL, key=lambda c: td2[c.name])
    return Design("Vernier", units, lsb[tt.name], lsb, mm.linearity(trans), float(jit), power,
                  {"dC": dc, "td2_tt": td2[tt.name], "sigma_stage_start": s1.sigma_line(2),
                   "sigma_stage_stop": s2.sigma_line(2),
                   "conversion_worst": 15 * td2[slowest.name], "conversion_worst_corner": slowest.name})
