# DELIBERATE TEST BUG: the flip-flop's node x cut between M1's drain and the rest of x (one Via1 removed); it breaks LVS (an open)
# target: lvs:open
"""The Metal2 row of x carries two Via1 and one Via2 (to the Metal3 riser of x): the Via1 under
the Via2 joins M1's drain strip to the row. It is removed: x splits into M1's drain alone and
the rest of x."""
import faultedit as fe


def apply(layout, top):
    (row,) = fe.labelled(layout, top, fe.METAL2, "x")
    v2 = {i.trans.disp.x for i in fe.vias_on(top, "via23", row)}
    cut = [i for i in fe.vias_on(top, "via12", row) if i.trans.disp.x in v2]
    if len(cut) != 1:
        raise ValueError(f"{top.name}: expected one Via1 under the Via2 of row x, found {len(cut)}")
    at = cut[0].trans.disp
    cut[0].delete()
    return f"{top.name}: Via1 at ({at.x}, {at.y}) between M1's drain and row x removed"
