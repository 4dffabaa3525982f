# DELIBERATE TEST BUG: dinv6's first drain strip cut off its output rows (both Via1 removed); it breaks LVS (an open)
# target: lvs:open
"""The two Via1 that join the leftmost drain strip (drains of nmos and pmos fingers 1 and 2)
to the Metal2 rows of the output y are removed: the strip floats, net y splits in two."""


def apply(layout, top):
    vias = [i for i in top.each_inst() if i.cell.name == "via12"]
    rails = {min(i.trans.disp.y for i in vias), max(i.trans.disp.y for i in vias)}  # vss, vdd rows
    inner = [i for i in vias if i.trans.disp.y not in rails]                        # the y rows
    x0 = min(i.trans.disp.x for i in inner)
    cut = [i for i in inner if i.trans.disp.x == x0]
    if len(cut) != 2:
        raise ValueError(f"{top.name}: expected two Via1 on the first drain strip, found {len(cut)}")
    where = ", ".join(f"({i.trans.disp.x}, {i.trans.disp.y})" for i in cut)
    for i in cut:
        i.delete()
    return f"{top.name}: Via1 at {where} removed"
