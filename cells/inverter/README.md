# Delay inverters (`dinv_unit`, `dinv6`, `dinv14`, `gload_unit`)

The delay elements of both TDCs. Netlist `inverter.sp`, chain-delay bench `bench.py`, noise
and the trnoise jitter method `noise.py`, characterisation and this datasheet's measured
section `characterise.py`, layout `layout.py`.

| cell | what | used in |
|---|---|---|
| `dinv_unit` | Wn/Wp = 1/1.4 um, L = 0.13 um | bench loads |
| `dinv6` | 6 units, separately drawn, in parallel | delay line (both lines, START split, STOP buffer); bench drivers |
| `dinv14` | 14 units | Vernier lines; STOP buffer of the delay line |
| `gload_unit` | the two gates of a unit as MOS capacitors | Vernier td1 load, line end loads |

Sizes come from the first milestone (docs/milestone1.md): Wp/Wn = 1.4 puts the trip point
near VDD/2 so rising and falling stage delays match; 6 units is where a bigger inverter no
longer shortens the loaded line delay; 14 units is what the Vernier needs for its INL under
mismatch. Units are separate devices because the kit's 2 nm length mismatch is not
area-scaled and averages only over separately drawn gates.

## Benches

- **chain delay** (`bench.py`): nine cells in a chain, stage 4->5 both edges.
- **noise** (`noise.py`): `.noise` of the loaded static inverter at its trip point; the white
  short-circuit output noise current per corner, and its curve against the input voltage with
  the output held at VDD/2 (`noise_table`: the PSD each noise source follows in the TDC jitter
  benches, from its stage's input voltage; at the trip point it is the curve's minimum); the
  method check -- a transient with the noise sources must give the `.noise` PSD within 1 dB
  over 1-10 GHz (the band of a 30 ps edge, where flicker is 13 dB down); and the jitter of a
  switching 14-stage line, with the same run without noise as the simulator's timing floor.
  NT = 1 ps (the sources' PSD, 2 NA^2 NT as trnoise's, checked flat to 200 GHz). The sources
  play samples drawn by numpy from a fixed seed (ngspice 45's own trnoise ignores every seed).

## Measured

<!-- begin measured (generated, do not edit) -->
Measured by `python -m cells.inverter.characterise`.

Stage delay in a chain of the same cell (fan-out 1, no wire), ps:

| corner | dinv6 tpHL | dinv6 tpLH | dinv14 tpHL | dinv14 tpLH |
|---|---|---|---|---|
| tt_1p20_27 | 25.93 | 26.26 | 25.93 | 26.26 |
| ss_1p08_120 | 40.94 | 41.39 | 40.94 | 41.39 |
| ff_1p32_m40 | 17.22 | 17.32 | 17.22 | 17.32 |
| sf_1p08_m40 | 34.28 | 30.48 | 34.28 | 30.48 |
| fs_1p08_m40 | 32.23 | 34.99 | 32.23 | 34.99 |

White short-circuit output noise current at the trip point (1 GHz), A^2/Hz, and the same with the output held at VDD/2 and the input at 0 and at VDD, against it (dinv6): each stage's noise source in the TDC jitter benches follows this curve with its input voltage (`noise.noise_table`, 25 points):

| corner | dinv6 | dinv14 | dinv6 input 0 / trip | dinv6 input VDD / trip |
|---|---|---|---|---|
| tt_1p20_27 | 3.98e-23 | 9.286e-23 | 3.725 | 2.668 |
| ss_1p08_120 | 2.604e-23 | 6.076e-23 | 4.423 | 3.317 |
| ff_1p32_m40 | 5.884e-23 | 1.373e-22 | 3.583 | 1.973 |
| sf_1p08_m40 | 1.473e-23 | 3.438e-23 | 7.639 | 4.485 |
| fs_1p08_m40 | 1.401e-23 | 3.27e-23 | 6.419 | 5.575 |

- Transient-noise method check (dinv6, tt_1p20_27; seeded trnoise-shaped sources following their stage's input, overtake_tdc/jitter.py): mean PSD over 1-10 GHz .noise -167.82 dB, transient -167.75 dB, error **+0.07 dB** (limit +-1.0 dB: PASS)
- Jitter of a switching dinv6 line (19 edges, tt): 104.9 fs over 14 stages, 28.0 fs per stage; first milestone's hand estimate (eq. 2.4) 81 fs (-23 %); the same run without noise sources: 1.74 fs (the simulator's timing floor).
<!-- end measured -->

## Cross-check: stage delays against the hand model (issue 14)

`crosscheck.py`, run by `tests/test_inverter.py` on the printed table above and on a fresh
simulation of both cells at the `ci` corners: each edge against the first milestone's hand
model (`sizing.delay_model.line_stage`, the same cell of `units` unit devices, fan-out 1, no
wire) within 25 % (`TOL_EDGE`, the milestone's own gate for the model); which edge is the
longer must have the hand model's sign where the two differ by more than 3 % (`SKEW_FLOOR`);
and the asymmetry each corner adds to typical, ln(tpHL/tpLH) at the corner minus at tt, must
agree within a factor of 2 (`SKEW_FACTOR`). The test also feeds the check a doubled or halved
edge at every corner and the two edges swapped at sf and at fs: each fails.

| corner | tpHL measured / hand (ps) | tpLH measured / hand (ps) | ln(tpHL/tpLH) measured / hand |
|---|---|---|---|
| tt_1p20_27 | 25.93 / 26.72 (+3.1 %) | 26.26 / 30.22 (+15.1 %) | -0.013 / -0.123 |
| ss_1p08_120 | 40.94 / 42.82 (+4.6 %) | 41.39 / 47.81 (+15.5 %) | -0.011 / -0.110 |
| ff_1p32_m40 | 17.22 / 17.68 (+2.7 %) | 17.32 / 19.57 (+13.0 %) | -0.006 / -0.102 |
| sf_1p08_m40 | 34.28 / 36.23 (+5.7 %) | 30.48 / 34.44 (+13.0 %) | +0.117 / +0.051 |
| fs_1p08_m40 | 32.23 / 33.21 (+3.0 %) | 34.99 / 41.07 (+17.4 %) | -0.082 / -0.212 |

dinv14 measures the same to the last digit (a chain of N units in parallel is N chains), and
the hand model now says so too.

**What was wrong: the hand model, not the table.** At sf (slow NMOS, fast PMOS) simulation
gives tpHL = 34.28 > tpLH = 30.48 ps, as it must; the hand model gave 32.51 < 33.23 ps. It took
an inverter of 6 unit devices as one device 6 um (NMOS) / 8.4 um (PMOS) wide, extrapolating
linearly from the device probe's 1 and 4 um points. The probe shows a narrow-width effect (at
tt a 1 um NMOS carries 0.40 mA, the 1-to-4 um slope is 0.46 mA/um), so that overstated the
6-unit NMOS current by 13 % (the PMOS by -2 %) and shortened tpHL at every corner by 6-11 %.
The model now takes `units` times one unit device (`Inverter(wn, wp, units=...)`,
`tdc_sizing.unit_inverter`); the tpHL errors went from -3..-5 % to +3..+6 %, and the sign at sf
is right. What remains: tpLH is 13-17 % long at every corner (the model hands both edges the
mean of the two output transitions, and its transition estimate is about 1.6 x the simulated
one), so the hand model still has tpLH > tpHL at tt, ss and ff, where simulation has them equal
within 1.3 %: the sign check is held only at sf and fs.

The first milestone's hand figures that use the unit inverter move with this (docs/milestone1.md
is the record of the decision as taken and was not regenerated): delay line at 6 units, hand LSB
at tt 29.43 -> 30.56 ps (simulated 27.5 ps); Vernier, hand Monte Carlo yield within 0.25 LSB at
14 units 99.7 -> 99.6 %, so the milestone's rule (smallest size reaching 99.7 %) would now pick
15 units instead of 14; the hand jitter of a 14-stage dinv6 line 79 -> 81 fs (measured 66 fs).

## Layout

![the four cells abutted in a row, the right three mirrored](layout.png)

Generator `layout.py` (`python -m cells.inverter.layout [cell ...]`: draw, DRC, LVS, extract;
everything under `build/layout/<cell>/`), post-layout bench `postlayout.py`, tests
`tests/test_cell_layouts.py`. Sizes are read from `inverter.sp`.

| cell | size (abutment outline) | devices drawn |
|---|---|---|
| `dinv_unit` | 1.02 x 5.33 um (5.4 um2) | 1 n + 1 p finger |
| `dinv6` | 3.57 x 5.33 um (19.0 um2) | 6 n + 6 p fingers |
| `dinv14` | 7.65 x 5.33 um (40.8 um2) | 14 n + 14 p fingers |
| `gload_unit` | 1.02 x 5.33 um (5.4 um2) | 1 n + 1 p finger, drains on the rails |

**Structure.** One row: p-tap and vss rail at the bottom, the nmos, the gate line, the pmos,
n-tap and vdd rail on top; every cell 13 rows (5.33 um) high with rails (Metal1 under Metal2
pins) and taps at the same heights, so cells abut in a row and their taps and rails merge
(checked: a row of all four, three of them mirrored, is DRC-clean). An inverter of n units
is one kit PCell per type with n fingers of 1 um / 1.4 um: each finger is its own gate, so
each unit is its own device -- in LVS and in the extracted netlist, hence in the mismatch
models, as the netlist wants. The strips run S D S ... S, so an even number of units is
symmetric about the cell centre with sources at both edges, and the gate is contacted at
both ends of its poly bar (pins `a` on both Metal1 pads). Output `y`: Metal2 on two rows
either side of the gate line joining all drains (pin on the lower one).

**Why no Metal2 on the input.** A first version tied the two gate pads with Metal2 along the
gate row; it ran beside the two `y` wires and raised the a-y (Miller) coupling from 0.34 to
1.88 fF in `dinv6` (chain delay +16 % instead of +5 %). The poly bar joins the pads.

**LVS.** The CDL is written from `inverter.sp` (flattened to kit devices, each unit device
kept) and compared with `--no_simplify`, so no parallel devices are merged on either side:
`dinv6` 12/12 devices, `dinv14` 28/28, each with W and L checked. The port order of each
cell is declared in `layout.py` (`PORTS`), carried on the pin labels in the GDS and checked
against the cell's `.subckt` line; the extracted netlist takes it. Clean on the full DRC deck
(862 rules, density off).

**Extraction** (Magic, capacitance to substrate and coupling, no wire resistance):
`dinv6` 12 devices and 3.92 fF in all, `dinv14` 28 devices and 8.29 fF. Per run: DRC 12-13 s,
LVS 3-4 s, extraction 0.3 s (quiet machine).

**Pre- vs post-layout** (`python -m cells.inverter.postlayout`, chain of nine cells, fan-out
1, no wire between cells; ps):

| cell | corner | tpHL pre / post | tpLH pre / post | post / pre |
|---|---|---|---|---|
| dinv6 | tt_1p20_27 | 25.93 / 27.21 | 26.26 / 27.61 | 1.050 |
| dinv6 | ss_1p08_120 | 40.94 / 42.75 | 41.39 / 43.28 | 1.045 |
| dinv6 | ff_1p32_m40 | 17.22 / 18.12 | 17.32 / 18.27 | 1.054 |
| dinv6 | sf_1p08_m40 | 34.28 / 36.01 | 30.48 / 32.08 | 1.051 |
| dinv6 | fs_1p08_m40 | 32.23 / 33.86 | 34.99 / 36.80 | 1.051 |
| dinv14 | tt_1p20_27 | 25.93 / 27.00 | 26.26 / 27.39 | 1.042 |
| dinv14 | ss_1p08_120 | 40.94 / 42.40 | 41.39 / 42.91 | 1.036 |
| dinv14 | ff_1p32_m40 | 17.22 / 17.99 | 17.32 / 18.13 | 1.046 |
| dinv14 | sf_1p08_m40 | 34.28 / 35.72 | 30.48 / 31.82 | 1.043 |
| dinv14 | fs_1p08_m40 | 32.23 / 33.58 | 34.99 / 36.50 | 1.043 |

The extracted cell is 4-5 % slower at every corner, rising and falling alike. Not included:
the wire from one stage to the next and to the flip-flop taps, which the line's own layout
will add.

Table: the committed run `cells/inverter/postlayout.json`. Cross-checks
(`tests/test_cell_layouts.py`): sizes from the grid (a column per unit and one more, 13
rows), LVS and extraction counts from `inverter.sp`, the total and the a-y coupling by hand
from the geometry (`overtake_tdc/layout/handcap.py`), and the chain's slow-down against the
first milestone's line model fed with what the extraction adds to a chain node: the cells'
y and a, their a-y coupling once more (Miller), less the drains the drawn units share with
their neighbours (about 2.1 fF on a `dinv6` output, as much as its wiring adds;
`sizing/layout_model.py`).
