# DELIBERATE TEST BUG: the flip-flop's node x cut between the input/footer drains and the reset R3 (one Via1 removed); it breaks LVS (an open)
# target: lvs:open
"""The Metal2 row of x carries one Via1 under one Via2 (the Metal3 riser of x up to the reset
R3): the Via1 joins the footer F1's drain strip, and through it M1's and M3's, to the row. It
is removed: x splits into the strips of F1, M1 and M3 and the riser with R3's drain."""
import faultedit as fe


def apply(layout, top):
    (row,) = fe.labelled(layout, top, fe.METAL2, "x")
    v2 = {i.trans.disp.x for i in fe.vias_on(top, "via23", row)}
    cut = [i for i in fe.vias_on(top, "via12", row) if i.trans.disp.x in v2]
    if len(cut) != 1:
        raise ValueError(f"{top.name}: expected one Via1 under the Via2 of row x, found {len(cut)}")
    at = cut[0].trans.disp
    cut[0].delete()
    return f"{top.name}: Via1 at ({at.x}, {at.y}) between F1's drain and row x removed"
