"""Writing ngspice decks the same way for every bench.

A deck is the kit header for one corner (model section, supply, temperature, tolerances),
the bench's netlist body, and a ``.control`` block with its analyses and measurements.
"""
from __future__ import annotations

from pathlib import Path

from . import kit

# Default tolerances are too loose for sub-ps timing (kit-notes.md: 3 ps error at a 740 ps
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
    """Control block. With mismatch, ``setseed`` then ``reset`` before the analysis (kit-notes:
    without the reset the first run is unseeded; ``.options seed`` re-seeds every reset)."""
    pre = ["set num_threads=1"]
    if seed is not None:
        pre += [f"setseed {int(seed)}", "reset"]
    body = "\n".join(pre) + "\n" + commands.strip() + "\n"
    return ".control\n" + body + ".endc\n.end\n"


def build(corner: kit.Corner, body: str, commands: str, *, title: str,
          mismatch: bool = False, seed: int | None = None, stdcells: bool = False,
          options: str = TIMING_OPTIONS) -> str:
    """`seed` fixes ngspice's random generator: mismatch draws and trnoise sequences alike."""
    if mismatch and seed is None:
        raise ValueError(f"{title}: a mismatch deck needs a fixed seed (else runs are unrepeatable)")
    return (header(corner, title=title, mismatch=mismatch, stdcells=stdcells, options=options)
            + body.strip() + "\n" + control(commands, seed=seed))
