"""Measured figures on disk: build/results/<block>/<bench>/<corner>.json.

A Monte Carlo run is stored as mc_<corner>.json with {"seed0": .., "samples": [{...}, ...]}.
Benches write here; the checker and the reports only read.
"""
from __future__ import annotations

import json
import math
from pathlib import Path

from . import runner


def results_dir() -> Path:
    return runner.BUILD / "results"


def path(block: str, bench: str, corner: str, mc: bool = False) -> Path:
    return results_dir() / block / bench / (f"mc_{corner}.json" if mc else f"{corner}.json")


def _clean(d: dict) -> dict:
    for k, v in d.items():
        if isinstance(v, float) and not math.isfinite(v):
            raise ValueError(f"figure {k} is {v}: a bench must fail, not store a non-number")
    return d


def _write(p: Path, data) -> Path:
    """Whole or not at all: test workers may write and read the same figures at once."""
    return runner.write_whole(p, json.dumps(data, indent=1))


def write(block: str, bench: str, corner: str, figures: dict) -> Path:
    return _write(path(block, bench, corner), _clean(dict(figures)))


def write_mc(block: str, bench: str, corner: str, samples: list[dict], seed0: int) -> Path:
    return _write(path(block, bench, corner, mc=True),
                  {"seed0": seed0, "samples": [_clean(dict(s)) for s in samples]})


def read(block: str, bench: str, corner: str, mc: bool = False) -> dict | None:
    p = path(block, bench, corner, mc)
    if not p.is_file():
        return None
    return json.loads(p.read_text())
