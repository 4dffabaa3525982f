# DELIBERATE TEST BUG: the second pin of net fa1_g cut off its track (its Via2 removed); it breaks LVS (an open)
# target: lvs:open
"""Net fa1_g (the first adder's nand, into the carry nand) runs on one Metal3 track with a Via2
down to each of its two pins' Metal2 drops. The right-hand via is removed: the carry nand's
input and its drop become a net of their own, split from fa1_g."""
import faultedit as fe


def apply(layout, top):
    (track,) = fe.labelled(layout, top, fe.METAL3, "fa1_g")
    vias = sorted(fe.via_shapes(layout, top, fe.VIA2, track), key=lambda s: s.bbox().left)
    if len(vias) != 2:
        raise ValueError(f"{top.name}: expected two Via2 on the track of fa1_g, found {len(vias)}")
    at = vias[1].bbox()
    top.shapes(fe.layer(layout, fe.VIA2)).erase(vias[1])
    return f"{top.name}: Via2 {at} (the right-hand pin of fa1_g) removed"
