# DELIBERATE TEST BUG: the flip-flop's cross-coupled nodes sm and sp bridged on Metal2; it breaks LVS (a short)
# target: lvs:short
"""A Metal2 bar at minimum width joins the row of sm to the row of sp just below it, where the
two rows run side by side (band B): the regenerative pair's two outputs become one net."""
import klayout.db as kdb

import faultedit as fe
from overtake_tdc.layout import rules


def apply(layout, top):
    (sm,) = fe.labelled(layout, top, fe.METAL2, "sm")
    (sp,) = fe.labelled(layout, top, fe.METAL2, "sp")
    lo_, hi = sorted((sm, sp), key=lambda b: b.bottom)
    x0 = (max(sm.left, sp.left) + min(sm.right, sp.right)) // 2 // 5 * 5     # middle of the overlap, on grid
    w = rules.rule("M2.a")
    bar = fe.add_box(layout, top, fe.METAL2, kdb.Box(x0 - w // 2, lo_.top, x0 + w // 2, hi.bottom))
    return f"{top.name}: Metal2 bar {bar} from sm's row to sp's"
