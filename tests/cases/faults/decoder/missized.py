# DELIBERATE TEST BUG: the nmos at input B of the kit nand2, as placed in this layout, drawn 5 nm wider (W 0.745 um, the kit's 0.74 um); it breaks LVS (device size)
# target: lvs:size
"""In the layout copy, the kit cell sg13g2_nand2_1 (placed by reference, 22 times) gets the
Activ of its nmos at input B 5 nm (one grid step) longer at the end cap side, the end cap
following; every rule still holds.

The edit is in the cell every nand2 of the row places, not in a private copy of one: LVS
pairs the row's kit cells with the schematic's subcircuits by name, so a renamed copy has no
partner and is compared as loose devices (four extra devices, one missing nand2), not as a
device of the wrong size."""
import faultedit as fe


def apply(layout, top):
    cell = layout.cell("sg13g2_nand2_1")
    n = len(fe.instances(top, cell.name))
    gates = fe.nmos_gates(layout, cell)        # left to right: input B, input A
    return f"{top.name}: {cell.name} (placed {n} times): " + fe.widen_gate(layout, cell, gates[0], step=5, reach=230)
