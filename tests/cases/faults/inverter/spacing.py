# DELIBERATE TEST BUG: a loose Metal2 bar 5 nm closer than M2.b to dinv6's output row; it breaks DRC rule M2.b
# target: drc:M2.b
"""An unconnected Metal2 bar (legal width and area) right of the cell, level with the lower
output row y, one grid step under the minimum Metal2 space from that row's end. It touches
nothing, so LVS is unchanged."""
import klayout.db as kdb

import faultedit as fe
from overtake_tdc.layout import rules


def apply(layout, top):
    m2 = sorted((s.bbox() for s in top.shapes(fe.layer(layout, fe.METAL2)).each()), key=lambda b: b.bottom)
    row = m2[1]                                  # rows bottom to top: vss, y (lower), y (upper), vdd
    x0 = row.right + rules.rule("M2.b") - rules.rule("grid")
    bar = fe.add_box(layout, top, fe.METAL2, kdb.Box(x0, row.bottom, x0 + 300, row.bottom + 600))
    return f"{top.name}: Metal2 bar {bar}, {x0 - row.right} nm from the output row (M2.b {rules.rule('M2.b')} nm)"
