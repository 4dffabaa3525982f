# Point-to-point resistance of both TDCs (clock tree and supply)

What the C-only extracted view cannot see: the resistance of the wires and vias between a pin and
the devices it feeds. This check reads a netlist with wire resistance (Magic's RC extraction of
the flattened layout), finds the pins and the device terminals it must reach from the block's
own schematic, and solves the resistor network for the effective resistance between them.

| part | where |
|---|---|
| reader and solver: `R` lines and `X` kit-device calls of the RC netlist; effective resistance from a source (one node, or several shorted: a driver's fingers) to each target by one sparse LU factorisation of the network's Laplacian with the source grounded; a group's figure is its worst node | `overtake_tdc/layout/p2p.py` |
| targets from the schematic (`tdc_*.sp` and the cell netlists), never by node number | `overtake_tdc/layout/p2p_targets.py` |
| the check of one TDC against its gates, and its table | `overtake_tdc/layout/p2p_check.py` |
| the gates' derivation and the bench behind it | `overtake_tdc/layout/p2p_bounds.py` |
| RC extraction used by the tests and this page, until the layout flow's own (`overtake_tdc/layout/pex_rc.py`) lands; the check takes only the netlist's path | `tests/p2p_rc.py` |
| tests | `tests/test_p2p.py` |

## Targets

* **Stage** (each `dinv6`/`dinv14` instance of the schematic): the extracted devices gated by the
  instance's input net with one source/drain on a supply and the other on its output net
  (unlabelled nets learnt stage by stage from their driver). The set found must be the cell's
  (model, W, L of every device), else the check stops naming the instance. Supply targets: its
  source contacts on vdd and on vss.
* **Flip-flop** (each `srff` instance): the devices channel-connected through the cell's unnamed
  nets to the input pair gated by its d and db nets, plus the clock inverter that reaches that
  group through gates; its clock-gated devices must be the cell's (tail, four precharge devices,
  clock inverter). Clock targets: their gate terminals; supply targets: the source contacts on
  vdd and vss of those groups (the decision path).
* **Clock pin**: the output source/drain terminals of the stage that drives the flip-flop's clock
  net, shorted together: the delay line's STOP buffer XC2 (one pin for all 16), the Vernier's
  STOP-line inverter of each tap (one pin per flip-flop, its riser).
* **Supply pins**: the `vdd` and `vss` port nodes (the pin labels on the straps).

## Gates (spec/tdc.yaml, derived, `python -m overtake_tdc.layout.p2p_bounds`)

Budget: wire resistance may cost 0.02 LSB of DNL through the clock and 0.02 LSB through the
supply, at the TDC's smallest LSB over the CI corners (the DNL limit is 0.25 LSB; the first
milestone's mismatch model takes 0.167 LSB of it at the 99th percentile for the Vernier).
LSB and stage delays from the committed post-layout runs (`tdc_*/postlayout.json`, the smaller
LSB and the larger stage delay of schematic and extracted); gate capacitance from the kit probe
(`sizing/device_params.csv`, the largest `cgg_avg` over the CI corners): one flip-flop's clock
input (8.15 um NMOS, 1.5 um PMOS) is 15.84 fF. Clock nets' wire capacitance from the C-only
extraction (`pex.extract`) at commit 7c5783b: the delay line's `clk` 145.926 fF; of the
Vernier's STOP tap nets lp0, p0, p5, p15 (17.8-18.1 fF) the largest, 18.131 fF.

* **Clock spread** `tdc_*.clock_spread_ohm`: dR x C <= 0.02 LSB_min. Delay line: the H-tree may
  carry a difference in any segment, so C is the whole clock net, 16 x 15.84 + 145.9 = 399.3 fF;
  0.02 x 18.983 ps / 399.3 fF = 0.951 ohm, **gate 0.95 ohm**. Vernier: each flip-flop has its own
  riser, C = 15.84 + 18.13 = 34.0 fF; 0.02 x 6.772 ps / 34.0 fF = 3.987 ohm, **gate 3.9 ohm**.
* **Stage supply** `tdc_*.stage_supply_ohm`: s x td x I_peak x R <= 0.02 LSB at every CI corner
  and on both rails, with s the stage's relative delay change per volt of its own supply (bench:
  one stage of a fan-out-1 chain of the cell on its own supply, vdd 50 mV lower or vss 50 mV
  higher, the worse edge), I_peak its peak supply current (same bench), td its delay in the TDC
  (delay line: tap to tap; Vernier: half the START line's position delay). The whole peak
  current is held for the whole edge and the whole delay change is counted as a code-width
  error: a bound from above.

| corner | s vdd / vss (1/V) | I_peak dinv6 vdd / vss (mA) | I_peak dinv14 (mA) | td delay line / Vernier (ps) | LSB delay line / Vernier (ps) | bound delay line (ohm) | bound Vernier (ohm) |
|---|---|---|---|---|---|---|---|
| tt_1p20_27 | 2.209 / 2.261 | 1.323 / 1.468 | 3.087 / 3.425 | 32.14 / 36.33 | 28.736 / 9.656 | 5.39 | 0.687 |
| ss_1p08_120 | 2.583 / 2.575 | 0.745 / 0.809 | 1.739 / 1.887 | 50.62 / 56.79 | 45.396 / 14.871 | 8.61 | 1.078 |
| ff_1p32_m40 | 1.923 / 1.989 | 2.254 / 2.470 | 5.259 / 5.763 | 21.26 / 24.20 | 18.983 / 6.772 | **3.636** | **0.488** |
| sf_1p08_m40 | 2.569 / 2.879 | 1.103 / 1.013 | 2.574 / 2.363 | 39.99 / 44.93 | 35.715 / 12.303 | 6.13 | 0.805 |
| fs_1p08_m40 | 2.882 / 2.688 | 0.909 / 1.118 | 2.122 / 2.608 | 41.50 / 46.64 | 37.082 / 11.253 | 5.95 | 0.688 |

**Gates 3.6 ohm (delay line) and 0.48 ohm (Vernier)**, both at ff_1p32_m40 on vss. The bench's
figures are stored in `p2p_bounds.SENSITIVITY`; `tests/test_p2p.py` re-runs it at typical
(within 1 %) and holds every gate to its derivation from the stored inputs. The largest clock
resistance has no gate: it is a delay common to every flip-flop (an offset), not a DNL; against
the conversion-time limit its Elmore delay, 129.8 ohm x 399.3 fF = 52 ps, is 1 % of 5 ns.

## Measured

Run: `PYTHONPATH=.:tests TDC_BUILD=build/p2p_doc .venv/bin/python tests/p2p_rc.py` (the layouts
as the generators draw them; RC extraction as in `tests/p2p_rc.py`), run from the working tree
committed as 92ca5f4 (layouts those of 7c5783b); the delay line again with `--one-clk-label` (its Metal3 `clk` label
dropped: the layout carries two `clk` labels, on Metal4 at the root and on Metal3 at the first
level's centre, and Magic's RC extraction joins two labels of one net with a zero-length short
(the kit notes), which bypasses the root's riser). Ohm; a flip-flop's or stage's figure is its
worst target node.

### Delay line

| target group | groups | largest (at) | smallest | spread |
|---|---|---|---|---|
| clock: STOP buffer output to each flip-flop's clock gates, one `clk` label | 16 | 129.846 (F0) | 129.846 | 0.000 |
| the same, as drawn today (two `clk` labels) | 16 | 119.266 (F0) | 119.266 | 0.000 |
| vdd: line A stages | 16 | 10.630 (A1) | 10.548 | 0.083 |
| vdd: line B stages | 16 | 10.679 (B1) | 10.561 | 0.119 |
| vdd: START split (XS1..XS3) | 3 | 10.691 (S3) | 10.633 | 0.058 |
| vdd: STOP buffer (XC1, XC2) | 2 | 14.895 (C1) | 14.895 | 0.000 |
| vdd: flip-flops | 16 | 25.365 (F15) | 25.084 | 0.281 |
| vss: line A stages | 16 | 14.214 (A16) | 14.033 | 0.182 |
| vss: line B stages | 16 | 11.339 (B16) | 11.260 | 0.079 |
| vss: START split | 3 | 14.067 (S1) | 11.250 | 2.817 |
| vss: STOP buffer | 2 | 15.612 (C2) | 15.597 | 0.015 |
| vss: flip-flops | 16 | 37.012 (F15) | 35.593 | 1.419 |

From the `clk` label at the root (one label) instead of the buffer's output: 85.059 ohm to each
flip-flop's tail gate (the nearest clock gate), 109.819 ohm to its worst (the clock inverter's
0.15 um gate), the same for all 16; with both labels 74.479 / 99.239 ohm. An independent run
gave about 90 ohm from the clk pin to every flip-flop and 0.08 ps of skew: the same balance.
The tree is an exact mirror-image H-tree over identical cells, so all sixteen resistances agree
to the solver's precision (spread under 0.001 ohm).

### Vernier

| target group | groups | largest (at) | smallest | spread |
|---|---|---|---|---|
| clock: each STOP tap's inverter output to its flip-flop's clock gates | 24 | 87.577 (FL0) | 87.577 | 0.000 |
| vdd: START line stages (XSI, XSE, XS) | 50 | 10.054 (SI1) | 9.690 | 0.364 |
| vdd: STOP line stages (XPI, XPE, XP) | 50 | 9.865 (PI1) | 9.646 | 0.219 |
| vdd: flip-flops | 24 | 28.730 (FL0) | 25.314 | 3.416 |
| vss: START line stages | 50 | 11.168 (S16b) | 10.788 | 0.380 |
| vss: STOP line stages | 50 | 14.699 (P16b) | 14.124 | 0.575 |
| vss: flip-flops | 24 | 37.204 (F15) | 35.183 | 2.021 |

An independent run gave the STOP line's ground path 14.5 ohm against the START line's 10.4 ohm;
here 14.1-14.7 against 10.8-11.2 ohm (the START figure is 0.4-0.8 ohm higher; the two runs'
targets may differ, not investigated).

## Verdicts

| gate | delay line | Vernier |
|---|---|---|
| clock spread | 0.000 < 0.95 ohm: PASS | 0.000 < 3.9 ohm: PASS |
| stage supply (largest) | vdd 14.9, vss 15.6 ohm against 3.6: **FAIL** | vdd 10.1, vss 14.7 ohm against 0.48: **FAIL** |

Both supply failures are on the unmet list (`spec/unmet.yaml`, rows `p2p_supply_delayline`,
`p2p_supply_vernier`); `tests/test_p2p.py` fails when the check's verdict and the list disagree.
What they mean: a stage's whole peak current through 10-15 ohm is a drop of 8-85 mV (a dinv6 at ss_1p08_120: 0.75 mA x 10.6 ohm; a dinv14
at ff: 5.8 mA x 14.7 ohm). The gate counts all of that as a code-width error. The part common to
every stage of a line changes the line's delay, hence the LSB, not the DNL; what differs from
stage to stage along line A or B is 0.08-0.18 ohm in the delay line (under its gate) and 0.2-0.6 ohm
in the Vernier (the gate is 0.48). In the Vernier the two lines' common drops differ (vss 14.5
against 11.0 ohm), which moves the LSB; the kit notes record 0.065 LSB of INL from the rails in
an RC simulation of an earlier Vernier layout. The flip-flops' supply (25-37 ohm) has no gate:
no bench measures the flip-flop's threshold against its own supply.

## Planted fault

`tests/cases/faults/tdc_delayline/clock_via_single.patch` (a deliberate test bug, applied to a
copy of `tdc_delayline/layout.py` in a temporary folder): flip-flop 5's clock bar lands on one of
the cell's two clock spines instead of both (one Via3 left out; the spines are joined inside the
cell, so the net stays one net). `tests/test_p2p.py::test_clock_via_fault_fails_the_spread_gate_only_there`
builds the copy, and finds: the C-only extraction's devices line for line the same (1332) and
the clock net's capacitance 145.916 against 145.926 fF; the RC check's clock spread 7.420 ohm
(F5 126.686 ohm, the other fifteen 119.266 ohm) against the 0.95 ohm gate: FAIL, at F5, and the
fifteen others within the gate (layout as drawn today, two `clk` labels; with one label F5 is
137.266 against 129.846 ohm, the same 7.420 ohm).

## Cost and limits

* RC extraction in the tests: delay line about 8 s, Vernier about 46 s, the fault copy about 8 s
  (one core each); the solve is under 1 s (delay line 9,523 nodes, 12,726 resistors). The four
  layout-based tests took 279 s on two cores including the session's layouts through DRC, LVS
  and C-only extraction, which the other layout tests build anyway.
* The supply targets are a stage's and a flip-flop's own source contacts; currents of other
  stages that share the rails (both lines of the delay line switch together) are not combined.
* The supply gate holds the largest resistance, as asked; a spread gate along a line (the DNL
  part) is not in the table.
* Magic's extraction corners (`lrlc`, `hrhc`: via 5-20 ohm against 9, metal 73-103 against
  88 mohm/sq) were not run; figures are its typical style.
* The check relies on Magic's naming: split nodes `<net>.t<k>` / `<net>.n<k>`, unlabelled nets
  `a_<x>_<y>`. A change shows as a stage or flip-flop not found (an error), not as a pass.
