# DELIBERATE TEST BUG: tap wire a5 cut off flip-flop 5's input (the Via2 at its lower end removed); it breaks LVS (an open)
# target: lvs:open
"""Tap wire a5 (Metal3, from line A stage 5 down to flip-flop 5) lands on the flip-flop's
input row with one Via2; that via is removed: the flip-flop's input db (stage 5 is odd, so
line A feeds db) becomes a net of its own with the gate of M2, split from a5."""
import faultedit as fe


def apply(layout, top):
    (wire,) = fe.labelled(layout, top, fe.METAL3, "a5")
    vias = fe.via_shapes(layout, top, fe.VIA2, wire)
    if len(vias) != 2:
        raise ValueError(f"{top.name}: expected a Via2 at each end of tap wire a5, found {len(vias)}")
    at = vias[0].bbox()
    top.shapes(fe.layer(layout, fe.VIA2)).erase(vias[0])
    return f"{top.name}: Via2 {at} at the lower (flip-flop) end of tap wire a5 removed"
