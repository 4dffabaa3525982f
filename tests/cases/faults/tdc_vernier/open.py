# DELIBERATE TEST BUG: tap wire s5 cut off flip-flop 5's input d (the Via2 at its lower end removed); it breaks LVS (an open)
# target: lvs:open
"""Tap wire s5 (Metal3, from the START loads' bus down past XS5b's output to flip-flop 5) lands
on the flip-flop's input row with a Via2 at its lower end; that via is removed: the
flip-flop's input d becomes a net of its own, split from s5."""
import faultedit as fe


def apply(layout, top):
    (wire,) = fe.labelled(layout, top, fe.METAL3, "s5")
    vias = fe.via_shapes(layout, top, fe.VIA2, wire)
    if len(vias) != 3:
        raise ValueError(f"{top.name}: expected three Via2 on tap wire s5 (flip-flop, inverter, loads), found {len(vias)}")
    at = vias[0].bbox()
    top.shapes(fe.layer(layout, fe.VIA2)).erase(vias[0])
    return f"{top.name}: Via2 {at} at the lower (flip-flop) end of tap wire s5 removed"
