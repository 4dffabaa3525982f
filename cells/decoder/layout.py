"""Layout of the thermometer-to-binary decoder (therm2bin.sp): one row of kit standard cells.

The cells are placed by reference (the export copies them from the kit GDS at build time,
nothing of the kit is in the repository) and routed over the cells by
overtake_tdc.layout.stdrow: a Via1 in each pin's own Metal1, Metal2 straight up to a
channel above the row, one Metal3 track per net there. Power is on the cells' own Metal1
rails, taps are the cells' built-in ones under the rails. Ports are Metal3 pins on the
channel tracks; internal nets are labelled.

    python -m cells.decoder.layout
"""
from __future__ import annotations

import sys
from pathlib import Path

import laygo2.object as lo

from overtake_tdc.layout import export, stdrow

HERE = Path(__file__).resolve().parent
NETLIST = HERE / "therm2bin.sp"
CELL = "therm2bin"
# order of the .subckt line, carried in the GDS and checked by LVS
PORTS = (*(f"t{k}" for k in range(16)), "b0", "b1", "b2", "b3", "vdd", "vss")


def build() -> lo.Design:
    dsn, _ = stdrow.build(NETLIST, CELL)
    return export.declare_ports(dsn, PORTS)


def main(argv=None) -> int:
    from overtake_tdc.layout import cellflow
    r = cellflow.check(build(), NETLIST, CELL, stdcells=True)
    print(r.summary())
    return 0 if r.clean else 1


if __name__ == "__main__":
    sys.exit(main())
