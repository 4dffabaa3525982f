# DELIBERATE TEST BUG: a loose Metal3 bar 5 nm closer than M3.b to tap wire sb5; it breaks DRC rule M3.b
# target: drc:M3.b
"""An unconnected Metal3 bar (legal width and area) right of tap wire sb5, one grid step under
the minimum Metal3 space from it, where it keeps the minimum space from everything else and
covers no via. It touches nothing, so LVS is unchanged."""
import faultedit as fe
from overtake_tdc.layout import rules


def apply(layout, top):
    (wire,) = fe.labelled(layout, top, fe.METAL3, "sb5")
    gap = rules.rule("M3.b") - rules.rule("grid")
    bar = fe.beside(layout, top, fe.METAL3, wire, gap, w=rules.rule("M3.a"), h=1000, clear=rules.rule("M3.b"))
    return f"{top.name}: Metal3 bar {bar}, {gap} nm right of tap wire sb5 (M3.b {rules.rule('M3.b')} nm)"
