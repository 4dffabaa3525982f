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
| the gates' derivation, the accumulation along a line, and the bench behind them | `overtake_tdc/layout/p2p_bounds.py` |
| RC extraction used by the tests and this page, until the layout flow's own (`overtake_tdc/layout/pex_rc.py`) lands; the check takes only the netlist's path | `tests/p2p_rc.py` |
| tests | `tests/test_p2p.py` |

## Targets

* **Stage** (each `dinv6`/`dinv14` instance of the schematic): the extracted devices gated by the
  instance's input net with one source/drain on a supply and the other on its output net
  (unlabelled nets learnt stage by stage from their driver). The set found must be the cell's
  (model, W, L of every device), else the check stops naming the instance. Supply targets: its
  source contacts on vdd and on vss.
* **Line**: the measuring stages of a delay line, position k = 1..15 between tap k-1 and tap k,
  whose delays are summed into every transition from k on: the delay line's XA1..XA15 and
  XB1..XB15; the Vernier's XS1a/b..XS15a/b (START) and XP1a/b..XP15a/b (STOP), two inverters a
  position. Every other stage delays all transitions alike or none: the delay line's START split
  (XS1..XS3), STOP buffer (XC1, XC2) and load stages XA16, XB16; the Vernier's input buffers
  (XSI, XPI), its eight lead-in positions (XSE, XPE) and load stages XS16, XP16. A stage the
  check cannot place in a line or one of these groups is an error, as is a line missing a position.
* **Flip-flop** (each `srff` instance): the devices channel-connected through the cell's unnamed
  nets to the input pair gated by its d and db nets, plus the clock inverter that reaches that
  group through gates; its clock-gated devices must be the cell's (tail, four precharge devices,
  clock inverter). Clock targets: their gate terminals; supply targets: the source contacts on
  vdd and vss of those groups (the decision path).
* **Clock pin**: the output source/drain terminals of the stage that drives the flip-flop's clock
  net, shorted together: the delay line's STOP buffer XC2 (one pin for all 16), the Vernier's
  STOP-line inverter of each tap (one pin per flip-flop, its riser).
* **Supply pins**: the `vdd` and `vss` port nodes (the pin labels on the straps; since 5e51891
  where the lowest TopMetal1 bus of each net meets its strap).

## Gates (spec/tdc.yaml, derived, `python -m overtake_tdc.layout.p2p_bounds`)

Budget: wire resistance may cost 0.02 LSB through the clock and 0.02 LSB through the supply, at
the TDC's smallest LSB over the CI corners (the DNL and INL limits are 0.25 LSB; the first
milestone's mismatch model takes 0.167 LSB of the DNL at the 99th percentile for the Vernier).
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
* **Stage supply spread** `tdc_*.stage_supply_spread_ohm`: the spread (largest minus smallest)
  of the pin-to-stage resistance over the 15 positions of each line, on each rail.
  - *One stage.* A stage R from the pin sees its supply move by I_peak x R while it switches and
    its delay grows by s x td x I_peak x R, with s the relative delay change per volt of its own
    supply (bench: one stage of a fan-out-1 chain of the cell on its own supply, vdd 50 mV lower
    or vss 50 mV higher, the worse edge), I_peak its peak supply current (same bench) and td its
    delay in the TDC (delay line: tap to tap; Vernier: half the START line's position delay: of
    a position's two inverters, one carries the measured edge on each rail). The current model
    is the conservative one: the stage's whole peak current held for the whole edge.
  - *What a line shares.* A resistance every stage of a line sees alike moves every stage's
    delay alike: the LSB (in the Vernier, START's share adds to it and STOP's subtracts), which
    the RC view's simulation judges against the LSB row, not the DNL or INL. It is reported:
    the table's "stage delay change at the largest", s x td x I_peak x R_largest in LSB.
  - *What varies along a line.* Both TDCs' transitions are running sums of stage delays, so a
    ramp of resistance along a line accumulates. For a linear ramp whose spread over the 15
    positions changes the delay by e between the first and the last, the project's INL
    (endpoint fit, `overtake_tdc/measure.py`) peaks at the middle transition at
    **(N - 1)/8 x e = 1.75 e** (`p2p_bounds.accumulation()`, numpy on the transfer curve; by
    hand: widths grow by e/14 a position, the INL is quadratic, (e/14)/2 x 7 x 7). The DNL of
    the same ramp peaks at 0.46 e. The continuous estimate N/8 gives 1.875 e; the first
    position's delay is in every transition (an offset), which leaves 14 widths. A step of the
    same spread at mid-line gives 3.43 e, a bow fed from both ends of a rail (k x (16 - k))
    1.23 e: the gate assumes a ramp, which is what a uniform rail fed from one end gives (each
    net's strap is on one side of the block); the table's "INL by the model" takes the line's
    measured resistances as they are instead (the numbers of this list: a one-off run of
    `p2p_bounds.accumulation` on these profiles at 380add3).
  - So dR <= 0.02 LSB / (s x td x I_peak) / 1.75, the smallest over the CI corners and both rails.

| corner | s vdd / vss (1/V) | I_peak dinv6 vdd / vss (mA) | I_peak dinv14 (mA) | td delay line / Vernier (ps) | LSB delay line / Vernier (ps) | one stage, delay line vdd / vss (ohm) | spread bound, delay line (ohm) | one stage, Vernier vdd / vss (ohm) | spread bound, Vernier (ohm) |
|---|---|---|---|---|---|---|---|---|---|
| tt_1p20_27 | 2.209 / 2.261 | 1.323 / 1.468 | 3.087 / 3.425 | 32.14 / 36.33 | 28.736 / 9.656 | 6.117 / 5.388 | 3.079 | 0.779 / 0.687 | 0.392 |
| ss_1p08_120 | 2.583 / 2.575 | 0.745 / 0.809 | 1.739 / 1.887 | 50.62 / 56.79 | 45.396 / 14.871 | 9.318 / 8.614 | 4.922 | 1.166 / 1.078 | 0.616 |
| ff_1p32_m40 | 1.923 / 1.989 | 2.254 / 2.470 | 5.259 / 5.763 | 21.26 / 24.20 | 18.983 / 6.772 | 4.120 / 3.636 | **2.078** | 0.553 / 0.488 | **0.279** |
| sf_1p08_m40 | 2.569 / 2.879 | 1.103 / 1.013 | 2.574 / 2.363 | 39.99 / 44.93 | 35.715 / 12.303 | 6.302 / 6.126 | 3.501 | 0.828 / 0.805 | 0.460 |
| fs_1p08_m40 | 2.882 / 2.688 | 0.909 / 1.118 | 2.122 / 2.608 | 41.50 / 46.64 | 37.082 / 11.253 | 6.818 / 5.948 | 3.399 | 0.789 / 0.688 | 0.393 |

**Gates 2.0 ohm (delay line) and 0.27 ohm (Vernier)**, both at ff_1p32_m40 on vss, rounded down
to two digits (0.02 x 18.983 ps / (1.989 /V x 21.26 ps x 2.470 mA) / 1.75 = 3.636 / 1.75 = 2.078
ohm; 0.02 x 6.772 ps / (1.989 /V x 24.20 ps x 5.763 mA) / 1.75 = 0.4883 / 1.75 = 0.279 ohm). The
bench's figures are stored in `p2p_bounds.SENSITIVITY`; `tests/test_p2p.py` re-runs it at typical
(within 1 %) and holds every gate to its derivation from the stored inputs. The model's figures in
the tables below use the same model at its worst corner, ff_1p32_m40 on both rails: 0.00485 /
0.00550 LSB per ohm (vdd / vss) for a dinv6 stage of the delay line, 0.0361 / 0.0410 LSB per ohm
for a dinv14 stage of the Vernier (`p2p_bounds.lsb_per_ohm`).

These gates replace `tdc_*.stage_supply_ohm` (the largest pin-to-stage resistance under 3.6 /
0.48 ohm), written with the check at c2171a0 and never adopted: that gate counted the whole
drop as a code-width error, where the drop every stage shares moves the LSB.

The largest clock resistance has no gate: it is a delay common to every flip-flop (an offset), not
a DNL; against the conversion-time limit its Elmore delay, 129.8 ohm x 399.3 fF = 52 ps, is 1 % of
5 ns. The flip-flops' supply (22-37 ohm) has no gate: no bench measures the flip-flop's threshold
against its own supply.

## Measured

Ohm; a flip-flop's or stage's figure is its worst target node; "(at)" names the instance
(without its X). The delay line carries two `clk` labels (on Metal4 at the root and on Metal3 at
the first level's centre); Magic's RC extraction joins two labels of one net with a zero-length
short (the kit notes), which bypasses the root's riser: the clock figures are given both as
drawn and with the Metal3 label dropped (`--one-clk-label`). The supply figures are the same
either way.

### Before the TopMetal1 buses (layouts of 7c5783b)

RC netlists: `git archive 839c1d8` (layout generators as at 7c5783b) unpacked in a scratch
folder, there `PYTHONPATH=.:tests TDC_BUILD=<scratch>/build python tests/p2p_rc.py` and again with
`--one-clk-label`; the check as of 380add3 on those netlists:
`python -m overtake_tdc.layout.p2p_check <netlist> --block <block>`.

Delay line (two `clk` labels; with one, the clock row reads 129.846 ohm at all sixteen, spread 0.000):

| target group | groups | largest (at) | smallest (at) | spread | gate on the spread | stage delay change at the largest (LSB) | INL by the model (LSB) |
|---|---|---|---|---|---|---|---|
| clock: driver to each flip-flop's clock gates | 16 | 119.266 (F0) | 119.266 (F14) | 0.000 | < 0.95 ohm | - | - |
| vdd: line A stages 1..15 | 15 | 10.630 (A1) | 10.548 (A15) | 0.083 | < 2 ohm | 0.052 | 0.0007 |
| vdd: line B stages 1..15 | 15 | 10.679 (B1) | 10.561 (B15) | 0.119 | < 2 ohm | 0.052 | 0.0009 |
| vdd: line A load stage A16 | 1 | 10.548 (A16) | 10.548 (A16) | 0.000 | - | 0.051 | - |
| vdd: line B load stage B16 | 1 | 10.564 (B16) | 10.564 (B16) | 0.000 | - | 0.051 | - |
| vdd: START split XS1..XS3 | 3 | 10.691 (S3) | 10.633 (S2) | 0.058 | - | 0.052 | - |
| vdd: STOP buffer XC1, XC2 | 2 | 14.895 (C1) | 14.895 (C2) | 0.000 | - | 0.072 | - |
| vdd: flip-flops | 16 | 25.365 (F15) | 25.084 (F14) | 0.281 | - | - | - |
| vss: line A stages 1..15 | 15 | 14.206 (A15) | 14.033 (A1) | 0.173 | < 2 ohm | 0.078 | 0.0014 |
| vss: line B stages 1..15 | 15 | 11.333 (B15) | 11.260 (B1) | 0.073 | < 2 ohm | 0.062 | 0.0005 |
| vss: line A load stage A16 | 1 | 14.214 (A16) | 14.214 (A16) | 0.000 | - | 0.078 | - |
| vss: line B load stage B16 | 1 | 11.339 (B16) | 11.339 (B16) | 0.000 | - | 0.062 | - |
| vss: START split XS1..XS3 | 3 | 14.067 (S1) | 11.250 (S3) | 2.817 | - | 0.077 | - |
| vss: STOP buffer XC1, XC2 | 2 | 15.612 (C2) | 15.597 (C1) | 0.015 | - | 0.086 | - |
| vss: flip-flops | 16 | 37.012 (F15) | 35.593 (F0) | 1.419 | - | - | - |

Vernier:

| target group | groups | largest (at) | smallest (at) | spread | gate on the spread | stage delay change at the largest (LSB) | INL by the model (LSB) |
|---|---|---|---|---|---|---|---|
| clock: driver to each flip-flop's clock gates | 24 | 87.577 (FL0) | 87.577 (FL0) | 0.000 | < 3.9 ohm | - | - |
| vdd: START line stages 1..15 | 30 | 9.893 (S1a) | 9.717 (S15b) | 0.176 | < 0.27 ohm | 0.358 | 0.0070 |
| vdd: STOP line stages 1..15 | 30 | 9.762 (P1a) | 9.671 (P15b) | 0.091 | < 0.27 ohm | 0.353 | 0.0033 |
| vdd: START input and lead-in | 18 | 10.054 (SI1) | 9.894 (SE8b) | 0.160 | - | 0.363 | - |
| vdd: START load stage S16 | 2 | 9.761 (S16b) | 9.690 (S16a) | 0.072 | - | 0.353 | - |
| vdd: STOP input and lead-in | 18 | 9.865 (PI1) | 9.762 (PE8b) | 0.103 | - | 0.357 | - |
| vdd: STOP load stage P16 | 2 | 9.650 (P16b) | 9.646 (P16a) | 0.005 | - | 0.349 | - |
| vdd: flip-flops | 24 | 28.730 (FL0) | 25.314 (F14) | 3.416 | - | - | - |
| vss: START line stages 1..15 | 30 | 10.960 (S15b) | 10.952 (S1a) | 0.008 | < 0.27 ohm | 0.449 | 0.0002 |
| vss: STOP line stages 1..15 | 30 | 14.494 (P15b) | 14.480 (P1a) | 0.014 | < 0.27 ohm | 0.594 | 0.0003 |
| vss: START input and lead-in | 18 | 10.951 (SE8b) | 10.788 (SI1) | 0.163 | - | 0.449 | - |
| vss: START load stage S16 | 2 | 11.168 (S16b) | 10.964 (S16a) | 0.203 | - | 0.457 | - |
| vss: STOP input and lead-in | 18 | 14.478 (PE8b) | 14.124 (PI1) | 0.355 | - | 0.593 | - |
| vss: STOP load stage P16 | 2 | 14.699 (P16b) | 14.498 (P16a) | 0.201 | - | 0.602 | - |
| vss: flip-flops | 24 | 37.204 (F15) | 35.183 (FL0) | 2.021 | - | - | - |

### After the TopMetal1 buses (layouts of 5e51891)

Run: `PYTHONPATH=.:tests TDC_BUILD=build/p2p_doc python tests/p2p_rc.py` (the layouts as the
generators draw them, RC extraction as in `tests/p2p_rc.py`, the check's table), and again with
`--one-clk-label`, at commit 380add3.

Delay line (two `clk` labels; with one, the clock row reads 129.846 ohm at all sixteen, spread
0.000; from the `clk` label at the root instead of the buffer's output: 74.479 ohm to each
flip-flop's nearest clock gate and 99.239 ohm to its worst with both labels, 85.059 / 109.819
ohm with one):

| target group | groups | largest (at) | smallest (at) | spread | gate on the spread | stage delay change at the largest (LSB) | INL by the model (LSB) |
|---|---|---|---|---|---|---|---|
| clock: driver to each flip-flop's clock gates | 16 | 119.266 (F0) | 119.266 (F14) | 0.000 | < 0.95 ohm | - | - |
| vdd: line A stages 1..15 | 15 | 8.319 (A1) | 8.304 (A15) | 0.015 | < 2 ohm | 0.040 | 0.0001 |
| vdd: line B stages 1..15 | 15 | 8.357 (B1) | 8.324 (B13) | 0.033 | < 2 ohm | 0.041 | 0.0002 |
| vdd: line A load stage A16 | 1 | 8.312 (A16) | 8.312 (A16) | 0.000 | - | 0.040 | - |
| vdd: line B load stage B16 | 1 | 8.340 (B16) | 8.340 (B16) | 0.000 | - | 0.040 | - |
| vdd: START split XS1..XS3 | 3 | 8.371 (S3) | 8.324 (S2) | 0.047 | - | 0.041 | - |
| vdd: STOP buffer XC1, XC2 | 2 | 9.615 (C2) | 9.602 (C1) | 0.013 | - | 0.047 | - |
| vdd: flip-flops | 16 | 22.682 (F15) | 22.272 (F14) | 0.411 | - | - | - |
| vss: line A stages 1..15 | 15 | 10.971 (A15) | 10.947 (A1) | 0.024 | < 2 ohm | 0.060 | 0.0002 |
| vss: line B stages 1..15 | 15 | 9.109 (B15) | 9.103 (B1) | 0.006 | < 2 ohm | 0.050 | 0.0000 |
| vss: line A load stage A16 | 1 | 10.986 (A16) | 10.986 (A16) | 0.000 | - | 0.060 | - |
| vss: line B load stage B16 | 1 | 9.116 (B16) | 9.116 (B16) | 0.000 | - | 0.050 | - |
| vss: START split XS1..XS3 | 3 | 10.986 (S1) | 9.104 (S3) | 1.882 | - | 0.060 | - |
| vss: STOP buffer XC1, XC2 | 2 | 12.722 (C2) | 12.711 (C1) | 0.012 | - | 0.070 | - |
| vss: flip-flops | 16 | 34.113 (F15) | 33.968 (F0) | 0.144 | - | - | - |

Vernier:

| target group | groups | largest (at) | smallest (at) | spread | gate on the spread | stage delay change at the largest (LSB) | INL by the model (LSB) |
|---|---|---|---|---|---|---|---|
| clock: driver to each flip-flop's clock gates | 24 | 87.577 (FL0) | 87.577 (FL0) | 0.000 | < 3.9 ohm | - | - |
| vdd: START line stages 1..15 | 30 | 7.843 (S1a) | 7.783 (S15b) | 0.060 | < 0.27 ohm | 0.284 | 0.0031 |
| vdd: STOP line stages 1..15 | 30 | 7.949 (P1a) | 7.918 (P15b) | 0.032 | < 0.27 ohm | 0.287 | 0.0013 |
| vdd: START input and lead-in | 18 | 8.007 (SI1) | 7.845 (SE8b) | 0.163 | - | 0.289 | - |
| vdd: START load stage S16 | 2 | 7.892 (S16b) | 7.777 (S16a) | 0.115 | - | 0.285 | - |
| vdd: STOP input and lead-in | 18 | 8.055 (PI1) | 7.950 (PE8b) | 0.105 | - | 0.291 | - |
| vdd: STOP load stage P16 | 2 | 7.948 (P16b) | 7.905 (P16a) | 0.043 | - | 0.287 | - |
| vdd: flip-flops | 24 | 26.880 (FL0) | 23.811 (F14) | 3.069 | - | - | - |
| vss: START line stages 1..15 | 30 | 8.731 (S15b) | 8.724 (S1a) | 0.007 | < 0.27 ohm | 0.358 | 0.0003 |
| vss: STOP line stages 1..15 | 30 | 11.580 (P15b) | 11.575 (P1a) | 0.005 | < 0.27 ohm | 0.474 | 0.0002 |
| vss: START input and lead-in | 18 | 8.747 (SI1) | 8.704 (SI2) | 0.043 | - | 0.358 | - |
| vss: START load stage S16 | 2 | 8.945 (S16b) | 8.735 (S16a) | 0.210 | - | 0.366 | - |
| vss: STOP input and lead-in | 18 | 11.574 (PE8b) | 11.464 (PI1) | 0.110 | - | 0.474 | - |
| vss: STOP load stage P16 | 2 | 11.796 (P16b) | 11.585 (P16a) | 0.212 | - | 0.483 | - |
| vss: flip-flops | 24 | 34.338 (F15) | 33.928 (FL0) | 0.409 | - | - | - |

What the buses did (stages of the lines, largest resistance): delay line vdd 10.6-10.7 -> 8.3-8.4
ohm, vss 11.3-14.2 -> 9.1-11.0 ohm; Vernier vdd 9.8-9.9 -> 7.8-7.9 ohm, vss 11.0 / 14.5 (START /
STOP) -> 8.7 / 11.6 ohm. The spread along a line fell from at most 0.173 to 0.033 ohm (delay line)
and from 0.176 to 0.060 ohm (Vernier). What remains of the common resistance (8-12 ohm) lies
between the bus and a stage's source contacts, not along the bus.

## Verdicts

| gate | delay line, before / after | Vernier, before / after |
|---|---|---|
| clock spread | 0.000 / 0.000 < 0.95 ohm: PASS | 0.000 / 0.000 < 3.9 ohm: PASS |
| stage supply spread (worst line and rail) | 0.173 (vss, line A) / 0.033 (vdd, line B) < 2.0 ohm: PASS | 0.176 (vdd, START) / 0.060 (vdd, START) < 0.27 ohm: PASS |

Both pass on the layouts of today and passed before the buses; the unmet list holds no
point-to-point row (`tests/test_p2p.py::test_stage_supply_spread_within_gate` checks the gate on
both TDCs and that no `p2p_supply` row stays listed). The model's INL from the measured lines is
at most 0.0031 LSB today (Vernier, vdd, START line; 0.0070 LSB before the buses).

The model's shift of the LSB, as a cross-check figure for the RC view's simulation (not gated):
a stage of the Vernier moves by 0.28-0.29 LSB (vdd) and 0.36 / 0.47 LSB (vss, START / STOP) at
ff_1p32_m40; START's share adds to the LSB and STOP's subtracts, a net -0.12 LSB on vss and
-0.004 LSB on vdd (before the buses -0.14 and +0.005). In the delay line a stage moves by
0.040-0.060 LSB, alike on both lines. These are the conservative model's figures (the whole peak
current held through the whole edge, no charge from the rails' own capacitance); the RC view's
simulation measures the real shift.

## Planted fault

`tests/cases/faults/tdc_delayline/clock_via_single.patch` (a deliberate test bug, applied to a
copy of `tdc_delayline/layout.py` in a temporary folder; it applies unchanged to the bus layout):
flip-flop 5's clock bar lands on one of the cell's two clock spines instead of both (one Via3
left out; the spines are joined inside the cell, so the net stays one net).
`tests/test_p2p.py::test_clock_via_fault_fails_the_spread_gate_only_there` builds the copy and
finds the C-only extraction's devices line for line the same and the clock net's capacitance
within 1 %, and the RC check's clock spread failing at F5 with the fifteen others within the gate.
Figures on the bus layout (`PYTHONPATH=.:tests TDC_BUILD=build/p2p_doc python tests/p2p_rc.py
--fault` at 380add3; two `clk` labels): F5 126.686 ohm, the other fifteen 119.266 ohm, spread
7.420 ohm against the 0.95 ohm gate: FAIL at F5; the supply rows are those of the good layout.

## Cost and limits

* RC extraction (at 92ca5f4): the delay line about 8 s, the Vernier about 46 s, the fault copy
  about 8 s (one core each); the solve is under 1 s (delay line 9,523 nodes, 12,726 resistors).
  `tests/test_p2p.py` with the frozen-table, unmet-list and fault-list tests ran in 182 s on two
  cores on the tree of 380add3 (the session's layouts through DRC, LVS and C-only extraction included).
* The supply model takes one stage's own current only. Stages that switch together (the
  Vernier's START and STOP edges race side by side; the delay line's two lines; a flip-flop
  firing) share rail segments, and their currents add to a stage's drop through the shared part:
  with n such currents the drop, and its spread along a line, grows up to n-fold. Today's spread
  leaves a factor 4.5 under the Vernier's gate (0.060 against 0.27 ohm) and 60 under the delay
  line's.
* Not cross-checked against a simulation: the kit notes record, on one earlier Vernier layout,
  an INL of 0.065 LSB in the RC view against 0.001 LSB in the C-only view, most of it from the
  rails. This model gives at most 0.007 LSB for the layout before the buses. If that layout's
  rails were like 7c5783b's, the model under-reads about tenfold and the gates with it; the RC
  view's simulation of these layouts (not in this tree) decides.
* The gate assumes a ramp along a line; a profile that jumps at mid-line would accumulate twice
  as much for the same spread. The table's "INL by the model" reads the measured profile as it
  is.
* Magic's extraction corners (`lrlc`, `hrhc`: via 5-20 ohm against 9, metal 73-103 against
  88 mohm/sq) were not run; figures are its typical style.
* The check relies on Magic's naming: split nodes `<net>.t<k>` / `<net>.n<k>`, unlabelled nets
  `a_<x>_<y>`. A change shows as a stage or flip-flop not found (an error), not as a pass.
