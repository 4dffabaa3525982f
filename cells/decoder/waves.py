"""Reading one bench transient slot by slot: logic levels, settling time, input and supply charge."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from . import rule, stimulus

LOW, HIGH = 0.1, 0.9   # fractions of VDD: a logic level must be outside the middle 80 %
SAMPLE_BEFORE = 5e-12  # outputs are read this long before the next input edge


@dataclass
class Slot:
    index: int
    word: int
    prev: int | None
    levels: str          # b3..b0 as read: '0', '1' or 'X' (mid-rail) per bit
    code: int | None     # None if any bit is mid-rail
    want: int
    delay: float         # input 50 % to the last output inside its final 10 % band (0: no move)
    q_in: dict[int, float]  # charge drawn from each switching input's source (C)
    q_dd: float          # charge from VDD over the slot (C)

    @property
    def ok(self) -> bool:
        return self.code == self.want


def load(path) -> dict[str, np.ndarray]:
    """wrdata file (single scale, vector names in the first row) as name -> column."""
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    return {n.lower(): data[:, i] for i, n in enumerate(names)}


def _settle(t: np.ndarray, v: np.ndarray, final_high: bool, vdd: float) -> float | None:
    """Time the waveform last enters its final band, or None if it never leaves it."""
    outside = v < HIGH * vdd if final_high else v > LOW * vdd
    idx = np.flatnonzero(outside)
    if not idx.size:
        return None
    i = idx[-1]
    if i + 1 >= t.size:
        return float(t[i])
    level = (HIGH if final_high else LOW) * vdd
    return float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def slots(wave: dict[str, np.ndarray], words: list[int], slot: float, vdd: float) -> list[Slot]:
    t = wave["time"]
    want = rule.code(np.array(words, dtype=np.uint32))
    out = []
    for i, word in enumerate(words):
        t0, t1 = i * slot, (i + 1) * slot
        sel = (t >= t0) & (t <= t1)
        ts = t[sel]
        tread = t1 - SAMPLE_BEFORE
        volts = [float(np.interp(tread, t, wave[f"v(b{k})"])) for k in range(4)]
        bits = ["1" if v > HIGH * vdd else "0" if v < LOW * vdd else "X" for v in volts]
        code = None if "X" in bits else sum(int(b) << k for k, b in enumerate(bits))
        delay, q_in = 0.0, {}
        prev = words[i - 1] if i else None
        if prev is not None and prev != word:
            settled = [_settle(ts, wave[f"v(b{k})"][sel], bits[k] == "1", vdd) for k in range(4)]
            last = max((s for s in settled if s is not None), default=None)
            delay = 0.0 if last is None else last - (t0 + stimulus.TRISE / 2)
            for k in range(rule.NBITS):
                if (prev ^ word) >> k & 1:
                    q_in[k] = abs(float(np.trapezoid(wave[f"i(vt{k})"][sel], ts)))
        # integrated, not sampled: trapezoidal integration rings in the current of a step,
        # but the charge it conserves is exact
        q_dd = -float(np.trapezoid(wave["i(vdd)"][sel], ts))
        out.append(Slot(i, word, prev, "".join(reversed(bits)), code, int(want[i]), delay, q_in, q_dd))
    return out
