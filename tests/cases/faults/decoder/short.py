# DELIBERATE TEST BUG: the decoder's inputs t2 and t3 bridged on Metal2; it breaks LVS (a short)
# target: lvs:short
"""A Metal2 bar at minimum width between the first pin drop of t2 and the first pin drop of t3
(the leftmost Metal2 verticals that take each from its Metal3 track down to a cell pin), at a
height where it comes near nothing else: two thermometer inputs become one net."""
import faultedit as fe
from overtake_tdc.layout import rules


def apply(layout, top):
    (t2,) = fe.labelled(layout, top, fe.METAL3, "t2")
    (t3,) = fe.labelled(layout, top, fe.METAL3, "t3")
    left, right = sorted((fe.drops(layout, top, t2)[0], fe.drops(layout, top, t3)[0]), key=lambda b: b.left)
    bar = fe.bridge(layout, top, fe.METAL2, left, right, w=rules.rule("M2.a"), clear=rules.rule("M2.b"))
    return f"{top.name}: Metal2 bar {bar} between the first pin drops of t2 and t3"
