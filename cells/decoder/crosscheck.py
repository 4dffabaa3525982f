"""The decoder's delay against the kit's own Liberty timing of its cells (issue 14).

The datasheet's worst delay (README.md, `bench.figures`: from an input's 50 % point to the
last moment any output enters its final 10 %-of-rail band, over the short form's steps) is
held against a static timing sum: the Liberty NLDM delay of every cell along the longest
path of `therm2bin.sp`, each looked up at the slew its driver hands it and the load its net
carries (the input pins it drives, and the bench's `sg13g2_inv_1` on each output; no wire,
as in the bench), from an input edge like the bench's (40 ps, 0-100 %). The latest of the
rising and falling arrivals is carried per net, each arc's worst `when` condition is taken,
and the output's last 40 % of swing (50 % -> 90 %) is added from its Liberty slew as a linear
edge, so the sum measures what the bench measures.

The sum is an upper bound of what one step can take (it assumes every cell on the path
switches, and switches the slow way) while the bench's worst step is a real one; glitches
settle by the latest arrival, so they cannot make a step slower than the sum.
"""
from __future__ import annotations

from dataclasses import dataclass

from overtake_tdc import kit, liberty

from . import gates, model, stimulus

OUTPUT_LOAD_CELL = ("sg13g2_inv_1", "A")   # what the bench hangs on each output (bench.DUT)
SETTLE_FRACTION = 0.4                      # 50 % -> 90 % of the swing, the bench's end point

# The bench's worst step must lie between these fractions of the timing sum. Measured: 0.956
# to 0.968 at all three corners, short and long form alike (the slowest steps sensitise the
# whole 9-cell path; the sum takes every arc's worst `when` condition, so it is a little
# long). Above 1: the transistor-level cells are not the Liberty ones to the last ps (the
# views are at 25 / 125 C against 27 / 120 C). Below 0.8: a step set that no longer reaches
# the longest path. Outside: a factor of 2 either way, the fastest step reported as the
# slowest (0.1-0.3), and another corner's figure (0.40-0.63 or 1.45-2.3).
RATIO_MIN = 0.8
RATIO_MAX = 1.1


class CrossCheckError(AssertionError):
    """A figure and its cross-check disagree beyond the stated tolerance."""


@dataclass
class Timing:
    corner: str
    liberty: str
    worst_s: float        # the sum to the output's 90 % point, worst output and edge
    path: list[str]       # net names from input to output, with the edge of each
    levels: int
    outputs: dict[str, float]   # each output's latest 90 % point (s)


def _edges(sense: str, out_edge: str) -> tuple[str, ...]:
    if sense == "positive_unate":
        return (out_edge,)
    if sense == "negative_unate":
        return ("fall" if out_edge == "rise" else "rise",)
    return ("rise", "fall")


def static_timing(corner_name: str, netlist=model.NETLIST, input_ramp_s: float = stimulus.TRISE) -> Timing:
    """Longest arrival over the decoder's outputs at one corner with a Liberty view."""
    lib = liberty.load(kit.stdcell_liberty(corner_name))
    _, insts = gates.parse(netlist, model.SUBCKT)
    load: dict[str, float] = {b: lib.cell(OUTPUT_LOAD_CELL[0])[OUTPUT_LOAD_CELL[1]].capacitance
                              for b in model.OUTPUTS}
    for _, cell, conn in insts:
        out_pin = gates.FUNCS[cell][0]
        for pin, net in conn.items():
            if pin not in gates.SUPPLY_PINS and pin != out_pin:
                load[net] = load.get(net, 0.0) + lib.cell(cell)[pin].capacitance
    slew0 = lib.ramp_to_slew(input_ramp_s)
    # per net and edge: (arrival of the 50 % point, slew, where from)
    at: dict[tuple[str, str], tuple[float, float, tuple | None]] = {
        (t, e): (0.0, slew0, None) for t in model.INPUTS for e in ("rise", "fall")}
    pending = list(insts)
    while pending:
        left = []
        for inst, cell, conn in pending:
            out_pin = gates.FUNCS[cell][0]
            ins = {p: n for p, n in conn.items() if p not in gates.SUPPLY_PINS and p != out_pin}
            if not all((n, "rise") in at for n in ins.values()):
                left.append((inst, cell, conn))
                continue
            net, cl = conn[out_pin], load.get(conn[out_pin], 0.0)
            for out_edge in ("rise", "fall"):
                best = None
                for arc in lib.cell(cell)[out_pin].arcs:
                    if arc.kind != "combinational" or arc.related not in ins:
                        continue
                    for in_edge in _edges(arc.sense, out_edge):
                        t_in, s_in, _ = at[(ins[arc.related], in_edge)]
                        d = arc.tables[f"cell_{out_edge}"](s_in, cl)
                        s = arc.tables[f"{out_edge}_transition"](s_in, cl)
                        if best is None or t_in + d > best[0]:
                            best = (t_in + d, s, (ins[arc.related], in_edge, inst))
                        elif t_in + d == best[0]:
                            best = (best[0], max(best[1], s), best[2])
                if best is None:
                    raise liberty.LibertyError(f"{lib.path}: {cell} has no arc to {out_pin}")
                at[(net, out_edge)] = best
        if len(left) == len(pending):
            raise gates.NetlistError(f"{netlist}: undriven input or loop at {', '.join(i[0] for i in left)}")
        pending = left
    ends = []
    for b in model.OUTPUTS:
        for e in ("rise", "fall"):
            t, s, _ = at[(b, e)]
            ends.append((t + SETTLE_FRACTION * lib.slew_to_ramp(s), b, e))
    worst, net, edge = max(ends)
    path = []
    key = (net, edge)
    while key is not None:
        path.append(f"{key[0]} {key[1]}")
        src = at[key][2]
        key = (src[0], src[1]) if src else None
    outs = {b: max(t for t, bb, _ in ends if bb == b) for b in model.OUTPUTS}
    return Timing(corner_name, lib.path.name, worst, path[::-1], len(path) - 1, outs)


def delay_ratio(measured_s: float, timing_s: float) -> float:
    if not (measured_s > 0 and timing_s > 0):
        raise CrossCheckError(f"delays must be positive: measured {measured_s}, timing sum {timing_s}")
    return measured_s / timing_s


def check_delay(corner: str, measured_s: float, timing_s: float) -> float:
    """The measured worst delay within RATIO_MIN..RATIO_MAX of the Liberty sum; its ratio."""
    r = delay_ratio(measured_s, timing_s)
    if not RATIO_MIN <= r <= RATIO_MAX:
        raise CrossCheckError(f"decoder delay at {corner}: measured {measured_s * 1e12:.0f} ps is {r:.2f} x "
                              f"the Liberty sum along the worst path ({timing_s * 1e12:.0f} ps); "
                              f"allowed {RATIO_MIN}..{RATIO_MAX}")
    return r
