# DELIBERATE TEST BUG: input transistor M1 of the flip-flop drawn 5 nm wider (W 2.005 um, the schematic's 2 um); it breaks LVS (device size)
# target: lvs:size
"""M1 (gate d, band A, left of the tail device) gets Activ 5 nm (one grid step) longer at its
end cap side, the end cap following: M1 and M2 are no longer the matched pair the schematic
draws, and every rule still holds."""
import faultedit as fe


def apply(layout, top):
    gates = fe.nmos_gates(layout, top)
    w2 = [g for g in gates if g.height() == 2000]                 # M1, M2 (band A), M3, M4 (band B)
    pair = [g for g in w2 if g.bottom == w2[0].bottom]            # the lowest two: M1, M2, left to right
    if len(pair) != 2:
        raise ValueError(f"{top.name}: expected the input pair M1, M2 in the lowest band, found {pair}")
    return f"{top.name}: M1: " + fe.widen_gate(layout, top, pair[0], step=5, reach=230)
