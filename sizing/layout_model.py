"""What the layout's wire capacitance should do to the delays, by hand: the second way to
the post-layout figures printed on the layout pages (issue 14).

All from the first milestone's models (delay_model.py: alpha-power charge balance over the
device table sizing/device_params.csv), with the wire capacitance as an extra load:

* a line of inverters (delay line, Vernier line, the cell chain): the stage delay is the fixed
  point of line_stage; the layout adds C_wire to every node, so the growth is
  line_stage(c_ext + C_wire) / line_stage(c_ext) - 1 -- about C_wire / C_stage;
* one inverter driving a large wire (the STOP buffer into the clock tree): the input edge is
  unchanged, the output's half swing takes C V_DD / 2 I longer per added C, I the driving
  device's current averaged over that half swing, (I_D0 + I(V_DS = V_DD/2)) / 2.
"""
from __future__ import annotations

from overtake_tdc import kit

from .delay_model import Device, Inverter, line_stage


def line_growth(c: kit.Corner, inv: Inverter, c_ext: float, c_wire: float,
                next_inv: Inverter | None = None) -> float:
    """Relative growth of a line's stage delay when every node gets c_wire (F) more."""
    pre = line_stage(c, inv, c_ext, next_inv).tp
    return line_stage(c, inv, c_ext + c_wire, next_inv).tp / pre - 1


def stage_load(c: kit.Corner, inv: Inverter, c_ext: float = 0.0, next_inv: Inverter | None = None) -> float:
    """The node capacitance of a line stage before layout (F): own drains, Miller, next gate, c_ext."""
    return line_stage(c, inv, c_ext, next_inv).cload


def drive_current(c: kit.Corner, dev: str, w_um: float) -> float:
    """Mean current of a device pulling its output over the first half swing (A)."""
    d = Device(c.name, dev)
    return 0.5 * (d.at("ion", w_um) + d.at("ihalf", w_um))


def load_shift(c: kit.Corner, dev: str, w_um: float, c_added: float) -> float:
    """Extra time (s) to the output's mid-swing when c_added hangs on an output pulled by
    `dev` ('n' falling, 'p' rising) of total width w_um."""
    return c_added * c.vdd / (2 * drive_current(c, dev, w_um))
