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

What the layout adds to a line node is more than the extracted wire: a coupling to a node that
swings the other way at the same time counts twice (Miller, as the model's own gate-drain
capacitance does), and the drains shrink. The schematic's devices (ng = 1, no AD/PD given)
get the kit model's default diffusion, AD = W z1 and PD = 2 (W + z1) per side; the drawn unit
devices share each drain strip with a neighbour, AD = W (COL - L) / 2 and PD = W + COL - L
(Magic's AD/PD of the extracted cells). With the kit's junction capacitances (PSP juncap,
sg13g2_moslv_parm.lib) at half the supply that is -0.15 fF per nmos and -0.20 fF per pmos
unit: -2.1 fF on a dinv6 output, as much as the cell's own wiring adds.
"""
from __future__ import annotations

from overtake_tdc import kit
from overtake_tdc.layout.grids import COL

from .delay_model import Device, Inverter, line_stage

Z1_UM = 0.34                 # the kit model's default diffusion length (sg13_lv_nmos/pmos z1)
L_UM = 0.13
# PSP juncap of the kit (sg13g2_moslv_parm.lib, the same at every corner): bottom (F/m2) and
# STI-edge (F/m) zero-bias capacitance, built-in voltage, grading coefficient
JUNCTION = {"n": {"bot": (0.97636e-3, 0.70829, 0.31309), "sti": (2.5279e-11, 0.79368, 0.27362)},
            "p": {"bot": (0.86306e-3, 0.7686, 0.3618), "sti": (3.1915e-11, 1.7036, 0.2548)}}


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


def junction_change(c: kit.Corner, dev: str, w_um: float) -> float:
    """Drain junction capacitance (F) a drawn unit device of width w_um has less than the
    schematic's: its drain strip shared with the next finger, against the model's default."""
    strip = COL / 1000 - L_UM
    d_ad = w_um * (strip / 2 - Z1_UM) * 1e-12                 # m2
    d_pd = ((w_um + strip) - 2 * (w_um + Z1_UM)) * 1e-6       # m
    out = 0.0
    for kind, delta in (("bot", d_ad), ("sti", d_pd)):
        c0, vbi, grade = JUNCTION[dev][kind]
        out += delta * c0 * (1 + 0.5 * c.vdd / vbi) ** -grade   # at half the supply reversed
    return out


def drains_change(c: kit.Corner, units: int, wn: float = 1.0, wp: float = 1.4) -> float:
    """The output node of an inverter of `units` drawn units (F, negative)."""
    return units * (junction_change(c, "n", wn) + junction_change(c, "p", wp))


def node_added(c: kit.Corner, c_wire: float, c_opposite: float, units: int) -> float:
    """What the layout adds to a line node driven by `units` units (F): the extracted
    capacitance, once more the part coupling to nodes swinging the other way, the drains."""
    return c_wire + c_opposite + drains_change(c, units)
