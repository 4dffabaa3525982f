"""The transient-noise jitter method shared by both TDCs.

Each delay stage gets a white noise current source at its output. Its PSD follows the stage's
input voltage (`Modulated`): the short-circuit output noise current of the stage with its
output held at VDD/2 -- where an edge is timed -- at that input voltage, from `.noise` of the
cell (cells/inverter/noise.py noise_table). At the trip point that is the static stage's PSD,
the curve's minimum (both devices at Vgs = Vm); with the input at a rail the conducting device
alone gives 2.0-7.6x it over the extreme corners (dinv6: 2.7x and 3.7x at typical, up to 7.6x
at sf_1p08_m40, where the trip point sits near threshold). A constant trip-point PSD (what the
benches used before) therefore understated a switching stage's noise: the same seeds gave
1.4-1.8x less jitter (delay line at ff, tt and ss), and the cell's line jitter 0.6-1.0x the
first milestone's hand model instead of 1.1-1.4x. A constant PSD (a float) is still accepted.

A source takes a new value every NT and interpolates linearly (ngspice's `trnoise` waveform):
its one-sided PSD is 2 NA^2 NT at low frequency, falling as sinc^4(f NT) (-1.8 dB at
f = 1/(4 NT)). Every sequence is drawn on the NT0 = 1 ps grid; a step of m NT0 plays the means
of blocks of m draws, so one seed is the same noise below 1/NT at every step and a change of
step can be compared run by run (tdc_jitter docstring).

Why not `trnoise` itself: in ngspice 45 its samples come from a generator that neither
`setseed`, `.options seed` nor `set rndseed` (in .spiceinit or spinit) reaches, so every run
draws a new sequence (measured: the same deck twice, different waveforms). The samples are
drawn here instead, by numpy's generator from a fixed seed, written to a file named by its
content hash (build/noise/), and played by XSPICE `filesource`s (a PWL source would do the
same, but ngspice scans a PWL's points on every evaluation: 4.6 min against 0.5 s for 160k
points); a modulated source plays its draws as a voltage and a B source multiplies them by
the amplitude of the PSD at its stage's input voltage. Same seed, same deck, same bits.

Flicker noise is left out on purpose: over one 10 ns conversion it is a slow drift of the
delays, which the loop sees as a slowly moving offset, not as TDC jitter.
"""
from __future__ import annotations

import hashlib
from dataclasses import dataclass

import numpy as np

from . import runner


def trnoise_na(s_i: float, nt: float) -> float:
    """RMS amplitude (A) of a trnoise current source of step nt (s) with one-sided PSD s_i."""
    return float(np.sqrt(s_i / (2.0 * nt)))


# filesource reads a line into a short buffer: 32 columns (495 characters) fail to load
# ("error ... reading the data values"), 16 (255 characters) load; one instance per 16 nodes
COLUMNS = 16


# Every noise sequence is drawn on this grid; a coarser step NT = m NT0 plays the mean of each
# block of m fine samples (centred on its own time point), so that the same seed at two steps
# is the same noise below 1/NT: a change of step then changes each run only by what the step
# really changes (paired comparison), not by a new draw. At NT0 the samples are the draws.
NT0 = 1e-12


def steps_of_nt0(nt: float) -> int:
    """NT as a whole number of NT0 steps; another step is refused (its noise would not be the
    coarsened fine noise)."""
    m = int(round(nt / NT0))
    if m < 1 or abs(m * NT0 - nt) > 1e-6 * NT0:
        raise ValueError(f"noise step {nt:.4e} s is not a whole number of {NT0:.0e} s "
                         f"(overtake_tdc/jitter.py NT0): give the step as k ps")
    return m


@dataclass(frozen=True)
class Modulated:
    """A stage's noise current whose PSD follows its input voltage: S(v(input)) (A^2/Hz),
    linear in sqrt(S) between the table's points, flat beyond them."""
    input: str          # the node whose voltage sets the PSD (the stage's input)
    v: tuple            # volts, increasing
    s: tuple            # A^2/Hz at each v

    def __post_init__(self):
        if len(self.v) != len(self.s) or len(self.v) < 2 or any(b <= a for a, b in zip(self.v, self.v[1:])):
            raise ValueError(f"noise table of {self.input}: needs >= 2 increasing voltages, one PSD each")
        if min(self.s) < 0:
            raise ValueError(f"noise table of {self.input}: a negative PSD")

    def pwl(self) -> str:
        """pwl() arguments: the amplitude (A per volt of the unit sequence) at each voltage."""
        v, a = list(self.v), [trnoise_na(x, NT0) for x in self.s]
        pts = [(v[0] - 1.0, a[0])] + list(zip(v, a)) + [(v[-1] + 1.0, a[-1])]
        return ", ".join(f"{x:.5g}, {y:.6e}" for x, y in pts)


def noise_sources(name: str, nodes: list[tuple[str, float | Modulated]], nt: float, tstop: float,
                  seed: int, scale: float = 1.0) -> str:
    """Netlist lines for white Gaussian noise currents between each node and ground: zero
    mean, a new sample every nt (linear in between), first sample 0, drawn from numpy's
    generator seeded with `seed` (one column per node, in the order given) on the NT0 grid and
    averaged over blocks of nt/NT0 samples. A node's PSD is a constant s_i (A^2/Hz) or
    `Modulated`: then the file holds the standard normal draws themselves (volts, as a voltage
    node) and a B source injects them times the amplitude of S(v(input)) -- the same draws
    either way, so a stationary and a modulated run of one seed differ only by the modulation. `scale` multiplies every
    amplitude (0 turns the noise off with the deck otherwise unchanged)."""
    if not nodes:
        raise ValueError(f"noise source {name}: no nodes")
    if seed is None:
        raise ValueError(f"noise source {name}: a fixed seed is needed (else runs are unrepeatable)")
    m = steps_of_nt0(nt)
    n = int(np.ceil(tstop / nt)) + 2
    amps = np.array([1.0 if isinstance(p, Modulated) else trnoise_na(p, NT0) for _, p in nodes]) * scale
    z = np.random.default_rng(int(seed)).standard_normal((n * m, len(nodes)))
    if m > 1:   # block j: fine samples j m - m//2 .. j m - m//2 + m - 1
        z = np.roll(z, m // 2, axis=0).reshape(n, m, len(nodes)).mean(axis=1)
    x = z * amps + 0.0          # + 0.0: no '-0' in the file when scale is 0
    x[0, :] = 0.0
    t = np.arange(n) * nt
    lines = [f"* white noise currents: seed {int(seed)}, step {nt:.4e} s, {len(nodes)} nodes, x{scale:g}"]
    ports = []
    for i, (node, p) in enumerate(nodes):
        if isinstance(p, Modulated):
            w = f"{name}_w{i}"
            ports.append(f"%v({w})")
            # same direction as %i(node): current drawn out of the node
            lines.append(f"B{name}{i} {node} 0 I = v({w}) * pwl(v({p.input}), {p.pwl()})")
        else:
            ports.append(f"%i({node})")
    for g in range(0, len(nodes), COLUMNS):
        cols = slice(g, g + COLUMNS)
        rows = np.column_stack([t, x[:, cols]])
        path = _content_file("\n".join(" ".join(f"{v:.8e}" for v in r) for r in rows) + "\n")
        k = len(ports[cols])
        lines += [f"A{name}{g} [{' '.join(ports[cols])}] {name}{g}_src",
                  f".model {name}{g}_src filesource (file=\"{path}\" amploffset=[{' '.join(['0'] * k)}] "
                  f"amplscale=[{' '.join(['1'] * k)}] timeoffset=0 timescale=1 timerelative=false amplstep=false)"]
    return "\n".join(lines)


def _content_file(text: str):
    h = hashlib.sha256(text.encode()).hexdigest()[:20]
    path = runner.BUILD / "noise" / f"{h}.txt"
    if not path.is_file():
        runner.write_whole(path, text)
    return path.resolve()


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
