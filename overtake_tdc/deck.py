"""Writing ngspice decks the same way for every bench.

A deck is the kit header for one corner (model section, supply, temperature, tolerances),
the bench's netlist body, and a ``.control`` block with its analyses and measurements.
"""
from __future__ import annotations

import re
from pathlib import Path

from . import kit

# Default tolerances are too loose for sub-ps timing (the kit notes: 3 ps error at a 740 ps
# tap with defaults); reltol=1e-4 with trtol=1 came within 0.6 ps of a 1 ps-step reference.
TIMING_OPTIONS = ".options reltol=1e-4 trtol=1"


def header(corner: kit.Corner, *, title: str, mismatch: bool = False,
           stdcells: bool = False, options: str = TIMING_OPTIONS) -> str:
    lines = [
        f"* {title} @ {corner.name}{' (mismatch)' if mismatch else ''}",
        corner.lib_line(mismatch),
    ]
    if stdcells:
        lines.append(f'.include "{kit.stdcell_spice()}"')
    lines += [
        f".param vdd={corner.vdd}",
        f".temp {corner.temp}",
        options,
    ]
    return "\n".join(lines) + "\n"


def include(path: Path | str) -> str:
    return f'.include "{Path(path).resolve()}"\n'


def control(commands: str, *, seed: int | None = None) -> str:
    """Control block. With mismatch, ``setseed`` then ``reset`` before the analysis (the kit notes:
    without the reset the first run is unseeded; ``.options seed`` re-seeds every reset)."""
    pre = ["set num_threads=1"]
    if seed is not None:
        pre += [f"setseed {int(seed)}", "reset"]
    body = "\n".join(pre) + "\n" + commands.strip() + "\n"
    return ".control\n" + body + ".endc\n.end\n"


_VECTOR = re.compile(r"\b([vi])\(([^()]+)\)", re.I)
# control commands of a deck whose vectors `saves` may restrict: one transient and its measures
_SAVE_SAFE = {"tran", "meas", "let", "set", "setseed", "reset", "echo", "rusage"}


def saves(commands: str) -> str:
    """A `.save` line naming every node voltage and source current the control block reads,
    for a deck that runs one transient and measures it: ngspice then keeps those vectors only,
    not every node of the circuit, and takes the same steps (the same measurements to the last
    digit, 6.7 % less CPU on a Vernier Monte Carlo deck: docs/ci-speed.md). Empty for any
    other deck (another analysis, or commands that may read any vector)."""
    lines = [l.strip() for l in commands.strip().splitlines() if l.strip() and not l.strip().startswith("*")]
    words = {l.split()[0].lower() for l in lines}
    if "tran" not in words or not words <= _SAVE_SAFE:
        return ""
    vecs = []
    for kind, args in _VECTOR.findall("\n".join(l for l in lines if l.split()[0].lower() in ("meas", "let"))):
        vecs += [f"{kind.lower()}({a.strip()})" for a in args.split(",")]
    return (".save " + " ".join(dict.fromkeys(vecs)) + "\n") if vecs else ""


def build(corner: kit.Corner, body: str, commands: str, *, title: str,
          mismatch: bool = False, seed: int | None = None, stdcells: bool = False,
          options: str = TIMING_OPTIONS) -> str:
    """`seed` fixes ngspice's random generator: mismatch draws and trnoise sequences alike."""
    if mismatch and seed is None:
        raise ValueError(f"{title}: a mismatch deck needs a fixed seed (else runs are unrepeatable)")
    return (header(corner, title=title, mismatch=mismatch, stdcells=stdcells, options=options)
            + body.strip() + "\n" + saves(commands) + control(commands, seed=seed))
