"""Inverter delay by hand: charge balance with the alpha-power law (Sakurai-Newton).

The reference thesis sizes its inverter with t_p = 0.69 R C (its sec. 3.2.2.1, App. A/F).
On SG13G2 a step-input RC estimate misses the input slope, which in a delay line is as slow
as the output; so the same charge balance C_L V_DD / 2I is kept and the slope term of the
alpha-power law is added:

    t_pHL = (1/2 - (1 - v_T)/(1 + alpha)) t_in + C_L V_DD / (2 I_D0)

with I_D0 the saturated on-current at |V_GS| = V_DD, v_T = V_T/V_DD, t_in the input
transition time (0-100 %), and an output transition t_out = C_L V_DD / (0.8 I_D0) x (0.9 +
...) approximated by its leading term. In a line every stage sees its neighbour's output, so
the stage delay is the fixed point of t_in -> t_out.

Load of one stage: own drain (junction + overlap), Miller-doubled gate-drain capacitance of
the driver and of the next stage (input and output swing in opposite directions), the next
stage's gate, and an external load (flip-flop input, wire).

An inverter of `units` separately drawn unit devices is `units` times one unit device, never
one device `units` times as wide: the probe's two widths (1 and 4 um) show a narrow-width
effect (an NMOS of 1 um carries 0.40 mA, the 1-to-4 um slope is 0.46 mA/um at typical), so
extrapolating to one 6-um device overstated the NMOS current of a 6-unit inverter by 13 % and
understated the PMOS by 2 %, which put tpHL below tpLH at every corner, even at sf where the
slow NMOS makes tpHL the longer edge in simulation (cells/inverter/README.md, issue 14).
"""
from __future__ import annotations

from dataclasses import dataclass
from functools import lru_cache

import numpy as np

from overtake_tdc import kit

from . import device_probe

WIRE_FF_PER_UM = 0.2     # Metal1/2 wire over substrate incl. fringe, a designer's estimate
TAP_WIRE_UM = 8.0        # tap-to-flop wire length estimated from a 15-stage row pitch


@lru_cache(maxsize=None)
def _table():
    rows = device_probe.load()
    out: dict = {}
    for r in rows:
        out.setdefault((r["corner"], r["dev"]), []).append(r)
    return out


@dataclass(frozen=True)
class Device:
    """Device figures at one corner, linear in W between the probed widths (per-um + fixed)."""
    corner: str
    dev: str

    def at(self, key: str, w_um: float) -> float:
        rows = sorted(_table()[(self.corner, self.dev)], key=lambda r: r["w_um"])
        (w0, y0), (w1, y1) = [(r["w_um"], r[key]) for r in rows[:2]]
        return y0 + (y1 - y0) * (w_um - w0) / (w1 - w0)

    def param(self, key: str) -> float:
        """Width-independent figures (threshold, alpha, gamma) taken at the wider device."""
        rows = sorted(_table()[(self.corner, self.dev)], key=lambda r: r["w_um"])
        return rows[-1][key]


@dataclass(frozen=True)
class Shift:
    """A device perturbation for sensitivity analysis: relative current change and V_T shift."""
    di: float = 0.0    # relative change of the on-current at fixed V_T
    dvt: float = 0.0   # threshold shift, V (magnitude)


@dataclass(frozen=True)
class Inverter:
    wn: float          # um, of one unit device
    wp: float          # um, of one unit device
    shift_n: Shift = Shift()
    shift_p: Shift = Shift()
    units: int = 1     # separately drawn unit devices in parallel (module docstring)

    def at(self, c: kit.Corner, dev: str, key: str) -> float:
        """A probed figure of all the inverter's `dev` devices: `units` times one unit's."""
        return self.units * Device(c.name, dev).at(key, self.wn if dev == "n" else self.wp)

    def cin(self, c: kit.Corner) -> float:
        return self.at(c, "n", "cgg_avg") + self.at(c, "p", "cgg_avg")

    def cself(self, c: kit.Corner) -> float:
        """Own output node: drains plus one more Cgd for the Miller doubling."""
        cdd = 0.5 * sum(self.at(c, d, k) for d in ("n", "p") for k in ("cdd_off", "cdd_on"))
        return cdd + self.cmiller_in(c)

    def cmiller_in(self, c: kit.Corner) -> float:
        return self.at(c, "n", "cgd_avg") + self.at(c, "p", "cgd_avg")


def _edge(c: kit.Corner, dev: str, w: float, cl: float, t_in: float,
          shift: Shift = Shift(), units: int = 1) -> tuple[float, float]:
    """(delay, output transition) of the edge `dev` drives: `units` devices of width w (um)."""
    d = Device(c.name, dev)
    vth, alpha = d.param("vth"), d.param("alpha")
    # alpha-power law: a threshold shift changes the on-current as (V_DD - V_T)^alpha
    i_nom = units * d.at("ion", w)
    i0 = i_nom * (1 + shift.di) * ((c.vdd - vth - shift.dvt) / (c.vdd - vth)) ** alpha
    vt = (vth + shift.dvt) / c.vdd
    tp = (0.5 - (1 - vt) / (1 + alpha)) * t_in + cl * c.vdd / (2 * i0)
    # saturation voltage from the current at V_DS = V_DD/2 with the model's linear-region
    # law I = I_D0 (2 - x) x, x = V_DS/V_D0 (capped: at most V_DD)
    ratio = min(units * d.at("ihalf", w) / i_nom, 0.999)
    vd0 = min(0.5 * c.vdd / (1 - np.sqrt(1 - ratio)), c.vdd)
    t_out = cl * c.vdd / i0 * (0.9 / 0.8 + vd0 / (0.8 * c.vdd) * np.log(10 * vd0 / (np.e * c.vdd)))
    return tp, t_out


@dataclass
class StageDelay:
    tphl: float
    tplh: float
    t_out: float
    cload: float

    @property
    def tp(self) -> float:
        return 0.5 * (self.tphl + self.tplh)


def line_stage(c: kit.Corner, inv: Inverter, c_ext: float = 0.0, next_inv: Inverter | None = None,
               iters: int = 30) -> StageDelay:
    """Steady-state stage delay inside a line of identical inverters with extra load c_ext (F)."""
    nxt = next_inv or Inverter(inv.wn, inv.wp, units=inv.units)
    cl = inv.cself(c) + nxt.cin(c) + c_ext
    t_in = 2 * cl * c.vdd / inv.at(c, "n", "ion")
    for _ in range(iters):
        thl, to_f = _edge(c, "n", inv.wn, cl, t_in, inv.shift_n, inv.units)
        tlh, to_r = _edge(c, "p", inv.wp, cl, t_in, inv.shift_p, inv.units)
        t_new = 0.5 * (to_f + to_r)
        if abs(t_new - t_in) < 1e-16:
            break
        t_in = t_new
    return StageDelay(thl, tlh, t_in, cl)


def lsb_over_pvt(inv: Inverter, c_ext: float, corners=kit.FULL) -> np.ndarray:
    return np.array([line_stage(c, inv, c_ext).tp for c in corners])
