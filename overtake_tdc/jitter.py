"""The trnoise jitter method shared by both TDCs.

Transient noise in ngspice comes from `trnoise` sources only. Each delay stage gets a white
noise current source at its output whose one-sided PSD equals the thermal drain-noise current
of that stage, taken from `.noise` of the static stage at its trip point (its short-circuit
output noise current in the white band). A trnoise source draws a new value every NT and
interpolates linearly: its one-sided PSD is 2 NA^2 NT at low frequency, falling as
sinc^2(f NT) (about -0.9 dB at f = 1/(4 NT)), so NT is chosen so that 1/(4 NT) is above the
band a switching edge cares about. The simulator's step is forced down to NT: cost ~ 1/NT.

Flicker noise is left out on purpose: over one 10 ns conversion it is a slow drift of the
delays, which the loop sees as a slowly moving offset, not as TDC jitter.
"""
from __future__ import annotations

import numpy as np


def trnoise_na(s_i: float, nt: float) -> float:
    """RMS amplitude (A) of a trnoise current source of step nt (s) with one-sided PSD s_i."""
    return float(np.sqrt(s_i / (2.0 * nt)))


def trnoise_line(name: str, node: str, s_i: float, nt: float, ref: str = "0") -> str:
    """A noise current source into `node` (from `ref`); zero mean, white up to ~1/(4 nt)."""
    return f"I{name} {ref} {node} dc 0 trnoise({trnoise_na(s_i, nt):.6e} {nt:.4e} 0 0)"


def welch_psd(x: np.ndarray, dt: float, segments: int = 8) -> tuple[np.ndarray, np.ndarray]:
    """One-sided PSD (unit^2/Hz) of a uniformly sampled signal by Welch's method: Hann
    windows, half-overlapping segments, mean removed per segment."""
    x = np.asarray(x, dtype=float)
    n = len(x) // (segments // 2 + 1) * 2
    n -= n % 2
    if n < 16:
        raise ValueError(f"{len(x)} samples are too few for {segments} PSD segments")
    w = np.hanning(n)
    scale = 1.0 / (np.sum(w ** 2) / dt)
    step = n // 2
    acc = None
    count = 0
    for start in range(0, len(x) - n + 1, step):
        seg = x[start:start + n]
        spec = np.abs(np.fft.rfft((seg - seg.mean()) * w)) ** 2 * scale
        acc = spec if acc is None else acc + spec
        count += 1
    psd = acc / count
    psd[1:-1] *= 2.0            # one-sided
    return np.fft.rfftfreq(n, dt), psd


def crossings(t: np.ndarray, v: np.ndarray, level: float, rising: bool = True) -> np.ndarray:
    """Times at which v crosses `level` in one direction, linearly interpolated."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    above = v >= level
    idx = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def band_mean_db(f: np.ndarray, psd: np.ndarray, f_lo: float, f_hi: float) -> float:
    sel = (f >= f_lo) & (f <= f_hi)
    if not sel.any():
        raise ValueError(f"no PSD bins between {f_lo:g} and {f_hi:g} Hz")
    return float(10 * np.log10(np.mean(psd[sel])))
