"""The decoding rule and the bubble patterns it is held to.

A word is a 16-bit integer, bit k = t_k (t0 = offset flop, t1..t15 = line stages).
Rule: code = popcount(t2..t15) + (t0 AND t1).  Each input bit enters exactly one term of a
sum and each term moves by at most one when that bit flips, so ANY single flipped bit moves
the code by at most one LSB, from any word (not only from clean ones); d flips by at most d.
"""
from __future__ import annotations

import numpy as np

NBITS = 16
ALL = np.arange(1 << NBITS, dtype=np.uint32)


def code(words) -> np.ndarray:
    """Code of each word under the rule (vectorised; accepts an int or an array)."""
    w = np.asarray(words, dtype=np.uint32)
    upper = w >> 2
    count = np.zeros_like(w)
    for k in range(NBITS - 2):
        count += (upper >> k) & 1
    return (count + ((w & 1) & ((w >> 1) & 1))).astype(np.uint8)


def clean_words() -> list[tuple[int, int]]:
    """(word, code): code k has t0..tk = 1; plus the all-zero word (start never arrived), code 0."""
    return [(0, 0)] + [((1 << (k + 1)) - 1, k) for k in range(16)]


# Bubble patterns are (word, source): the clean word the bubble was made from; its code is
# what the word should read as, within the bound the rule claims.
def clean_code(source: int) -> int:
    return max(bin(source).count("1") - 1, 0)


def single_flips() -> list[tuple[int, int]]:
    """Every clean word with exactly one of its 16 bits inverted (17 x 16 = 272 patterns)."""
    return [(w ^ (1 << j), w) for w, _ in clean_words() for j in range(NBITS)]


def swaps() -> list[tuple[int, int]]:
    """Swap bubble: the last 1 and the first 0 of clean code k (k = 0..14) exchanged, e.g.
    t0..t15 = 1110100.. for code 3. A ones-counter keeps the exact code."""
    out = []
    for w, c in clean_words()[1:16]:
        out.append((w ^ (1 << c) ^ (1 << (c + 1)), w))
    return out


def double_flips(window: int | None = None) -> list[tuple[int, int]]:
    """Clean words with two bits inverted. window=None: all 120 pairs per clean word (2040);
    window=n: both bits within n stages of the clean word's edge (where real bubbles occur)."""
    out = []
    for w, c in clean_words():
        edge = c if w else -1
        for i in range(NBITS):
            for j in range(i + 1, NBITS):
                if window is None or (abs(i - edge) <= window and abs(j - edge) <= window):
                    out.append((w ^ (1 << i) ^ (1 << j), w))
    return out


def worst_error(patterns: list[tuple[int, int]]) -> int:
    """Largest |rule code - clean code of the source| over (word, source) pairs."""
    if not patterns:
        return 0
    w = np.array([p[0] for p in patterns], dtype=np.uint32)
    c = np.array([clean_code(p[1]) for p in patterns], dtype=np.int32)
    return int(np.max(np.abs(code(w).astype(np.int32) - c)))


def lipschitz_one() -> bool:
    """True if flipping any one bit of any of the 65536 words moves the code by at most one."""
    base = code(ALL).astype(np.int16)
    return all(np.max(np.abs(code(ALL ^ (1 << j)).astype(np.int16) - base)) <= 1
               for j in range(NBITS))
