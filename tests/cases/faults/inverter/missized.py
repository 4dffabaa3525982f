# DELIBERATE TEST BUG: one nmos finger of dinv6 drawn 5 nm wider (W 1.005 um, the schematic's 1 um); it breaks LVS (device size)
# target: lvs:size
"""The third of dinv6's six nmos fingers gets Activ 5 nm (one grid step) longer at its end cap
side, the end cap following, so only that device's W changes and every rule still holds."""
import faultedit as fe


def apply(layout, top):
    gates = fe.nmos_gates(layout, top)
    if len(gates) != 6:
        raise ValueError(f"{top.name}: expected 6 nmos fingers, found {len(gates)}")
    return f"{top.name}: nmos finger 3 of 6: " + fe.widen_gate(layout, top, gates[2], step=5, reach=230)
