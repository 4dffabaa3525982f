"""The inverters' stage delays against the first milestone's hand model (issue 14).

The datasheet's table (README.md, `bench.delays`: tpHL and tpLH of one stage in a chain of the
same cell, fan-out 1, no wire) is held, edge by edge, against `sizing.delay_model.line_stage`
for the same cell (`units` unit devices of 1/1.4 um, loaded by the next stage and nothing else).

Two comparisons, each a function that returns the list of what disagrees (empty: agrees):

* `edge_errors`: each edge within TOL_EDGE of the hand model's same edge. A factor of 2 on
  any figure is far outside.
* `skew_errors`: which edge is the longer, ln(tpHL/tpLH), must have the hand model's sign
  wherever the table's two edges differ by more than SKEW_FLOOR; and the asymmetry the
  process corner adds (the same at the corner minus at typical) must have the hand model's
  sign and size within a factor SKEW_FACTOR wherever either exceeds SKEW_FLOOR. At sf (slow
  NMOS) tpHL is 12 % longer than tpLH, at fs 8 % shorter; a table with the two edges swapped
  at either corner turns both around. At tt, ss and ff the two edges agree within 1.3 % in
  simulation: a swap there moves no figure by more than the hand model can resolve, and is
  not caught (nor does it matter). The hand model before issue 14 put tpHL below tpLH at sf
  and fails the first part.
"""
from __future__ import annotations

import math

from overtake_tdc import kit
from sizing import delay_model, tdc_sizing

from . import bench

# The hand model must be within 25 % of simulation at its known points (spec gate
# milestone1.delay_model_error). Per edge it is: tpHL +3..+6 %, tpLH +13..+17 % (it hands both
# edges the mean of the two output transitions). A doubled or halved figure is 50-100 % off.
TOL_EDGE = 0.25
# ln(tpHL/tpLH) moves by 0.003-0.02 between tt, ss and ff in simulation and by up to 0.02 in
# the hand model: below 0.03 neither tells a sign. sf and fs move it by 0.13 and -0.07.
SKEW_FLOOR = 0.03
# The hand model's process skew is 1.3x the simulated one at sf and fs (it exaggerates the
# n/p imbalance a little); a factor of 2 leaves room and still needs the same sign.
SKEW_FACTOR = 2.0


def hand_delays(corners, cell: str) -> dict[str, dict[str, float]]:
    """corner -> {tphl, tplh} in ps of the hand model for `cell` (dinv6, dinv14, dinv_unit)."""
    units = {"dinv_unit": 1, "dinv6": 6, "dinv14": 14}[cell]
    inv = tdc_sizing.unit_inverter(units)
    out = {}
    for c in corners:
        s = delay_model.line_stage(c, inv)
        out[c.name] = {"tphl": float(s.tphl * 1e12), "tplh": float(s.tplh * 1e12)}
    return out


def edge_errors(measured: dict, hand: dict, tol: float = TOL_EDGE) -> list[str]:
    """Each corner's tpHL and tpLH (ps) within `tol` (relative) of the hand model's same edge."""
    bad = []
    for corner, m in measured.items():
        for edge in ("tphl", "tplh"):
            err = m[edge] / hand[corner][edge] - 1
            if not abs(err) <= tol:
                bad.append(f"{corner} {edge}: measured {m[edge]:.2f} ps, hand {hand[corner][edge]:.2f} ps "
                           f"({100 * err:+.0f} %, allowed +-{100 * tol:.0f} %)")
    return bad


def process_skew(delays: dict, typical: str = kit.TYPICAL[0].name) -> dict[str, float]:
    """corner -> ln(tpHL/tpLH) at the corner minus the same at typical."""
    base = skew(delays[typical])
    return {c: skew(d) - base for c, d in delays.items() if c != typical}


def skew(d: dict) -> float:
    """ln(tpHL/tpLH): positive when the falling output edge is the longer."""
    if not (d["tphl"] > 0 and d["tplh"] > 0):
        raise ValueError(f"stage delays must be positive: {d}")
    return math.log(d["tphl"] / d["tplh"])


def skew_errors(measured: dict, hand: dict, floor: float = SKEW_FLOOR, factor: float = SKEW_FACTOR) -> list[str]:
    """Which edge is longer, and the process skew, against the hand model (module docstring)."""
    bad = []
    for c, d in measured.items():
        m, h = skew(d), skew(hand[c])
        if abs(m) >= floor and m * h <= 0:
            bad.append(f"{c}: tpHL - tpLH is {d['tphl'] - d['tplh']:+.2f} ps in the table, "
                       f"{hand[c]['tphl'] - hand[c]['tplh']:+.2f} ps in the hand model (opposite signs)")
    pm, ph = process_skew(measured), process_skew(hand)
    for c in pm:
        m, h = pm[c], ph[c]
        if max(abs(m), abs(h)) < floor:
            continue
        if m * h <= 0 or not (1 / factor <= m / h <= factor):
            bad.append(f"{c}: ln(tpHL/tpLH) moves by {m:+.3f} from typical in the table, by {h:+.3f} in "
                       f"the hand model (same sign and within {factor:g}x needed)")
    return bad


def check(measured: dict, cell: str) -> dict:
    """Both comparisons for one cell's table; the hand figures and the errors found."""
    hand = hand_delays([kit.corner(c) for c in measured], cell)
    return {"hand": hand, "edge_errors": edge_errors(measured, hand), "skew_errors": skew_errors(measured, hand)}


def table_from_readme(path=bench.HERE / "README.md") -> dict[str, dict[str, dict[str, float]]]:
    """cell -> corner -> {tphl, tplh}: the stage delays as the datasheet prints them."""
    from overtake_tdc import report
    out: dict = {}
    for row in report.read_table(path, "corner"):
        if "dinv6 tpHL" not in row:
            continue
        for cell in ("dinv6", "dinv14"):
            out.setdefault(cell, {})[row["corner"]] = {"tphl": float(row[f"{cell} tpHL"]),
                                                      "tplh": float(row[f"{cell} tpLH"])}
    if not out:
        raise ValueError(f"{path}: no stage-delay table (columns 'dinv6 tpHL' ...): run "
                         f"`python -m cells.inverter.characterise`")
    return out
