"""Benches shared by both TDCs (any block with the common interface, see overtake_tdc/tdc.py).

Stimulus: START and STOP are 100 MHz rail-to-rail clocks from ideal sources, each reaching
the block through two `dinv6` inverters (no ideal edge at the block's pins). The input time
is the delay from the START pin's rising edge to the STOP pin's, measured in every run.

Transfer curve, two ways:

* literal (long form): one transient per input time, two 10 ns periods at that input (so the
  state is not the power-up state); the code is read from the decoder outputs 5 ns after STOP
  (the start of the loop filter's window) and again just before the next STOP edge. The two
  reads must agree and be clean, else it is an error, not a code. Transitions are found by
  parallel bisection (overtake_tdc/staircase.py) or a literal step sweep.
* composite (short form): one transient (its second period, tdc_flow.NOMINAL_PERIODS) gives,
  for every flip-flop k, the time X_k at which its two inputs cross after the START pin edge
  and the time C_k at which its clock rises after the STOP pin edge. Flop k reads 1 iff its inputs cross at least phi before its clock, phi being
  the flip-flop's measured decision threshold (cells/srff/bench.py), so the code reaches k at
  input time T_k = X_k - C_k + phi. Checked against the literal bisection at typical.

Monte Carlo (composite): one mismatch transient per seed gives X_k and C_k of that sample; each
flip-flop's own threshold mismatch is drawn from the flip-flop's measured Monte Carlo sigma at
the same corner (independent devices), with a generator seeded by the same seed.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import deck, kit, measure, runner, simview, staircase, tdc

PERIOD = 10e-9
T0 = 1e-9             # first START edge (source)
WARMUP = 4e-9         # a short first period (2 ns high): leaves the lines, flops and decoder
                      # in a used state, not the power-up state, at half the cost of 10 ns
TMAX = "20p"          # largest internal step; edges are resolved by the step control
                      # (20p vs 5p moved tap times by 0.05 ps, all alike)
READ_EARLY = 5e-9     # after the STOP pin edge: the loop filter's window opens here
READ_LATE = 9.8e-9    # just before the next STOP edge
N_CODES = 16


class TdcError(RuntimeError):
    """A TDC run gave no clean code; the message names the deck."""


@dataclass
class Design:
    """What a bench needs to know about one TDC netlist."""
    block: str                       # result folder name, e.g. tdc_delayline
    subckt: str
    netlist: Path
    flop_inputs: list[tuple[str, str]]   # (d, db) net of flop k inside the block
    flop_clocks: list[str]               # clock net of flop k inside the block
    noisy_nodes: list[tuple[str, str]] = field(default_factory=list)  # (stage output, its cell)
    span: tuple[float, float] = (-100e-12, 700e-12)   # input range that surely covers all codes
    settle: float = 1.5e-9               # worst-corner time for an edge to cross a whole line
    literal_tol: float = 0.2e-12         # bisection bracket of the literal long form
    reference: Path | None = None        # committed literal transitions at typical
    literal_corners: str | None = None   # long form's literal check; None: the scope's own set
    # instance-name prefixes of parts whose mismatch can only move the offset (a delay before
    # every tap of a line alike): Monte Carlo decks draw none for them (simview.retarget)
    offset_only: tuple[str, ...] = ()
    # Monte Carlo and noise runs: STOP this many LSB behind the last transition (None: after
    # the whole START line). Only where the racing edges are known not to interact that far
    # apart (tests hold the taps against the edges-apart run)
    race_guard_lsb: float | None = None


def _edges_pwl(rises: list[float], vdd: float, highs: list[float] | None = None, r: float = 20e-12) -> str:
    """Rail-to-rail pulses rising at `rises`, each high for `highs` (default half a period)."""
    highs = highs or [PERIOD / 2] * len(rises)
    pts = [(0.0, 0.0)]
    for t, h in zip(rises, highs):
        pts += [(t, 0.0), (t + r, vdd), (t + h, vdd), (t + h + r, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in pts)


def _without_decoder(netlist: Path) -> str:
    """The TDC subcircuit with its decoder left out, inlined into the deck (so the deck's
    content still keys its result). Tap-crossing benches read the lines and the flop clocks
    only; the decoder hangs on the flops' latch outputs, behind the sense amplifier's buffers.
    Measured on the Vernier at typical: every X_k and C_k within 0.055 ps of the deck with the
    decoder (0.005 LSB), at 25 % less CPU time."""
    text = netlist.read_text()
    if "\nXDEC " not in text:
        raise ValueError(f"{netlist}: no XDEC line; regenerate it from its netlist.py")
    return "".join("*" + l if l.startswith("XDEC ") else l for l in text.splitlines(keepends=True))


def _body(d: Design, c: kit.Corner, start_rises, stop_rises, extra: str = "", highs=None,
          decoder: bool = True, merged: bool = False) -> str:
    """`merged`: the nominal simulation view (overtake_tdc/simview.py), for decks without mismatch."""
    cells = [p for p in tdc.CELL_NETLISTS if decoder or "decoder" not in p.parts]
    keep = simview.nested_cells(cells)    # parallel dinv6/dinv14 stay apart (simview docstring)
    view = (lambda p, text=None: simview.merged_file(p, text, keep)) if merged else (lambda p, text=None: p)
    inc = "".join(deck.include(view(p)) for p in cells)
    if decoder:
        inc += deck.include(view(d.netlist))
    else:
        text = _without_decoder(Path(d.netlist))
        if merged:
            text = simview.merge_parallel(text, keep=keep)
        elif d.offset_only:
            text = simview.nominal_cells(cells) + simview.retarget(text, d.offset_only, keep)
        inc += "\n" + text
    return inc + f"""
Vdd vdd 0 {{vdd}}
Vdut vddut 0 {{vdd}}
Vsta s0 0 pwl({_edges_pwl(start_rises, c.vdd, highs)})
Vsto p0 0 pwl({_edges_pwl(stop_rises, c.vdd, highs)})
* bench drivers: two delay-line inverters each, so the pins see real edges
Xs1 s0 s1 vdd 0 dinv6
Xs2 s1 start vdd 0 dinv6
Xp1 p0 p1 vdd 0 dinv6
Xp2 p1 stop vdd 0 dinv6
XDUT start stop q0 q1 q2 q3 ofs vddut 0 {d.subckt}
* outputs drive a standard-cell flip-flop input each (the loop filter's register)
Xl0 q0 l0 vdd 0 dinv_unit
Xl1 q1 l1 vdd 0 dinv_unit
Xl2 q2 l2 vdd 0 dinv_unit
Xl3 q3 l3 vdd 0 dinv_unit
{extra}
"""


# ---------------------------------------------------------------------------- literal points
def point_deck(d: Design, c: kit.Corner, delay: float, mismatch=False, seed=None,
               netlist: Path | None = None) -> str:
    """Two periods at input delay `delay` (source); code read in the second."""
    if netlist is not None:
        d = Design(**{**d.__dict__, "netlist": netlist})
    starts = [T0, T0 + WARMUP]
    stops = [t + delay for t in starts]
    highs = [WARMUP / 2, PERIOD / 2]
    h = c.vdd / 2
    t_stop2 = stops[1]
    reads = []
    for tag, t in (("e", READ_EARLY), ("l", READ_LATE)):
        for b in ("q0", "q1", "q2", "q3", "ofs"):
            reads.append(f"meas tran {b}_{tag} find v({b}) at={t_stop2 + t:.6e}")
    cmds = (f"tran 5p {t_stop2 + READ_LATE + 0.05e-9:.6e} 0 {TMAX}\n"
            f"meas tran tsta when v(start)={h} rise=2\n"
            f"meas tran tsto when v(stop)={h} rise=2\n" + "\n".join(reads))
    return deck.build(c, _body(d, c, starts, stops, highs=highs, merged=not mismatch), cmds,
                      title=f"{d.block} delay={delay * 1e12:.3f}ps",
                      mismatch=mismatch, seed=seed, stdcells=True)


POINT_MEASURES = ("tsta", "tsto") + tuple(f"{b}_{t}" for t in ("e", "l") for b in ("q0", "q1", "q2", "q3", "ofs"))


def point_job(d: Design, c: kit.Corner, delay: float, bench: str = "transfer_point", seed=None,
              netlist: Path | None = None) -> runner.Job:
    tag = f"d{delay * 1e12:+09.4f}ps" + (f"_s{seed}" if seed is not None else "")
    return runner.Job(d.block, bench, c.name, point_deck(d, c, delay, seed is not None, seed, netlist),
                      POINT_MEASURES, point=tag)


def read_code(r: runner.Result, vdd: float) -> int:
    """Code from the decoder outputs; both reads clean and equal, else TdcError."""
    codes = []
    for tag in ("e", "l"):
        bits = []
        for b in ("q0", "q1", "q2", "q3"):
            v = r[f"{b}_{tag}"]
            if 0.1 * vdd < v < 0.9 * vdd:
                raise TdcError(f"{r.job.deck_path}: {b} at {v:.3f} V "
                               f"{'5 ns after STOP' if tag == 'e' else 'before the next STOP'}")
            bits.append(int(v > vdd / 2))
        codes.append(sum(bit << i for i, bit in enumerate(bits)))
    if codes[0] != codes[1]:
        raise TdcError(f"{r.job.deck_path}: code changed inside the window ({codes[0]} -> {codes[1]})")
    return codes[0]


def literal_transitions(d: Design, c: kit.Corner, tol: float, lo: float, hi: float, coarse: int = 16,
                        bench: str = "transfer_bisect", netlist: Path | None = None) -> dict:
    """Code transitions by parallel bisection on literal two-period runs; input time of every
    point is the measured pin-to-pin delay."""
    return literal_transitions_at(d, [c], tol, lo, hi, coarse, bench, netlist)[c.name]


def literal_transitions_at(d: Design, corners, tol: float, lo: float, hi: float, coarse: int = 16,
                           bench: str = "transfer_bisect", netlist: Path | None = None,
                           racing: bool = False) -> dict:
    """literal_transitions at several corners, bisected together: every round keeps all
    workers busy (one corner alone has at most 15 open brackets). `racing`: the racing-edge
    runs (racing_deck) instead of the two-period conversions."""
    def job(c, x):
        return racing_job(d, c, x) if racing else point_job(d, c, x, bench, netlist=netlist)

    def read(c, r):
        return racing_code(r, c.vdd) if racing else read_code(r, c.vdd)
    stairs = [staircase.Staircase(key=c.name, levels=tuple(range(1, N_CODES)), lo=lo, hi=hi,
                                  make_job=lambda x, c=c: job(c, x), read=lambda r, c=c: read(c, r))
              for c in corners]
    staircase.solve(stairs, tol, coarse=coarse)
    out = {}
    for c, st in zip(corners, stairs):
        # map source delays to measured pin-to-pin input times (linear, from all points)
        xs = np.array(sorted(st.points))
        res = runner.run([job(c, x) for x in xs], progress=False)
        pin = np.array([r["tsto"] - r["tsta"] for r in res])
        slope, icpt = np.polyfit(xs, pin, 1)
        trans = {k: slope * v + icpt for k, v in st.transitions().items()}
        brackets = {k: tuple(slope * x + icpt for x in st.bracket(k)) for k in st.levels}
        out[c.name] = {"transitions_s": [trans[k] for k in range(1, N_CODES)], "brackets": brackets,
                       "points": [(slope * x + icpt, st.points[x]) for x in xs],
                       "reversals": st.reversals(), "runs": len(xs)}
    return out


@dataclass
class LevelSearch:
    """Some transitions of one corner, bisected inside a guessed bracket (source delays, s).
    A guess that does not bracket its levels is widened by `widen` on the failing side."""
    corner: kit.Corner
    levels: tuple[int, ...]
    lo: float
    hi: float
    widen: float

    @property
    def key(self) -> str:
        return f"{self.corner.name}:T{'-'.join(map(str, self.levels))}"


def literal_levels(d: Design, searches: list[LevelSearch], tol: float, racing: bool = True,
                   bench: str = "levels", widenings: int = 4, warm: bool = True) -> dict[str, dict]:
    """Chosen transitions by parallel bisection, literally (racing_deck, or the two-period
    point_deck with racing=False), each within its own narrow bracket: the few transitions a
    cross-check needs for a fraction of a whole curve's runs. Returns per search key the
    transitions at the pins {level: s}, the points and the runs."""
    def job(c, x):
        return racing_job(d, c, x, bench, warm) if racing else point_job(d, c, x, bench)

    def read(c, r):
        return racing_code(r, c.vdd) if racing else read_code(r, c.vdd)
    todo = list(searches)
    for _ in range(widenings + 1):
        stairs = [staircase.Staircase(key=s.key, levels=s.levels, lo=s.lo, hi=s.hi,
                                      make_job=lambda x, c=s.corner: job(c, x),
                                      read=lambda r, c=s.corner: read(c, r)) for s in todo]
        staircase.evaluate([(st, x) for st in stairs for x in (st.lo, st.hi)], progress=False)
        bad = []
        for s, st in zip(todo, stairs):
            if st.points[s.lo] >= min(s.levels):
                bad.append(LevelSearch(s.corner, s.levels, s.lo - s.widen, s.hi, s.widen))
            elif st.points[s.hi] < max(s.levels):
                bad.append(LevelSearch(s.corner, s.levels, s.lo, s.hi + s.widen, s.widen))
        if not bad:
            break
        todo = [s for s in todo if s.key not in {b.key for b in bad}] + bad
    else:
        raise TdcError(f"{d.block}: {[b.key for b in bad]} still not bracketed after {widenings} "
                       f"widenings: the guessed transitions are far off, check the composite figures")
    staircase.solve(stairs, tol, progress=False)
    out = {}
    for s, st in zip(todo, stairs):
        xs = np.array(sorted(st.points))
        res = runner.run([job(s.corner, x) for x in xs], progress=False)
        pin = np.array([r["tsto"] - r["tsta"] for r in res])
        slope, icpt = np.polyfit(xs, pin, 1)
        out[s.key] = {"corner": s.corner.name, "levels": list(s.levels),
                      "transitions_s": {k: float(slope * v + icpt) for k, v in st.transitions().items()},
                      "bracket_s": {k: [float(slope * x + icpt) for x in st.bracket(k)] for k in s.levels},
                      "source_to_pin": [float(slope), float(icpt)],
                      "reversals": st.reversals(), "runs": len(xs), "racing": racing, "warm": warm}
    return out


RACING_DECIDE = 2e-9   # racing deck: time left after both lines settle for a flip-flop whose
                       # inputs cross right at its threshold to decide (tau 91 ps at ss_1p08_120:
                       # 1 ns left a delay-line flip-flop at 0.14 V there)


def racing_deck(d: Design, c: kit.Corner, delay: float, warm: bool = False) -> str:
    """One period, both edges launched `delay` apart and left to race down the lines; every
    flip-flop's output read once both lines have settled. The flip-flops decide as in a
    conversion (racing edges, kickback and all), without the decoder and the second period of
    the literal form: a fifth of its cost, the same decisions (docs/tdc_vernier.md).
    `warm`: a warm-up period at the same input first (the point deck's), so the period read is
    not the power-up one. Measured at typical on the delay line: from power-up both T1 and T15
    come 3 ps (0.11 LSB) earlier than in the two-period literal reference, the LSB the same."""
    starts = [T0, T0 + WARMUP] if warm else [T0]
    end = starts[-1] + delay + d.settle + RACING_DECIDE
    h = c.vdd / 2
    n = len(starts)
    m = [f"meas tran tsta when v(start)={h} rise={n}", f"meas tran tsto when v(stop)={h} rise={n}"]
    m += [f"meas tran q{k} find v({'ofs' if k == 0 else f'xdut.t{k}'}) at={end - 20e-12:.6e}"
          for k in range(N_CODES)]
    highs = [WARMUP / 2] * (n - 1) + [delay + d.settle + RACING_DECIDE + 0.1e-9]
    body = _body(d, c, starts, [t + delay for t in starts], highs=highs, decoder=False, merged=True)
    return deck.build(c, body, f"tran 5p {end:.6e} 0 {TMAX}\n" + "\n".join(m),
                      title=f"{d.block} racing edges delay={delay * 1e12:.3f}ps" + (" warm" if warm else ""))


def racing_job(d: Design, c: kit.Corner, delay: float, bench: str = "racing", warm: bool = False) -> runner.Job:
    return runner.Job(d.block, bench, c.name, racing_deck(d, c, delay, warm),
                      ("tsta", "tsto") + tuple(f"q{k}" for k in range(N_CODES)), point=f"d{delay * 1e12:+09.4f}ps")


def racing_code(r: runner.Result, vdd: float) -> int:
    """The code a ones-counting decoder gives: flip-flops 1..15 reading 1 (clean levels only)."""
    bits = []
    for k in range(N_CODES):
        v = r[f"q{k}"]
        if 0.1 * vdd < v < 0.9 * vdd:
            raise TdcError(f"{r.job.deck_path}: flip-flop {k} output at {v:.3f} V")
        bits.append(int(v > vdd / 2))
    return sum(bits[1:])


def literal_sweep(d: Design, c: kit.Corner, lo: float, hi: float, step: float,
                  bench: str = "transfer_sweep") -> tuple[np.ndarray, np.ndarray]:
    xs = np.arange(lo, hi + step / 2, step)
    res = runner.run([point_job(d, c, float(x), bench) for x in xs])
    return np.array([r["tsto"] - r["tsta"] for r in res]), np.array([read_code(r, c.vdd) for r in res])


# ---------------------------------------------------------------------------- composite form
def taps_deck(d: Design, c: kit.Corner, mismatch=False, seed=None, periods: int = 1,
              period: float = PERIOD, decoder: bool = False,
              window: tuple[float, float] | None = None, merged: bool = True,
              options: str = deck.TIMING_OPTIONS) -> str:
    """START edges, then STOP edges late enough that the START edge has crossed every tap
    first; X_k and C_k measured in every period. A single period ends once the STOP edge has
    crossed its line, with both inputs still high: no falling edge is simulated for nothing.
    `window` (START to STOP, STOP to the end) replaces the worst-corner `settle` of both."""
    gap, tail = window or (d.settle, d.settle)
    if periods == 1:
        starts, stops = [T0], [T0 + gap]
        highs = [gap + tail + 0.1e-9]
    else:
        starts = [T0 + i * period for i in range(periods)]
        stops = [t + period / 2 - 0.5e-9 for t in starts]
        highs = [period / 2] * periods
    h = c.vdd / 2
    m = []
    for p in range(periods):
        m += [f"meas tran tsta{p} when v(start)={h} rise={p + 1}",
              f"meas tran tsto{p} when v(stop)={h} rise={p + 1}"]
        for k, ((a, b), ck) in enumerate(zip(d.flop_inputs, d.flop_clocks)):
            m += [f"meas tran x{k}_{p} when v(xdut.{a})=v(xdut.{b}) rise=1 from={starts[p]:.6e}",
                  f"meas tran c{k}_{p} when v(xdut.{ck})={h} rise=1 from={stops[p]:.6e}"]
    end = stops[-1] + tail
    return deck.build(c, _body(d, c, starts, stops, "", highs, decoder, merged=not mismatch and merged),
                      f"tran 5p {end:.6e} 0 {TMAX}\n" + "\n".join(m), title=f"{d.block} tap crossings",
                      mismatch=mismatch, seed=seed if mismatch else None, stdcells=decoder, options=options)


def taps_job(d: Design, c: kit.Corner, bench: str = "taps", seed=None, periods: int = 1,
             period: float = PERIOD, decoder: bool = False, window: tuple[float, float] | None = None,
             merged: bool = True, options: str = deck.TIMING_OPTIONS) -> runner.Job:
    ms = [f"tsta{p}" for p in range(periods)] + [f"tsto{p}" for p in range(periods)]
    ms += [f"{v}{k}_{p}" for p in range(periods) for k in range(N_CODES) for v in ("x", "c")]
    point = "" if seed is None else f"s{seed:04d}"
    return runner.Job(d.block, bench, c.name,
                      taps_deck(d, c, seed is not None, seed, periods, period, decoder, window, merged, options),
                      tuple(ms), point=point)


# ---------------------------------------------------------------------------- noise
def stage_inputs(netlist: Path, nodes) -> dict[str, str]:
    """The input node of the inverter (any `dinv*` cell: a y vdd vss) driving each of `nodes`
    in a block netlist; parallel copies must share their input."""
    drives: dict[str, set] = {}
    for line in Path(netlist).read_text().splitlines():
        tok = line.split()
        if len(tok) == 6 and tok[0].upper().startswith("X") and tok[-1].startswith("dinv"):
            drives.setdefault(tok[2], set()).add(tok[1])
    out = {}
    for n in nodes:
        ins = drives.get(n, set())
        if len(ins) != 1:
            raise ValueError(f"{netlist}: node {n} is driven by {len(ins)} inverter input(s) "
                             f"({', '.join(sorted(ins)) or 'none'}), not one: its noise source "
                             f"cannot follow its stage; fix Design.noisy_nodes or the netlist")
        out[n] = ins.pop()
    return out


def latch_nodes(netlist: Path) -> list[tuple[str, str]]:
    """(q, qb) of every flip-flop (`srff` instance: d db clk q qb vdd vss) in a block netlist."""
    out = []
    for line in Path(netlist).read_text().splitlines():
        tok = line.split()
        if tok and tok[0].upper().startswith("X") and tok[-1] == "srff":
            if len(tok) != 9:
                raise ValueError(f"{netlist}: flip-flop line '{line}' does not have the srff pins "
                                 f"d db clk q qb vdd vss; regenerate the netlist from its netlist.py")
            out.append((tok[4], tok[5]))
    if not out:
        raise ValueError(f"{netlist}: no srff instance found; regenerate it from its netlist.py")
    return out


def noise_deck(d: Design, c: kit.Corner, window: tuple[float, float], nt: float,
               noise_s_i: dict, noise_seed: int, noise_scale: float = 1.0,
               t0: float = T0, options: str = deck.TIMING_OPTIONS) -> str:
    """One conversion (the composite taps run, one period) with a white noise current on every
    delay-stage output (overtake_tdc/jitter.py), time step nt: X_k and C_k of that conversion.

    Each stage's source follows its input voltage (jitter.Modulated with the cell's noise
    table, cells/inverter/noise.py) when `noise_s_i` gives tables, else carries a constant PSD.

    Every flip-flop's SR latch starts in the state a conversion leaves it in (q = 1: START
    passed every tap before STOP), held by `.ic` in the operating point. Without it the
    operating point leaves every latch balanced at mid-rail (0.63 V at typical; `.nodeset`
    lands there too), a state no conversion leaves, which the noise then tips over at a random
    moment. It moves no figure measurably (without noise 0.1 fs at X15; with noise, the same 23
    seeds gave the same T15 spread to 0.1 fs): it is there so that the runs start from a
    defined state."""
    from dataclasses import replace

    from .jitter import Modulated, noise_sources
    gap, tail = window
    starts, stops = [t0], [t0 + gap]
    end = stops[0] + tail
    # a pin of the block is the bench's net of the same name (XDUT in _body), anything else is inside
    pins = set(tdc.PINS.split())
    node = lambda n: n if n in pins else f"xdut.{n}"
    inputs = stage_inputs(d.netlist, [n for n, _ in d.noisy_nodes])
    srcs = []
    for n, cell in d.noisy_nodes:
        p = noise_s_i[cell]
        srcs.append((node(n), replace(p, input=node(inputs[n])) if isinstance(p, Modulated) else p))
    extra = noise_sources("noise", srcs, nt, end, noise_seed, noise_scale)
    h = c.vdd / 2
    m = [f"meas tran tsta0 when v(start)={h} rise=1", f"meas tran tsto0 when v(stop)={h} rise=1"]
    for k, ((a, b), ck) in enumerate(zip(d.flop_inputs, d.flop_clocks)):
        m += [f"meas tran x{k}_0 when v(xdut.{a})=v(xdut.{b}) rise=1 from={starts[0]:.6e}",
              f"meas tran c{k}_0 when v(xdut.{ck})={h} rise=1 from={stops[0]:.6e}"]
    extra += "\n" + "\n".join(f".ic v({node(q)})={c.vdd} v({node(qb)})=0" for q, qb in latch_nodes(d.netlist))
    body = _body(d, c, starts, stops, extra, [gap + tail + 0.1e-9], decoder=False, merged=True)
    return deck.build(c, body, f"tran {nt:.3e} {end:.6e} 0 {nt:.3e}\n" + "\n".join(m),
                      title=f"{d.block} tap crossings with noise", options=options)


def noise_job(d: Design, c: kit.Corner, window: tuple[float, float], nt: float,
              noise_s_i: dict, noise_seed: int, noise_scale: float = 1.0,
              t0: float = T0, options: str = deck.TIMING_OPTIONS, bench: str = "jitter") -> runner.Job:
    ms = ("tsta0", "tsto0") + tuple(f"{v}{k}_0" for k in range(N_CODES) for v in ("x", "c"))
    point = f"n{noise_seed:04d}" + ("" if noise_scale == 1 else f"_x{noise_scale:g}")
    return runner.Job(d.block, bench, c.name,
                      noise_deck(d, c, window, nt, noise_s_i, noise_seed, noise_scale, t0, options),
                      ms, point=point)


def tap_times(r: runner.Result, period: int = 0) -> tuple[np.ndarray, np.ndarray]:
    """X_k (input crossing after the START pin) and C_k (clock after the STOP pin), seconds."""
    x = np.array([r[f"x{k}_{period}"] for k in range(N_CODES)]) - r[f"tsta{period}"]
    ck = np.array([r[f"c{k}_{period}"] for k in range(N_CODES)]) - r[f"tsto{period}"]
    return x, ck


def composite_transitions(x: np.ndarray, ck: np.ndarray, phi: np.ndarray | float) -> np.ndarray:
    """T_k = X_k - C_k + phi_k for the flops 1..15 (flop 0 is the offset flop)."""
    t = x - ck + phi
    return t[1:]


def figures(transitions_s, ofs_transition_s: float | None = None) -> dict:
    """The spec's figures from the 15 transitions (and the offset flop's own transition)."""
    f = measure.from_transitions(np.asarray(transitions_s) * 1e12).as_dict()
    f["monotonic"] = bool(np.all(np.diff(transitions_s) >= 0)) and f["monotonic"]
    if ofs_transition_s is not None:
        f["ofs_transition_ps"] = float(ofs_transition_s * 1e12)
    return f


# ---------------------------------------------------------------------------- other benches
READ_STEP = 50e-12     # the conversion deck's literal reads of the output bits, every 50 ps
READ_SPAN = 5e-9       # ... from the STOP edge to the end of the conversion-time limit


def conversion_deck(d: Design, c: kit.Corner, delay_from: float, delay_to: float, full: int = 2,
                    delays: list[float] | None = None, lead: int = 0) -> str:
    """A warm-up period at one code, then full periods at another (or at `delays`, one per
    period): every bit that differs must settle after the second STOP edge -- the conversion
    time is that edge (at the pin) to the last bit within 10 % of its final rail -- and the
    DUT's supply current averaged over the full periods gives the power at a 100 MHz
    conversion rate (`qlast`: the charge of the last period alone). The output bits are also
    read every READ_STEP after the second STOP edge: the literal code against which the
    conversion time is checked (overtake_tdc/tdc_crosscheck.py).

    `lead` full periods at `delay_from` come between the warm-up and the measured periods, so
    that the first code is one of a settled period: the power-up period is not (at
    sf_1p08_m40 it gave the Vernier code 8 for an input in the middle of code 7). Every
    figure then refers to the first measured period ("the second STOP edge" above counts
    the lead periods out)."""
    delays = [delay_from] * lead + (list(delays) if delays is not None else [delay_to] * full)
    full = len(delays) - lead
    starts = [T0] + [T0 + WARMUP + i * PERIOD for i in range(lead + full)]
    stops = [starts[0] + delay_from] + [t + dl for t, dl in zip(starts[1:], delays)]
    highs = [WARMUP / 2] + [PERIOD / 2] * (lead + full)
    t_start, t_stop = starts[1 + lead], stops[1 + lead]        # the first measured period
    h, lo, hi = c.vdd / 2, 0.1 * c.vdd, 0.9 * c.vdd
    t_read = t_stop + READ_LATE
    m = [f"meas tran tsto when v(stop)={h} rise={2 + lead}",
         f"meas tran idut avg i(vdut) from={t_start:.6e} to={t_start + full * PERIOD:.6e}",
         f"meas tran qlast integ i(vdut) from={starts[-1]:.6e} to={starts[-1] + PERIOD:.6e}"]
    for b in ("q0", "q1", "q2", "q3"):
        m += [f"meas tran {b}_hi when v({b})={hi} cross=LAST to={t_read:.6e}",
              f"meas tran {b}_lo when v({b})={lo} cross=LAST to={t_read:.6e}",
              f"meas tran {b}_end find v({b}) at={t_read:.6e}"]
        m += [f"meas tran {b}_r{i} find v({b}) at={t_stop + i * READ_STEP:.6e}" for i in range(_N_READS)]
    end = max(t_start + full * PERIOD, t_read + 0.05e-9)
    cmds = f"tran 5p {end:.6e} 0 {TMAX}\n" + "\n".join(m)
    return deck.build(c, _body(d, c, starts, stops, highs=highs, merged=True), cmds,
                      title=f"{d.block} conversion and power",
                      stdcells=True)


_N_READS = int(round(READ_SPAN / READ_STEP)) + 1


def conversion_job(d: Design, c: kit.Corner, delay_from: float, delay_to: float, full: int = 2,
                   delays: list[float] | None = None, bench: str = "conversion", lead: int = 0) -> runner.Job:
    opt = tuple(f"{b}_{s}" for b in ("q0", "q1", "q2", "q3") for s in ("hi", "lo"))
    reads = tuple(f"{b}_r{i}" for b in ("q0", "q1", "q2", "q3") for i in range(_N_READS))
    tag = (f"{delay_from * 1e12:+.0f}_{delay_to * 1e12:+.0f}ps_{full}" if delays is None else
           f"{delay_from * 1e12:+.0f}_" + "_".join(f"{x * 1e12:+.0f}" for x in delays) + "ps")
    tag += f"_lead{lead}" if lead else ""
    return runner.Job(d.block, bench, c.name, conversion_deck(d, c, delay_from, delay_to, full, delays, lead),
                      ("tsto", "idut", "qlast") + tuple(f"{b}_end" for b in ("q0", "q1", "q2", "q3")) + reads,
                      point=tag, optional=opt)


def literal_reads(r: runner.Result, vdd: float, delay_to: float, lead: int = 0) -> list[tuple[float, int | None]]:
    """The code read every READ_STEP after the measured STOP source edge (at T0 + WARMUP +
    `lead` periods + `delay_to`), as (seconds after the STOP pin edge, code); None where a bit
    is not within 10 % of a rail."""
    t0 = T0 + WARMUP + lead * PERIOD + delay_to - r["tsto"]
    out = []
    for i in range(_N_READS):
        v = [r[f"{b}_r{i}"] for b in ("q0", "q1", "q2", "q3")]
        clean = all(x < 0.1 * vdd or x > 0.9 * vdd for x in v)
        code = sum(int(x > vdd / 2) << k for k, x in enumerate(v)) if clean else None
        out.append((t0 + i * READ_STEP, code))
    return out


def conversion_time(r: runner.Result, vdd: float) -> float:
    """Seconds from the second STOP pin edge to the last bit settling. A conversion in which no
    bit moved after that edge measures nothing: an error naming the deck, never 0."""
    last = None
    for b in ("q0", "q1", "q2", "q3"):
        key = f"{b}_hi" if r[f"{b}_end"] > vdd / 2 else f"{b}_lo"
        t = r.values.get(key)
        if t is not None and t > r["tsto"]:
            last = max(last or 0.0, t - r["tsto"])
    if last is None:
        raise TdcError(f"{r.job.deck_path}: no output bit settled after the STOP edge at "
                       f"{r['tsto']:.4e} s: the conversion bench measured no conversion")
    return last


def read_check(reads: list[tuple[float, int | None]], t: float, want: int) -> dict:
    """A conversion time `t` (s after the STOP pin edge) against the literal reads of the code
    (literal_reads): every read after it must be the final code `want`, and the read just
    before it (the one within a step) must not be -- up to `t` the last bit is still on its
    way (off its rail or at the other), so a time late by a step or more, early, off by a
    factor of two or taken from the wrong STOP edge fails. (A read a whole step earlier may
    already show the final code: a decoder output that glitches after settling, 30 ps wide
    on the Vernier's 15->0 at sf_1p08_m40, ends between two reads.)"""
    after = [c for s, c in reads if s > t]
    before = [c for s, c in reads if t - READ_STEP < s <= t]
    return {"conversion_ns": t * 1e9, "want": want,
            "after_final": bool(after) and all(c == want for c in after),
            "before_not_final": bool(before) and before[-1] != want}


def conversion_check(r: runner.Result, vdd: float, delay_to: float, want: int, lead: int = 0) -> dict:
    """read_check of the conversion time this run reports."""
    return read_check(literal_reads(r, vdd, delay_to, lead), conversion_time(r, vdd), want)
