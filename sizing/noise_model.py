"""Inverter noise by hand: delay jitter of one stage and of a line (thesis eq. 2.4), and the
white current PSD an equivalent trnoise source must carry.

    sigma_td^2 = 4 k T gamma t_d / (I_D (V_DD - V_T)) + k T C_L / I_D^2

with I_D the average discharge current of the switching device, t_d its edge delay, C_L the
stage load. Stages are independent, so jitter grows as sqrt(number of stages).
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from overtake_tdc import kit

from .delay_model import Device, Inverter, line_stage

K_B = 1.380649e-23


def _kelvin(c: kit.Corner) -> float:
    return c.temp + 273.15


@dataclass
class StageJitter:
    sigma_hl: float     # s
    sigma_lh: float
    thermal_hl: float
    ktc_hl: float

    @property
    def sigma(self) -> float:
        return float(np.sqrt(0.5 * (self.sigma_hl ** 2 + self.sigma_lh ** 2)))


def stage_jitter(c: kit.Corner, inv: Inverter, c_ext: float = 0.0) -> StageJitter:
    st = line_stage(c, inv, c_ext)
    kt = K_B * _kelvin(c)
    out = {}
    for dev, td in (("n", st.tphl), ("p", st.tplh)):
        d = Device(c.name, dev)
        i_d = 0.5 * (inv.at(c, dev, "ion") + inv.at(c, dev, "ihalf"))
        therm = 4 * kt * d.param("gamma") * td / (i_d * (c.vdd - d.param("vth")))
        ktc = kt * st.cload / i_d ** 2
        out[dev] = (therm, ktc)
    th, kc = out["n"]
    return StageJitter(float(np.sqrt(th + kc)), float(np.sqrt(sum(out["p"]))),
                       float(np.sqrt(th)), float(np.sqrt(kc)))


def line_jitter(c: kit.Corner, inv: Inverter, stages: int = 15, c_ext: float = 0.0) -> float:
    """RMS jitter of an edge after `stages` stages (independent stage noise)."""
    return float(np.sqrt(stages) * stage_jitter(c, inv, c_ext).sigma)


def trip_point_psd(c: kit.Corner, inv: Inverter) -> dict[str, float]:
    """White drain-current noise of a static inverter at its trip point, and the output
    voltage PSD it makes across the output conductance (below the output pole)."""
    kt = K_B * _kelvin(c)
    n, p = Device(c.name, "n"), Device(c.name, "p")
    s_i = 4 * kt * (n.param("gamma") * inv.at(c, "n", "gm_trip") + p.param("gamma") * inv.at(c, "p", "gm_trip"))
    g_out = inv.at(c, "n", "gds_trip") + inv.at(c, "p", "gds_trip")
    return {"s_i": s_i, "g_out": g_out, "s_v": s_i / g_out ** 2}


def trnoise_amplitude(s_i: float, nt: float) -> float:
    """RMS amplitude NA of an ngspice trnoise current source with time step NT whose white
    one-sided PSD equals s_i (A^2/Hz): a new sample every NT, linearly interpolated, has a
    low-frequency one-sided PSD of 2 NA^2 NT."""
    return float(np.sqrt(s_i / (2 * nt)))
