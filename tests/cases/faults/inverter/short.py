# DELIBERATE TEST BUG: dinv6's input a bridged to its output y on Metal1; it breaks LVS (a short)
# target: lvs:short
"""A Metal1 bar at legal width from the right-hand gate contact pad (net a) to the nearest
drain strip (net y), in the gap between them."""
import klayout.db as kdb

import faultedit as fe


def apply(layout, top):
    m1 = [s.bbox() for s in top.shapes(fe.layer(layout, fe.METAL1)).each()]
    a_pin = max((s.text_pos for s in top.shapes(layout.layer(8, 25)).each() if s.text_string == "a"),
                key=lambda p: p.x)
    pad = next(b for b in m1 if b.contains(a_pin))
    # the drain strips: Metal1 columns on both sides of the gate line, left of the pad
    strip = max((b for b in m1 if b.right < pad.left and b.bottom < pad.bottom and b.top > pad.top),
                key=lambda b: b.right)
    mid = pad.center().y
    bar = fe.add_box(layout, top, fe.METAL1, kdb.Box(strip.right, mid - 100, pad.left, mid + 100))
    return f"{top.name}: Metal1 bar {bar} from the gate pad (a) to the drain strip (y)"
