"""Logic model of the decoder netlist and the exhaustive proof that it follows the rule."""
from __future__ import annotations

from pathlib import Path

import numpy as np

from . import gates, rule

NETLIST = Path(__file__).resolve().parent / "therm2bin.sp"
SUBCKT = "therm2bin"
INPUTS = tuple(f"t{k}" for k in range(16))
OUTPUTS = tuple(f"b{k}" for k in range(4))
PORTS = list(INPUTS + OUTPUTS + ("vdd", "vss"))


def netlist_codes(words, path: Path = NETLIST) -> np.ndarray:
    """Binary code the netlist's gates produce for each 16-bit word."""
    ports, _ = gates.parse(path, SUBCKT)
    if ports != PORTS:
        raise gates.NetlistError(f"{path}: ports {ports}, expected {PORTS}")
    w = np.asarray(words, dtype=np.uint32)
    nets = gates.evaluate(path, SUBCKT, {t: (w >> k) & 1 for k, t in enumerate(INPUTS)})
    return sum(nets[b].astype(np.uint8) << k for k, b in enumerate(OUTPUTS)).astype(np.uint8)


def prove(path: Path = NETLIST) -> dict:
    """Gate model against the rule on all 65536 words, and the rule's bubble bounds."""
    got = netlist_codes(rule.ALL, path)
    want = rule.code(rule.ALL)
    bad = np.flatnonzero(got != want)
    return {
        "words_checked": int(rule.ALL.size),
        "mismatches": int(bad.size),
        "first_mismatch": None if not bad.size else f"{int(bad[0]):016b}"[::-1],  # t0 first
        "clean_error": rule.worst_error([(w, w) for w, _ in rule.clean_words()]),
        "swap_error": rule.worst_error(rule.swaps()),
        "single_flip_error": rule.worst_error(rule.single_flips()),
        "double_flip_error": rule.worst_error(rule.double_flips()),
        "lipschitz_one": rule.lipschitz_one(),
    }


def as_bits(word: int) -> str:
    """t0..t15 as a string, t0 first (reads like the line)."""
    return "".join(str((word >> k) & 1) for k in range(16))
