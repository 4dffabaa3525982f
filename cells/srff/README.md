# SR flip-flop (`srff`)

The sampling element of both TDCs: 16 per TDC, the first measuring the offset. Netlist
`srff.sp`, benches `bench.py`, characterisation and this datasheet's measured section
`characterise.py`, layout `layout.py` (see its section below).

```
.subckt srff d db clk q qb vdd vss     q = 1 when d > db at the rising clk edge
```

## Circuit

A StrongARM sense amplifier (tail 8 um, input pair 4 um, cross-coupled NMOS 2 um and
PMOS 1.4 um, precharge PMOS 0.3 um, all L = 0.13 um) decides at the rising clock edge which
input is higher; inverters (0.3/0.45 um) buffer its outputs into a NOR SR latch (NMOS 0.5 um,
PMOS 1.4 um in series pairs) that holds the decision while the amplifier resets (clock low).
Two footers (1 um) tie the discharge nodes x and y to ground on a copy of the clock delayed by
two small inverters: once the inputs have been sampled both halves of the cross-coupled pair
regenerate through equal source conductances whatever the inputs do afterwards (a TDC tap
goes full swing and starves one input device), and the low output stays tied to ground after
the decision. The cell before this one did that with a weak always-on device (0.15/1 um)
between x and y, which degenerated one side and doubled the regeneration time constant (the
redesign study below).

Why this and not the reference thesis's 8-transistor clocked SR latch (its Fig. 3.9): that
latch is transparent while the clock is high, and in a TDC the start edge keeps travelling
after STOP rises, so every later flop would be overwritten. The sense amplifier samples at
the edge, keeps no memory of the previous decision (it precharges every cycle), draws no
static current, and compares two complementary taps differentially -- what the twisted
complementary lines deliver. The buffers between amplifier and latch are there because a
latch driven directly showed a state-dependent offset (the kit notes).

## Benches (`bench.py`)

Each deck: two 2 ns clock cycles; the first leaves a chosen previous decision, the second
samples d/db crossing `lead` before the clock (negative: after). Inputs and clock come
through two `dinv6` delay-line inverters each (the TDC's edge slopes); q and qb drive a unit
inverter each (decoder input). The decision is read just before the next edge and must be
clean; an amplifier decision at the early read that the latch later contradicts, or any
mid-rail level, is an error (the kit notes), never a code.

- **threshold**: parallel bisection (overtake_tdc/staircase.py) of the lead where q flips,
  to 0.02 ps; the offset is the d/db crossing time before the clock edge at the flop's pins.
- **state dependence**: the threshold again after a previous 1, bisected +-1 ps around it.
- **clock to decision**: the slower of the two decisions 30 ps either side of the threshold,
  timed on the amplifier's regeneration nodes (`bench.REGEN`: sp/sm, decided when they are
  half the supply apart), not on the buffered outputs.
- **metastability** (`bench.metastability_regen`): a deck of its own in precise settings
  (gear, reltol 1e-6, 0.5 ps largest step), started from the operating point with the clock
  low (the amplifier precharged, the latch holding 0). The threshold is bracketed on the
  regeneration nodes (the sign of v(sp) - v(sm) read at a fixed time after the edge, a run
  undecided there or whose first decision the read contradicts is an error) by a bisection
  that places its points where the regeneration law puts the threshold; then the decision
  time at offsets either side of it. Each side is fitted on its own (delay against ln of the
  lead beyond the threshold): tau per side, the window per side whose decision would take
  longer than 3 ns; the window is the sum of the two, tau the larger. Timing the first
  buffered output instead (as before) flattened one side: at the metastable point one
  amplifier node sags below its buffer's trip point, which then crosses mid-rail at a fixed
  time; one line through both sides gave tau 15-22 % low and a window orders of magnitude
  small. Short form (CI): 0.01, 0.1, 1 ps, threshold to 1e-4 ps, read 1.5 ns after the edge.
  Long form (typical and ss_1p08_120, `metastability_long.json`): 1 ps down to 1e-8 ps,
  threshold to 1e-21 s, read 3 ns after the edge, at 0.5 and 0.25 ps largest step (the two
  must agree: tau within 2 %, window within a factor 3 per side), and the deep case:
  threshold +- 1e-6 ps at ss_1p08_120, the latch watched to the next edge (q changes at most
  once, never after the 3 ns read time).
- **kick-back** (`bench.kickback`): d and db driven by two `dinv6` each as the TDC taps are; a
  copy of drivers and flop whose clock stays low is the reference; the peak of v(d) - v(d of
  the copy) after the edge and the charge drawn through the pin, inputs static at each
  polarity and crossing at the edge.
- **input capacitance** (`bench.input_capacitance`, clock low): from the tap driver's delay
  against a known 2 fF, and from the charge over a full swing.
- **Monte Carlo** (`mos_tt_mismatch`, seeds 1..N, `setseed` + `reset`): threshold per seed,
  mismatch on the flip-flop's devices only: the drivers and loads of these decks come from a
  copy of the inverter library with the kit's `mm_ok=0` on every device
  (`bench.matched_inverters`), since their delay mismatch is the line's and the clock
  distribution's (0.278 ps at ss_1p08_120 on their own, the redesign study below).
- **swept** (the second bench of the cross-checks below): one transient, a train of clock
  edges 3 ns apart; before each edge d toggles at its own lead, rising before one edge and
  falling before the next, so every lead is played with both input polarities; q is read
  before the next edge and the amplifier's outputs are timed at every edge. A coarse deck
  over the threshold bench's whole range (10 ps steps), then a fine one (1 ps) across the
  step the coarse one found.

## Limits (derived from the TDC specification)

| figure | limit | why |
|---|---|---|
| offset sigma (mismatch) | < 0.30 ps | the Vernier's INL/DNL budget of the first milestone assumed 0.3 ps |
| state dependence | < 0.10 ps | 0.014 LSB of the smallest (7 ps) LSB, invisible in DNL; the simulator's own timing noise is about 0.01-0.03 ps |
| clock to decision | < 500 ps | the decoder and a 5 ns code window must fit in the 10 ns period |
| window still undecided 3 ns after the edge | < 1e-6 fs | 3 ns = the 5 ns code window minus the Vernier line and the decoder; under 1e-10 of conversions per flop for LSB >= 7 ps |

The offset itself is systematic (the amplifier integrates for some 25 ps after the clock
edge before it regenerates): it is common to all 16 flops and only shifts the TDC offset.

## Measured

<!-- begin measured (generated, do not edit) -->
Measured by `python -m cells.srff.characterise --long`.

| corner | threshold offset (ps) | state dependence (ps) | clock to decision (ps) | tau d side (ps) | tau db side (ps) | window d side (fs) | window db side (fs) | window undecided at 3 ns (fs) |
|---|---|---|---|---|---|---|---|---|
| tt_1p20_27 | -23.11 | -0.03516 | 76.44 | 32.57 | 31.75 | 7.98e-36 | 1.03e-36 | 9.01e-36 |
| ss_1p08_120 | -37.47 | -0.08984 | 123.9 | 57.44 | 56.72 | 2.18e-18 | 1.41e-18 | 3.59e-18 |
| ff_1p32_m40 | -15.49 | 0.01172 | 50.49 | 19.4 | 18.88 | 4.73e-63 | 9.95e-65 | 4.83e-63 |
| sf_1p08_m40 | -31.02 | 0.04297 | 122 | 58.08 | 57.99 | 1.78e-18 | 1.88e-18 | 3.66e-18 |
| fs_1p08_m40 | -27.86 | -0.08984 | 114.5 | 62.33 | 61.11 | 5.02e-17 | 2.54e-17 | 7.56e-17 |

Clock to decision and the metastability figures are timed on the amplifier's regeneration nodes (sp/sm: decided when they are half the supply apart). Each side of the threshold is fitted on its own (delay against ln of the lead beyond it, 0.01, 0.1, 1 ps, the threshold bracketed to 0.0001 ps in the precise settings); the window is the sum of the sides', tau the larger side's.

- Monte Carlo at tt_1p20_27 (20 seeds): offset mean -23.087 ps, sigma **0.190 ps** (limit 0.3 ps: PASS)
- Monte Carlo at tt_1p20_27 (200 seeds): offset mean -23.109 ps, sigma **0.208 ps** (limit 0.3 ps: PASS)
- Monte Carlo at ss_1p08_120 (200 seeds): offset mean -37.457 ps, sigma **0.371 ps** (limit 0.3 ps: FAIL)
- State dependence, worst corner: 0.090 ps (limit 0.1 ps: PASS)
- Clock to decision (the slower of the 0 and 1 decisions at 30 ps overdrive), slowest corner: 124 ps (limit 500 ps: PASS)
- Undecided 3 ns after the edge: window 7.6e-17 fs (limit 1e-06 fs: PASS)
- The metastability bench's short form: 112 runs, 9.9 CPU-min for the 5 corners (at most 2.3 per corner)

Disturbance of the line tap (d and db driven by two `dinv6` each, as the taps are): the peak of v(d) against an unclocked copy of drivers and flop, and the charge the clock edge draws through the d or db pin, worst of d low, d high, d rising and d falling at the edge; the d pin's capacitance with the clock low, by the driver's delay against a 2 fF capacitor and by the charge over a full swing.

| tap at corner | kick-back on d, worst (mV) | charge from the driver, worst (fC) | input C by delay (fF) | input C by charge (fF) |
|---|---|---|---|---|
| tt_1p20_27 | 84.61 | 7.285 | 3.905 | 4.854 |
| ss_1p08_120 | 66.86 | 6.075 | 3.904 | 4.765 |
| ff_1p32_m40 | 94.67 | 8.645 | 3.949 | 4.935 |
| sf_1p08_m40 | 57.35 | 6.283 | 3.968 | 4.859 |
| fs_1p08_m40 | 77.09 | 6.594 | 3.926 | 4.961 |

![clock to decision](clk_to_decision.png)
<!-- end measured -->

## Cross-checks (issue 14)

`crosscheck.py`; the short form runs in `tests/test_srff.py` (the swept bench at the `ci`
corners, about 22 CPU-seconds per corner), the long form is `python -m cells.srff.crosscheck
--long` (60 Monte Carlo seeds, about 12 CPU-minutes), committed as `crosscheck_long.json` and
read by the same tests (refused if the netlists changed since).

| figure | second measurement | tolerance |
|---|---|---|
| threshold offset (bisection) | the swept bench's literal decisions, d rising and d falling: the figure must lie in both brackets | +-0.25 ps beyond the 1 ps bracket |
| clock to decision (slower decision at 30 ps overdrive) | the swept bench's amplifier timing of the four cases (d rising/falling, caught/missed), interpolated at 30 ps overdrive; the slowest | +-5 % |
| offset sigma (seeds 1..20) | Monte Carlo over seeds 2001..2060 | ratio within 1/1.6..1.6 (the 99 % scatter of two such samples is 0.58..1.55) |

<!-- begin crosscheck (generated, do not edit) -->
<!-- end crosscheck -->

Both benches time the decision on the regeneration nodes (`bench.REGEN`); the table is from
`bench.swept_threshold` and the short characterisation (both in tests/test_srff.py). On the
cell before the footers, timing the first buffered output instead gave 72-213 ps, 31-61 %
above the regeneration-node figures: the buffer's own delay.

The tests also feed each comparison a doubled, a halved and a sign-flipped threshold, a
doubled and a halved clock to decision, the faster of the two decisions, a doubled and a halved
sigma, and a sweep whose falling-input decisions are inverted (a swapped polarity leaves no
clean step): each fails.

**What was wrong** (issue 14, on the cell before the footers). The clock to decision was the *faster* of the two decisions at the largest
overdrive (`bench.metastability` took the minimum): a minimum printed where the limit (< 500 ps)
and the slowest-corner line want the maximum. The decision against a late input (the input
still moving the wrong way while the amplifier integrates) is the slower one: the old figure
was 7 % below it at tt and 14-17 % at ss, sf and fs, and 8-18 % below the swept bench's slowest
case (ff: 1 %, the two decisions take the same time there). The figure is now the slower decision: the slowest corner is ss_1p08_120 at 213 ps
(it was printed as 179 ps); still inside the 500 ps limit. The threshold offsets and the
sigma agreed with their checks as printed.

## Redesign study (issue 22)

The cell before this one (an always-on 0.15/1 um equaliser between x and y) missed two of its
gates: the 3 ns window after extraction (2.9e-4 fs at ss_1p08_120, tau 151 ps) and the offset
sigma over 200 seeds (0.330 ps at typical). Its datasheet timed the first buffered output,
where one side of the threshold is compressed; the bench now times the regeneration nodes
(`bench.REGEN`, each side fitted on its own).

**Why it was slow.** Long after a near-threshold edge d = VDD and db = 0: x hangs on the tail
through XM1, y only through the equaliser, so XM4 is degenerated and one side feeds back 3.6-3.8
times less than the other. The hand model (`python -m cells.srff.regen`, sizing/srff_regen.py:
a seven-node linearisation at the metastable balance) puts the cost at a factor 1.9-2.0 on tau,
and that layout's wire C (3.1 fF on each node, 0.8 fF between) at a further +37 %. With the
footers on a delayed clock both halves see the same source conductance: the hand model gives
56.8 ps at ss_1p08_120 for this cell without wire, 77.6 ps with the old layout's wire C and
69.6 ps with this layout's (2.2 fF on each node, 0.35 fF between; scratch run of
`sizing.srff_regen.run_point` on srff.sp, the wire added with `with_wire`).

**Candidates** (`python -m cells.srff.study`, netlists in `study/`; regeneration at
ss_1p08_120 with the threshold bisected to 2e-16 s in precise settings, tau per side from the
decision times at 1e-3 ps and 1 ps; offset sigma at tt_1p20_27 over seeds 1..40 in the
flip-flop bench's settings):

<!-- begin study (generated, do not edit) -->
<!-- end study -->

**What the footer cell changed** (the measured section above against the same benches on the
cell before it, commit 2e5eaae's datasheet): tau at ss_1p08_120 57.4 ps against 112 ps on the
regeneration nodes, the 3 ns window 3.6e-18 fs against 3.2e-7 fs before layout (after layout:
the section below). The price is the 4 um input pair: kick-back on the tap at its edge 57-95 mV
against 29-47 mV (charge from the driver 6.1-8.6 fC against 3.0-4.3 fC), input capacitance
3.9 fF by the driver's delay against 2.1 fF (4.8-5.0 fF by charge against 2.4-2.5 fF). By hand
the input device's gate capacitance with its source grounded is 6.3 fF at typical (2u: 3.2 fF;
sizing.delay_model `cgg_avg`); both measurements sit at 0.6-0.8 of it, the same share as on the
old cell, since the input device's source follows the tail node. The larger input C lengthens
the delay line's stage: its LSB at typical 28.7 ps against 27.5 ps (tdc_delayline/postlayout.json,
schematic). The long-form metastability (`metastability_long.json`): tau 32.1 ps (typical) and
57.0 ps (ss_1p08_120) at both time steps, windows agreeing within 2 %, and the deep case (1e-6 ps
either side at ss_1p08_120) decides once, 1.06 ns after the edge, q never crossing again.

**Where the threshold sigma comes from** (`python -m cells.srff.study_sigma`, netlists in
`study/sigma/`, results `study_sigma.json`; each Monte Carlo over seeds 21..60 unless the
table says otherwise):

<!-- begin sigma (generated, do not edit) -->
Measured by `python -m cells.srff.study_sigma` (results: `cells/srff/study_sigma.json`).

| netlist (study/sigma/) | corner | drivers' mismatch | seeds | offset mean (ps) | offset sigma (ps) |
|---|---|---|---|---|---|
| bigdel | ss_1p08_120 | off | 21..60 | -37.13 | 0.433 |
| fing4 | ss_1p08_120 | off | 21..60 | -41.31 | 0.411 |
| fing8 | ss_1p08_120 | off | 21..60 | -43.59 | 0.453 |
| g_d | ss_1p08_120 | off | 21..60 | -37.47 | 0.036 |
| g_f | ss_1p08_120 | off | 21..60 | -37.49 | 0.029 |
| g_in | ss_1p08_120 | on | 21..60 | -37.45 | 0.313 |
| g_latch | ss_1p08_120 | on | 21..60 | -37.43 | 0.284 |
| g_mt | ss_1p08_120 | off | 21..60 | -37.43 | 0.238 |
| g_none | ss_1p08_120 | on | 21..60 | -37.43 | 0.278 |
| g_rst | ss_1p08_120 | on | 21..60 | -37.43 | 0.281 |
| g_tail | ss_1p08_120 | on | 21..60 | -37.43 | 0.389 |
| g_xc | ss_1p08_120 | on | 21..60 | -37.44 | 0.319 |
| in4 | ss_1p08_120 | on | 21..220 | -37.48 | 0.424 |
| in4 | ss_1p08_120 | off | 21..60 | -37.37 | 0.423 |
| in4 | tt_1p20_27 | on | 21..220 | -23.12 | 0.247 |
| in4 | tt_1p20_27 | off | 21..60 | -23.05 | 0.235 |
| in6 | ss_1p08_120 | on | 21..60 | -37.73 | 0.478 |
| nofoot | ss_1p08_120 | on | 21..60 | -37.57 | 0.456 |
| noxpre | ss_1p08_120 | off | 21..60 | -29.51 | 0.386 |
| nx_t16 | ss_1p08_120 | off | 21..60 | -28.91 | 0.389 |
| nx_t16_xc4 | ss_1p08_120 | off | 21..60 | -31.71 | 0.718 |
| nx_xc1 | ss_1p08_120 | off | 21..60 | -26.60 | 0.439 |
| slowdel | ss_1p08_120 | on | 21..60 | -38.37 | 0.486 |
| tail16 | ss_1p08_120 | off | 21..60 | -37.03 | 0.392 |
| tailL | ss_1p08_120 | off | 21..60 | -39.38 | 0.425 |
| xc1 | ss_1p08_120 | off | 21..60 | -35.71 | 0.432 |
<!-- end sigma -->

- **The bench's own drivers.** With mismatch on the bench's clock and data inverters only
  (`g_none`, every flip-flop device mm_ok=0) the threshold moved by 0.278 ps (sigma) at
  ss_1p08_120: that is the drivers' delay mismatch, which belongs to the line and the clock
  distribution (the TDCs' Monte Carlo holds it), not to the flip-flop. The cell's Monte Carlo
  decks now switch it off (`bench.matched_inverters`); the sigma below is the flip-flop's own.
- **The tail device dominates at ss_1p08_120**, not the input pair: XMT alone gives 0.238 ps
  (`g_mt`), the footers 0.029 and their clock delay 0.036. The sensitivity breakdown
  (`sens/in4/ss_1p08_120`: each device's gate shifted 10 mV, W 1 %, L 2 nm, weighed with the
  kit's mismatch sigmas) says why: a 10 mV higher tail threshold moves the decision threshold by
  0.53 ps, because the tail turns on later on the clock edge and integrates for longer; the
  cross-coupled NMOS XM3/XM4 follow (0.18 and 0.15 ps from their threshold voltages), the input
  pair is third (0.04-0.09 ps). The breakdown's root sum of squares (0.57 ps) is inflated by the
  bench's numerical scatter: devices of the SR latch, which cannot move the threshold, show
  shifts of 0.03-0.09 ps.
- **What was tried** (three levers, each measured; none reaches the 0.30 ps limit at
  ss_1p08_120): (1) the input pair's area: with 4 um the sigma at typical is 0.247 ps over 200
  seeds (`in4`, drivers' mismatch on), and 6 um changes nothing at ss_1p08_120 (`in6` 0.478
  against 0.479 over seeds 21..60, drivers' mismatch on); (2) every core device split into 4 or 8
  parallel instances, which averages the kit's per-instance length mismatch (2 nm whatever the
  width): 0.411 and 0.453 against 0.423 ps (`fing4`, `fing8`); (3) the tail and the
  regenerative devices: tail 16 um 0.392, tail 16/0.26 um 0.425, no precharge of x/y 0.386,
  both 0.389, cross-coupled NMOS 1 um 0.432, 4 um 0.718, a local clock buffer for the tail and
  a 0.7 um PMOS pair put some seeds' thresholds more than 3 ps from the nominal (no sigma).
  With 40 seeds a sigma is known to about +-11 %, so only the 4 um cross-coupled pair and the
  clock buffer differ clearly from the committed cell. The committed cell keeps the 4 um input
  pair and 8 um tail: the levers that might gain 5-10 % cost a new layout and the limit needs
  about 30 %.

## Layout

![srff layout](layout.png)

Generator `layout.py` (`python -m cells.srff.layout`: draw, DRC, LVS, extract; everything
under `build/layout/srff/`), post-layout bench `postlayout.py` (several minutes, not in CI),
tests `tests/test_cell_layouts.py`. Every device size is read from `srff.sp`; the rows follow
the devices' heights (the same generator draws a 6 um input pair and a 12 um tail, DRC and
LVS clean, 59 rows: the cell flow run on a copy of `srff.sp` with XM1/XM2 at 6 um and XMT at
12 um, not committed).

**Size** 7.14 x 20.09 um (143.4 um2), 14 columns by 49 rows (the previous layout, commit
2e5eaae: 7.14 x 17.63 um, 43 rows), two bands, each a tap row, nmos, pmos and a tap row:

| band | devices, columns 0 ... 13 (left half, centre, right half) |
|---|---|
| 2 (top) | latch: LN3/LP3 (r), LN4/LP4 (qb) - LN2/LP2 (q), LN1/LP1 (s); n below its gate row, p above |
| 1 | sense amplifier, bottom to top: M1, MT (centre), M2 with their gates on the row next to the bottom edge; the delay inverters' n halves D2N / D1N at the edges; the footers F1 / F2; then, sharing the gate row GB, BN2/BP2 (buffer of sp), M3/M5, M4/M6, BN1/BP1 (buffer of sm) and D2P / D1P at the edges; on top R3, R1 - R2, R4 |

**Sense amplifier.** Each half is one column of devices from vss to vdd, MT-M1-M3-M5-R1: x is
M1's drain strip continued on its track into M3's source strip, sm is M3's drain strip
continued across the gate row into M5's and R1's (sp, y the mirror images). The half-circuits
are mirror images about the centre line between columns 6 and 7 (template transform MY): the
input pair, the footers, the cross-coupled pairs, the resets and the buffers; the tail MT
sits on the centre line. The cross-coupled gates are contacted on the outer tracks; the
drains sm and sp face each other three columns apart with nothing between them above MT.
Each drain reaches the other half's gate through one Metal2 row and a Metal3 hop, sm two rows
above the gate row and sp two rows below it (the one wiring the other turned half a turn
about the centre). The buffers' gate contacts abut the cross-coupled pair's in Metal1, so sm
and sp carry no wire for them. x and y reach their resets R3/R4 (on the buffers' pmos) on a
Metal3 riser each. The clock delay is D1 at the right edge (clk -> ckn) and D2 at the left
edge (ckn -> clkd, on one Metal2 row to both footers' gates); their 0.15 um n halves are
three columns wide (the kit's cell widens such a finger's Activ at the contacts) and sit
below the footers. The two vss rails meet in metal only in the TDC layouts' stripes; in the
cell they meet through the substrate taps (as the kit's LVS deck connects them).

**Extracted capacitance** (`python -m cells.srff.layout`, then `python -m
overtake_tdc.layout.pex build/layout/srff/srff.gds --top srff --net sm sp x y`: a net's
figure is the sum of every capacitor in Magic's netlist with the net at one end, to the
substrate (vss), the n-wells (vdd) and every other net; the pair rows below are the same sums
in `build/layout/srff/srff_pex.sp`):

| net pair | extracted C (fF) | difference |
|---|---|---|
| d / db | 0.52 / 0.54 | -0.02 |
| x / y | 2.99 / 2.96 | +0.02 |
| sm / sp | 2.51 / 2.61 | -0.09 |
| s / r | 2.09 / 2.19 | -0.09 |
| q / qb | 2.63 / 2.54 | +0.09 (latch) |

sm and sp carry 2.16 and 2.25 fF of wire to the substrate, the supplies and other nets, and
0.35 fF between them; the previous layout (commit 2e5eaae, the same extraction) had 3.08 and
3.14 fF and 0.82 fF between them. Of the 0.35 fF, 0.15 fF is each half's gate wiring beside
its own drain strap (0.075 fF a half), 0.08 fF the two drain strips three columns apart and
0.10 fF the two crossings (extractions of this layout with the wiring taken apart: the hops
left out, then the crossing rows too). x and y carry 2.99 and 2.96 fF (2.31 and 2.27 fF
before): M1's drain strip is twice as long (4 um), the footers hang on them, MT (8 um) puts
M3 three rows above M1, and the riser to the reset costs them about 1.1 fF (extraction
without it). With the crossing rows one either side of the gate row the extraction gave
sm-sp 0.44 fF; a Metal2 shield on the gate row between them, tied to the clock spine, would
cut their coupling from 0.35 to 0.29 fF but add 0.11 fF to each node and 0.39 fF to the
clock: not drawn. What sm and sp see differently: MT's vss strip faces sm, its tail strip
sp (sp-tail 0.21 fF, sm-tail 0.00 fF), and the clock delay at the two edges couples clk 0.26
/ 0.21 fF and ckn 0.03 / 0.11 fF onto sm / sp. The clock nets carry wire of their own: clk
6.45 fF (5.68 fF before; the mirror image of the Metal3 drop to D1, beside r, is 1.0 fF of
it and keeps s and r matched), ckn 3.52 fF and clkd 2.39 fF (0.82 fF between them): the
footers' clock comes later than in the schematic, which only the post-layout bench shows.

**Checks.** DRC clean on the full deck (862 rules, density off), 20 s. LVS against the CDL
written from `srff.sp`: 29/29 devices with W and L, 18/18 nets (3.8 s). The internal nets
carry text labels (s, r, sm, sp, x, y, tail, clkd, ckn, n1, n2), so the extracted netlist
keeps their names and `bench.py` reads `v(xff.s)`, `v(xff.r)` on it unchanged. Magic
extraction: 29 devices, 112 capacitances, 29.6 fF in all (0.3 s); the extracted subcircuit
has the port order `layout.py` declares (`PORTS`, carried on the pin labels in the GDS),
which LVS checks against the `.subckt` line, so `netlist=build/layout/srff/srff_pex.sp`
drops into every bench. Figures of this section: `python -m cells.srff.layout` on the commit
that brought this layout.

**Pre- vs post-layout** (`python -m cells.srff.postlayout`: the schematic and the extracted
netlist at the five `ci` corners; threshold bisected to 0.01 ps, clock to decision 0.1-30 ps
either side of it, tau and the 3 ns window from the metastability bench's short form on the
regeneration nodes, each side fitted on its own):

<!-- begin postlayout (generated, do not edit) -->
Made by `python -m cells.srff.postlayout` (committed run `cells/srff/postlayout.json`, 13 minutes of wall time).

| corner | offset (ps) | clk->decision at -10 / +10 ps (ps) | at -1 / +1 ps (ps) | tau (ps) | window undecided at 3 ns (fs) |
|---|---|---|---|---|---|
| tt_1p20_27 pre | -23.11 | 62.7 / 80.3 | 149.4 / 140.0 | 32.6 | 9.01e-36 |
| tt_1p20_27 post | -27.78 | 68.8 / 91.1 | 226.9 / 189.7 | 43.8 | 1.64e-25 |
| ss_1p08_120 pre | -37.47 | 115.0 / 134.3 | 279.1 / 261.7 | 57.4 | 3.59e-18 |
| ss_1p08_120 post | -44.93 | 127.4 / 156.0 | 417.7 / 370.9 | 74.3 | 5.09e-13 |
| ff_1p32_m40 pre | -15.49 | 40.8 / 51.4 | 86.3 / 81.1 | 19.4 | 4.83e-63 |
| ff_1p32_m40 post | -18.54 | 44.2 / 58.4 | 130.5 / 107.1 | 26.7 | 1.16e-44 |
| sf_1p08_m40 pre | -31.02 | 102.2 / 130.5 | 227.9 / 220.4 | 58.1 | 3.66e-18 |
| sf_1p08_m40 post | -36.87 | 109.8 / 146.6 | 344.7 / 304.6 | 74.2 | 1.90e-13 |
| fs_1p08_m40 pre | -27.86 | 93.0 / 118.5 | 246.2 / 224.6 | 62.3 | 7.56e-17 |
| fs_1p08_m40 post | -33.73 | 100.8 / 129.7 | 357.5 / 306.5 | 80.5 | 3.30e-12 |

| net pair | extracted C (fF) | difference |
|---|---|---|
| d / db | 0.52 / 0.54 | -0.02 |
| x / y | 2.99 / 2.96 | +0.02 |
| sm / sp | 2.51 / 2.61 | -0.09 |
| s / r | 2.09 / 2.19 | -0.09 |
| q / qb | 2.63 / 2.54 | +0.09 |
<!-- end postlayout -->

The layout's capacitance on x/y and sm/sp slows the discharge before regeneration and the
regeneration itself: clock to decision grows by 7-16 %, tau by 28-38 % (sm/sp carry 2.56 fF
of wire on about 9.55 fF of devices), and the systematic offset (common to all flops, a TDC
offset) grows from -23.11 to -27.78 ps at tt. The slowest clock to decision at 10 ps
overdrive, 156.0 ps, stays inside its limit (500 ps). **The window undecided at 3 ns meets its
limit**: 3.30e-12 fs at the worst corner after layout against the 1e-6 fs limit (3.59e-18 fs
at ss_1p08_120 before layout), from tau 74.3 ps at ss_1p08_120 after layout: more than 10^5
times under the limit at every `ci` corner (the hand model with this layout's wire C gave
69.6 ps at ss_1p08_120). The cell before the footers had 2.91e-4 fs and tau 151 ps there
after its layout. Not measured after layout: Monte Carlo offset sigma and state dependence.

Table and figures: the committed run `cells/srff/postlayout.json`. Cross-checks: size from the
grid, LVS and extraction counts from `srff.sp`, the matched nets' and the total capacitance by
hand from the geometry (`overtake_tdc/layout/handcap.py`), `tests/test_cell_layouts.py`; tau
two ways, against the characterisation and, after layout, against tau before it scaled by
the sm/sp node capacitance (device table plus the extracted wire), the threshold against the
characterisation, the limits against the specification's gates,
`tests/test_layout_crosscheck.py`.
