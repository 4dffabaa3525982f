# DELIBERATE TEST BUG: the delay line's tap wires a5 and b5 bridged on Metal3; it breaks LVS (a short)
# target: lvs:short
"""A Metal3 bar at minimum width from tap wire a5 (line A, stage 5) to tap wire b5 (line B,
stage 5), the two Metal3 verticals of position 5, at a height where it comes near nothing
else: stage 5 of both lines becomes one node."""
import faultedit as fe
from overtake_tdc.layout import rules


def apply(layout, top):
    (a,) = fe.labelled(layout, top, fe.METAL3, "a5")
    (b,) = fe.labelled(layout, top, fe.METAL3, "b5")
    left, right = sorted((a, b), key=lambda w: w.left)
    bar = fe.bridge(layout, top, fe.METAL3, left, right, w=rules.rule("M3.a"), clear=rules.rule("M3.b"))
    return f"{top.name}: Metal3 bar {bar} between tap wires a5 and b5"
