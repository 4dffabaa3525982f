# DELIBERATE TEST BUG: cross-coupled transistor M3 of the flip-flop drawn 5 nm wider (W 2.005 um, the schematic's 2 um); it breaks LVS (device size)
# target: lvs:size
"""M3 (gate sp, left half, under the gate line it shares with M5) gets Activ 5 nm (one grid
step) longer at its end cap side, the end cap following: M3 and M4 are no longer the matched
pair the schematic draws, and every rule still holds. (The input pair M1/M2 has its gate
contacts under the channel, its end cap above: faultedit.widen_gate grows a gate downward.)"""
import faultedit as fe


def apply(layout, top):
    gates = fe.nmos_gates(layout, top)
    w2 = [g for g in gates if g.height() == 2000]                 # M3, M4: the only 2 um nmos
    pair = [g for g in w2 if g.bottom == w2[0].bottom]            # side by side: M3, M4, left to right
    if len(pair) != 2 or len(w2) != 2:
        raise ValueError(f"{top.name}: expected the cross-coupled pair M3, M4 (2 um), found {w2}")
    return f"{top.name}: M3: " + fe.widen_gate(layout, top, pair[0], step=5, reach=230)
