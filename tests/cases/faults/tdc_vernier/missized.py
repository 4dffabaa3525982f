# DELIBERATE TEST BUG: one nmos finger of the START line's stage-5 inverter that drives tap s5 drawn 5 nm wider (W 1.005 um, the schematic's 1 um); it breaks LVS (device size)
# target: lvs:size
"""The dinv14 that drives START tap s5 (XS5b, under tap wire s5) gets its own copy of the
dinv14 cell; in the copy the third of fourteen nmos fingers gets Activ 5 nm (one grid step)
longer at its end cap side, the end cap following. Every other dinv14 keeps the shared cell."""
import faultedit as fe


def apply(layout, top):
    (tap,) = fe.labelled(layout, top, fe.METAL3, "s5")
    (inst,) = [i for i in fe.instances(top, "dinv14")
               if i.bbox().left <= tap.left and tap.right <= i.bbox().right
               and tap.bottom < i.bbox().bottom and i.bbox().top < tap.top]
    cell = fe.private_copy(layout, inst, "missized")
    gates = fe.nmos_gates(layout, cell)
    if len(gates) != 14:
        raise ValueError(f"{cell.name}: expected 14 nmos fingers, found {len(gates)}")
    return (f"{top.name}: dinv14 at {inst.trans} (START stage 5, drives s5) given a private copy {cell.name}; "
            "nmos finger 3 of 14: " + fe.widen_gate(layout, cell, gates[2], step=5, reach=230))
