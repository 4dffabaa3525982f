"""Input sequences for the transistor-level benches: words in time slots, as PWL sources.

Single-input steps (clean word -> bubble -> clean word ...) give each input's capacitance and
delay in many states; the tour of all ordered pairs of clean codes gives the multi-input steps
a real TDC produces from one period to the next (e.g. code 0 -> 15 switches 15 inputs).
"""
from __future__ import annotations

from functools import lru_cache

from . import coverage, rule

TRISE = 40e-12  # input edge, 0-100 %: an SR latch output driving a few cell inputs


def around_clean(patterns: list[tuple[int, int]]) -> list[int]:
    """Each bubble entered from and left to its own clean word: source, p1, source, p2, ..."""
    seq: list[int] = []
    for word, source in patterns:
        seq += [source, word]
    return seq


def clean_tour() -> list[int]:
    """Eulerian circuit through every ordered pair of the 17 clean words (272 steps)."""
    words = [w for w, _ in rule.clean_words()]
    n = len(words)
    # Hierholzer on the complete digraph: every vertex has in = out degree = n - 1.
    unused = {v: [u for u in range(n) if u != v] for v in range(n)}
    stack, path = [0], []
    while stack:
        v = stack[-1]
        if unused[v]:
            stack.append(unused[v].pop())
        else:
            path.append(stack.pop())
    return [words[v] for v in reversed(path)]


def grouped(patterns: list[tuple[int, int]]) -> list[int]:
    """Each source clean word followed by all its bubbles (steps of one to four inputs)."""
    seq: list[int] = []
    for word, source in patterns:
        if not seq or source != last_source:
            seq.append(source)
            last_source = source
        seq.append(word)
    return seq


def zigzag() -> list[int]:
    """The 17 clean words in an order of large steps: empty, 15, 0, 14, 1, 13, ..."""
    clean = [w for w, _ in rule.clean_words()[1:]]
    order = [0]
    for k in range(8):
        order += [clean[15 - k], clean[k]]
    return order


@lru_cache(maxsize=None)
def short_set() -> tuple[int, ...]:
    """CI sequence: the clean words, each followed by the bubbles the coverage cover picked
    from it, then the slowest steps the long form found (SLOW_STEPS)."""
    bubbles = rule.single_flips() + rule.swaps() + rule.double_flips()
    source = {}
    for w, s in bubbles:
        source.setdefault(w, s)
    clean = zigzag()
    picked = coverage.greedy_cover(list(source), must=clean)
    # combinations no bubble reaches (none for the present netlist): any word that applies
    # them, so the short form always shows every cell every combination it can meet
    rest = coverage.greedy_cover(list(range(1 << rule.NBITS)), must=picked)[len(picked):]
    seq: list[int] = []
    for c in clean:
        seq.append(c)
        seq += [w for w in picked[len(clean):] if source[w] == c]
    seq += rest
    for a, b in SLOW_STEPS:
        seq += [a, b]
    return tuple(seq)


# Slowest steps (previous word, word) found by the long form at the ci corners; the short
# form replays them so its delay figure is the long form's worst case, not a lucky sample.
# (t0..t15 first -> second; 884 / 880 ps at tt, 1384 / 1379 ps at ss_1p08_120; the third is
# the slowest at sf_1p08_m40, 1070 ps)
SLOW_STEPS: list[tuple[int, int]] = [
    (0b0000000000001110, 0b0000000000010110),  # 0111000.. -> 0110100..
    (0b0000000000000011, 0b0000000000010011),  # 1100000.. -> 1100100..
    (0b0001111111111111, 0b0001111111101111),  # 1111111111111000 -> 1111011111111000
]


def sequences(form: str) -> dict[str, list[int]]:
    """Named slot sequences. 'ci': short_set(). 'long': the clean tour, every single flip
    entered from and left to its clean word, every swap, double flips within 3 stages of
    the edge (all 2040 double flips are proven on the logic model only)."""
    if form == "ci":
        return {"cover": list(short_set())}
    if form == "long":
        return {
            "tour": clean_tour(),
            "flips": around_clean(rule.single_flips()),
            "swaps": around_clean(rule.swaps()),
            "doubles": grouped(rule.double_flips(window=3)),
        }
    raise ValueError(f"unknown form {form!r}: use 'ci' or 'long'")


def pwl_sources(words: list[int], slot: float, vdd: float) -> str:
    """One PWL voltage source per input t0..t15 (named Vt<k>) that plays the words slot by slot."""
    lines = []
    for k in range(rule.NBITS):
        bits = [(w >> k) & 1 for w in words]
        pts = [(0.0, bits[0])]
        for i in range(1, len(bits)):
            if bits[i] != bits[i - 1]:
                pts += [(i * slot, bits[i - 1]), (i * slot + TRISE, bits[i])]
        pairs = [f"{t:.6g} {v * vdd:g}" for t, v in pts]
        rows = [" ".join(pairs[i:i + 8]) for i in range(0, len(pairs), 8)]
        lines.append(f"Vt{k} t{k} 0 PWL(" + "\n+ ".join(rows) + ")")
    return "\n".join(lines)
