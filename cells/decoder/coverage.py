"""Choosing a short transistor-level pattern set that still exercises every cell fully.

The gate model is proven equal to the rule on all 65536 words, so what a transistor-level
bench adds is that each kit cell, at each corner, produces the right rail level for every
input combination it meets. A pattern set that shows every cell instance every input
combination it can meet among the bubble patterns therefore checks the netlist as well as
all of them; any wrong cell function (a planted fault) shows up on at least one pattern.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from . import gates, model

SUPPLY = set(gates.SUPPLY_PINS)


def combos(words: list[int], path: Path = model.NETLIST) -> list[set[tuple[str, int]]]:
    """For each word: the set of (instance, input combination) it applies."""
    w = np.asarray(words, dtype=np.uint32)
    nets = gates.evaluate(path, model.SUBCKT, {t: (w >> k) & 1 for k, t in enumerate(model.INPUTS)})
    _, insts = gates.parse(path, model.SUBCKT)
    per = [set() for _ in words]
    for inst, cell, conn in insts:
        out_pin = gates.FUNCS[cell][0]
        ins = [conn[p] for p in sorted(conn) if p not in SUPPLY and p != out_pin]
        code = sum(nets[n].astype(np.int64) << i for i, n in enumerate(ins))
        for j, c in enumerate(code):
            per[j].add((inst, int(c)))
    return per


def greedy_cover(words: list[int], must: list[int] = (), path: Path = model.NETLIST) -> list[int]:
    """Words from `words` (after the `must` ones) until every reachable combination is applied."""
    sets = combos(list(must) + list(words), path)
    covered = set().union(*sets[:len(must)]) if must else set()
    universe = set().union(*sets)
    chosen = list(must)
    pool = list(zip(words, sets[len(must):]))
    while covered != universe:
        word, s = max(pool, key=lambda p: len(p[1] - covered))
        chosen.append(word)
        covered |= s
    return chosen
