# DELIBERATE TEST BUG: a loose Metal1 bar 5 nm closer than M1.b to the flip-flop's rightmost Metal1; it breaks DRC rule M1.b
# target: drc:M1.b
"""An unconnected Metal1 bar (legal width and area) right of the cell, one grid step under
the minimum Metal1 space from the rightmost Metal1 shape. It touches nothing, so LVS is
unchanged."""
import faultedit as fe
from overtake_tdc.layout import rules


def apply(layout, top):
    gap = rules.rule("M1.b") - rules.rule("grid")
    bar = fe.beside_rightmost(layout, top, fe.METAL1, gap, w=300, h=400)
    return f"{top.name}: Metal1 bar {bar}, {gap} nm right of the rightmost Metal1 (M1.b {rules.rule('M1.b')} nm)"
