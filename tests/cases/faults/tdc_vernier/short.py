# DELIBERATE TEST BUG: the START line's tap wires s5 and sb5 bridged on Metal3; it breaks LVS (a short)
# target: lvs:short
"""A Metal3 bar at minimum width from tap wire sb5 to tap wire s5 (the two Metal3 verticals of
stage 5, flip-flop 5's db and d), at a height where it comes near nothing else: the two
nodes of stage 5 become one."""
import faultedit as fe
from overtake_tdc.layout import rules


def apply(layout, top):
    (s,) = fe.labelled(layout, top, fe.METAL3, "s5")
    (sb,) = fe.labelled(layout, top, fe.METAL3, "sb5")
    left, right = sorted((s, sb), key=lambda w: w.left)
    bar = fe.bridge(layout, top, fe.METAL3, left, right, w=rules.rule("M3.a"), clear=rules.rule("M3.b"))
    return f"{top.name}: Metal3 bar {bar} between tap wires sb5 and s5"
