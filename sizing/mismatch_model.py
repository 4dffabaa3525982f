"""Mismatch by hand: Pelgrom constants of the kit -> sigma of one stage delay -> DNL/INL.

The kit's mismatch sections give every instance a random V_T shift
(sigma = A_VT / sqrt(W L)), mobility factor (A_beta / sqrt(W L)), and absolute width and
length offsets (sigma 4 nm and 2 nm, *not* scaled with area). The length term does not
shrink with width: 2 nm on L = 130 nm is a 1.5 % current spread that only parallel,
separately drawn devices (or a longer L) average away. That decides the Vernier sizing.

Sensitivities come from the delay model (sizing.delay_model) by finite differences, so the
slope term of the alpha-power law is included. Per-code statistics (DNL, INL with the
endpoint fit, both definitions) are then drawn in numpy from the per-stage sigmas and
measured with the project's own measurement code (overtake_tdc.measure).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from functools import lru_cache

import numpy as np

from overtake_tdc import kit, measure

from .delay_model import Device, Inverter, Shift, _edge, line_stage


@lru_cache(maxsize=None)
def kit_constants() -> dict[str, dict[str, float]]:
    """A_VT (V um), A_beta (1 um), sigma dW, dL (m) per device, read from the kit."""
    text = (kit.models_dir() / "sg13g2_moslv_mismatch.lib").read_text()
    out: dict[str, dict[str, float]] = {}
    for dev, name in (("n", "nmos"), ("p", "pmos")):
        vals = {}
        for key in ("delvto", "factuo", "dw", "dl"):
            m = re.search(rf"sg13g2_lv_{name}_{key}_mm\s*=\s*(\S+)", text)
            if not m:
                raise kit.KitError(f"mismatch constant {name} {key} not found in the kit's "
                                   f"sg13g2_moslv_mismatch.lib")
            vals[key] = float(m.group(1))
        out[dev] = vals
    return out


def device_sigmas(c: kit.Corner, dev: str, w_um: float, l_um: float = 0.13,
                  units: int = 1) -> dict[str, float]:
    """1-sigma of each mismatch parameter, as a V_T shift (V) or a relative current change,
    for `units` separate devices of width w_um in parallel (independent: 1/sqrt(units))."""
    k = kit_constants()[dev]
    area = w_um * l_um
    dlnion_dl = Device(c.name, dev).at("dlnion_dl", w_um)   # per metre, probed with SCE
    s = {"dvt": k["delvto"] / np.sqrt(area),
         "dbeta": k["factuo"] / np.sqrt(area),
         "dw": k["dw"] / (w_um * 1e-6),
         "dl": abs(dlnion_dl) * k["dl"]}
    return {key: v / np.sqrt(units) for key, v in s.items()}


def gate_cap_sigma(c: kit.Corner, dev: str, w_um: float, l_um: float = 0.13, units: int = 1) -> float:
    """Relative sigma of one gate's capacitance (area: W and L offsets)."""
    k = kit_constants()[dev]
    return float(np.hypot(k["dw"] / (w_um * 1e-6), k["dl"] / (l_um * 1e-6)) / np.sqrt(units))


@dataclass
class StageSigma:
    tphl: float            # s, nominal falling-output stage delay
    tplh: float
    sigma_hl: float        # s, 1-sigma of one falling-output stage delay, node to node
    sigma_lh: float
    parts: dict            # dev -> source -> (direct, slope handed to the next stage) in s

    def sigma_line(self, stages: int) -> float:
        """Sigma of the delay through `stages` stages (half falling, half rising), stage
        delays taken as independent. (Adding each device's own and handed-over slope effect
        coherently overestimated a 16-stage line by 27-45 % against Monte Carlo: dropped.)"""
        return float(np.sqrt(stages / 2 * (self.sigma_hl ** 2 + self.sigma_lh ** 2)))


def stage_sigma(c: kit.Corner, wn: float, wp: float, units: int = 1, c_ext: float = 0.0) -> StageSigma:
    """Sigma of one stage delay in a line of `units` parallel unit inverters (wn/wp each).

    Per device of the stage three effects: its own delay (current and threshold), the slower or
    faster output slope it hands to the next stage, and the random gate capacitance of the
    next stage it drives. A delay measured node to node sees its own effects and the slope
    handed over by the previous stage (independent: rms)."""
    inv = Inverter(wn, wp, units=units)
    nom = line_stage(c, inv, c_ext)
    parts: dict = {}
    for dev in ("n", "p"):
        w_unit = wn if dev == "n" else wp
        other = Device(c.name, "p" if dev == "n" else "n")
        k_slope = 0.5 - (1 - other.param("vth") / c.vdd) / (1 + other.param("alpha"))
        sig = device_sigmas(c, dev, wn if dev == "n" else wp, units=units)
        base, base_out = _edge(c, dev, w_unit, nom.cload, nom.t_out, units=units)
        parts[dev] = {}
        for key, shift in (("dvt", Shift(dvt=1e-3)), ("dbeta", Shift(di=1e-3)),
                           ("dw", Shift(di=1e-3)), ("dl", Shift(di=1e-3))):
            t, t_out = _edge(c, dev, w_unit, nom.cload, nom.t_out, shift, units)
            parts[dev][key] = ((t - base) / 1e-3 * sig[key], k_slope * (t_out - base_out) / 1e-3 * sig[key])
    # next stage's gate area spread loads both edges alike
    cg = {d: inv.at(c, d, "cgg_avg") for d in ("n", "p")}
    sig_c = float(np.hypot(cg["n"] * gate_cap_sigma(c, "n", wn, units=units),
                           cg["p"] * gate_cap_sigma(c, "p", wp, units=units)))
    cl_hl, cl_lh = nom.tphl / nom.cload * sig_c, nom.tplh / nom.cload * sig_c

    def single(own, prev, cl):
        return float(np.sqrt(sum(d ** 2 for d, _ in parts[own].values())
                             + sum(s ** 2 for _, s in parts[prev].values()) + cl ** 2))

    return StageSigma(nom.tphl, nom.tplh, single("n", "p", cl_hl), single("p", "n", cl_lh), parts)


# --------------------------------------------------------------------------- TDC statistics
def delayline_transitions(rng, n: int, lsb: float, sig_hl: float, sig_lh: float,
                          sig_flop: float, samples: int) -> np.ndarray:
    """Transition times of a complementary delay-line TDC: tap k is the crossing of line A and
    line B, each stage of each line one inverter; each flop adds its own time offset."""
    # a tap is the crossing of line A and line B: a code width is the mean of one falling
    # and one rising stage delay, so its sigma is sqrt(s_hl^2 + s_lh^2) / 2
    sig_stage = 0.5 * np.sqrt(sig_hl ** 2 + sig_lh ** 2)
    steps = lsb + rng.normal(0, 1, (samples, n - 1)) * sig_stage
    return np.cumsum(steps, axis=1) + rng.normal(0, sig_flop, (samples, n - 1))


def vernier_transitions(rng, n: int, lsb: float, sig_start_stage: float, sig_stop_stage: float,
                        sig_flop: float, samples: int) -> np.ndarray:
    """Vernier: transition k happens when the stop edge catches the start edge at stage k:
    T_k = sum_{i<=k} (td1_i - td2_i) + flop offset; both lines' stage errors accumulate.
    A line stage is two inverters (one falling, one rising edge)."""
    sig = np.hypot(sig_start_stage, sig_stop_stage)
    steps = lsb + rng.normal(0, 1, (samples, n - 1)) * sig
    return np.cumsum(steps, axis=1) + rng.normal(0, sig_flop, (samples, n - 1))


@dataclass
class LinearityStats:
    dnl_max_p50: float
    dnl_max_p99: float
    inl_max_p50: float
    inl_max_p99: float
    sigma_dnl: float        # 1-sigma of one code's DNL
    sigma_inl_mid: float    # 1-sigma of INL at mid-scale
    yield_pct: float        # share of samples with max|DNL| and max|INL| < 0.25 LSB


def linearity(trans: np.ndarray, limit: float = 0.25) -> LinearityStats:
    figs = [measure.from_transitions(t) for t in trans]
    dnl = np.array([f.dnl_max_lsb for f in figs])
    inl = np.array([f.inl_max_lsb for f in figs])
    dnl_all = np.array([f.dnl_lsb for f in figs])
    inl_all = np.array([f.inl_lsb for f in figs])
    ok = (dnl < limit) & (inl < limit)
    return LinearityStats(float(np.median(dnl)), float(np.percentile(dnl, 99)),
                          float(np.median(inl)), float(np.percentile(inl, 99)),
                          float(np.std(dnl_all)), float(np.std(inl_all[:, 7])),
                          float(100 * ok.mean()))
