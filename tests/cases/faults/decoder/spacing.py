# DELIBERATE TEST BUG: a loose Metal2 bar 5 nm closer than M2.b to the first pin drop of t2; it breaks DRC rule M2.b
# target: drc:M2.b
"""An unconnected Metal2 bar (legal width and area) right of the first Metal2 pin drop of t2,
one grid step under the minimum Metal2 space from it, where it keeps the minimum space from
everything else and covers no via. It touches nothing, so LVS is unchanged."""
import faultedit as fe
from overtake_tdc.layout import rules


def apply(layout, top):
    (t2,) = fe.labelled(layout, top, fe.METAL3, "t2")
    drop = fe.drops(layout, top, t2)[0]
    gap = rules.rule("M2.b") - rules.rule("grid")
    bar = fe.beside(layout, top, fe.METAL2, drop, gap, w=rules.rule("M2.a"), h=800, clear=rules.rule("M2.b"))
    return f"{top.name}: Metal2 bar {bar}, {gap} nm right of t2's first pin drop (M2.b {rules.rule('M2.b')} nm)"
