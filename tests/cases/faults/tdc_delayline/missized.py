# DELIBERATE TEST BUG: one nmos finger of line A's stage 5 drawn 5 nm wider (W 1.005 um, the schematic's 1 um); it breaks LVS (device size)
# target: lvs:size
"""Stage 5 of line A (the dinv6 whose output is tap a5) gets its own copy of the dinv6 cell;
in the copy the third of six nmos fingers gets Activ 5 nm (one grid step) longer at its end
cap side, the end cap following. Every other dinv6 of the block keeps the shared cell."""
import faultedit as fe


def apply(layout, top):
    (tap,) = fe.labelled(layout, top, fe.METAL3, "a5")
    # line A is the upper row of dinv6 (mirrored); stage 5 is the one the tap wire rises into
    (inst,) = [i for i in fe.instances(top, "dinv6")
               if i.bbox().left <= tap.left and tap.right <= i.bbox().right and i.bbox().bottom < tap.top < i.bbox().top]
    cell = fe.private_copy(layout, inst, "missized")
    gates = fe.nmos_gates(layout, cell)
    if len(gates) != 6:
        raise ValueError(f"{cell.name}: expected 6 nmos fingers, found {len(gates)}")
    return (f"{top.name}: dinv6 at {inst.trans} (line A stage 5) given a private copy {cell.name}; nmos finger 3 of 6: "
            + fe.widen_gate(layout, cell, gates[2], step=5, reach=230))
