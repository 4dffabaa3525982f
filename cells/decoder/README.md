# therm2bin -- bubble-tolerant thermometer-to-binary decoder

```
.subckt therm2bin t0 t1 t2 ... t15 b0 b1 b2 b3 vdd vss      (cells/decoder/therm2bin.sp)
```

`t1..t15`: the line flip-flops (`t_k = 1`: the start edge had passed stage k at the stop edge).
`t0`: the offset flop (1: the start edge had reached the line at all). `b3..b0`: code 0..15,
`b0` = LSB. Built only from IHP SG13G2 standard cells instantiated by reference; the deck
includes the kit's `sg13g2_stdcell.spice` (`deck.build(..., stdcells=True)`).

## The rule

**code = number of ones among t2..t15, plus (t0 AND t1).**

A ones-counter (Wallace tree) instead of "find the first 1-to-0 transition":

* a swap bubble (last 1 and first 0 exchanged, e.g. `1110100..` for code 3) keeps the number of
  ones, so it reads the exact code;
* each input bit enters exactly one term of a sum, and each term moves by at most one when that
  bit flips; so one flipped bit moves the code by at most 1 LSB, from *any* word, and d flipped
  bits by at most d. A transition detector, by contrast, can jump to a far-away code from one
  bubble, and majority-of-three smoothing only repairs isolated bubbles and costs 15 gates first.

**What t0 does.** It qualifies stage 1 only: a 1 at t1 counts if the offset flop also saw the
edge. A lone t1 with t0 = 0 (a glitch at the line entrance when the edge never arrived) reads 0;
a t0 that is wrong costs at most one LSB. Forcing the whole code to 0 when t0 = 0 was rejected:
one wrong t0 would then blank a whole code (up to 15 LSB), breaking the bound above. The
decoder cannot tell "start edge never arrived" from code 0, nor flag overflow (all 15 set);
`NOT t0` is the underflow flag if the system needs one.

**Proof** (`model.prove()`, `tests/test_decoder.py`, 0.1 s): the netlist file itself is parsed,
every instance evaluated with its kit cell's function (pin order read from the kit's
`.subckt` lines), on all 65536 input words: 0 mismatches against the rule. On the rule:

| pattern set (defined in `rule.py`) | count | bound claimed | found |
|---|---|---|---|
| clean words: code k = t0..tk at 1, plus the all-zero word (code 0) | 17 | exact | exact |
| swap bubbles: code k = 0..14, bits k and k+1 exchanged | 15 | exact | exact |
| single flips: each clean word with one of its 16 bits inverted | 272 | 1 LSB | 1 LSB |
| double flips: each clean word with two bits inverted (all pairs) | 2040 | 2 LSB | 2 LSB |
| any of the 65536 words, any one bit inverted | 1 048 576 | 1 LSB | 1 LSB |

## Structure

15-input Wallace counter: 11 full adders and one `and2` (`x1 = t0.t1`).

| level | adders | inputs -> outputs |
|---|---|---|
| weight 1 | FA1..FA5 | (t2,t3,x1) (t4,t5,t6) (t7,t8,t9) (t10,t11,t12) (t13,t14,t15) |
| weight 1 | FA6, FA7 | (s2,s3,s1) -> s6; (s4,s5,s6) -> **b0** |
| weight 2 | FA8..FA10 | (c2,c3,c1) (c4,c5,c6) -> s8, s9; (s8,s9,c7) -> **b1** |
| weight 4 | FA11 | (c8,c9,c10) -> **b2** (sum), **b3** (carry) |

Full adder from cells (no full-adder cell in the kit): `p = xor2(a,b)`, `sum = xor2(p,c)`,
`carry = nand2(nand2(a,b), o21ai(a,b,c))` = ab + c(a+b). The latest operand of each adder is
put on `c` (one xor to the sum, one gate level to the carry).

A first version used `carry = mux2(p ? c : a)` (34 cells). It passed every logic check but
when `a` alone switches the mux passes it to the carry until `p` follows, and that glitch ran
through the whole carry tree: the slowest step (code 2 + t4) took 1.84 ns at ss_1p08_120. The
two-level majority has no such hazard for a single-input change: worst 1.38 ns.

**Cells:** 56 (22 `sg13g2_xor2_1`, 22 `sg13g2_nand2_1`, 11 `sg13g2_o21ai_1`, 1 `sg13g2_and2_1`),
380 transistors, cell area 22 x 14.5 + 22 x 7.3 + 11 x 9.1 + 9.1 = 588 um^2 (LEF sizes,
before routing). Logic depth: 5 xor2 to b0; 9 cell levels to b2, 10 to b3 (counted by the
Liberty cross-check below; this line said 8 until issue 14).

## Benches (`bench.py`, `stimulus.py`, `waves.py`)

* **logic/delay** (transient): PWL sources play a sequence of words, one per 3 ns slot, 40 ps
  edges, into the decoder; each output loaded by one `sg13g2_inv_1` (own supply, so I(Vdd) is
  the decoder's). `.options reltol=1e-4 trtol=1` (`deck.TIMING_OPTIONS`), `tran 100p`.
  Each output is read 5 ps before the next edge: below 10 % VDD = 0, above 90 % = 1, anything
  between = mid-rail = error. The code read must equal the rule's (the gate model is proven equal
  to the rule, so this is the same as agreeing with the model).
  *Delay* of a step = from the input's 50 % point to the last moment any output enters its final
  10 %-of-rail band (glitches included). *Input capacitance* = |charge drawn from that input's
  source over a step| / VDD, maximum over all steps where it switched (gate and Miller charge).
  *Energy per step* = VDD x charge from Vdd over the slot (integrated: the sampled current rings
  under trapezoidal integration, the charge does not).
* **leak** (DC sweep, the inputs follow a swept index through `table` sources -- in the
  test bench only): quiescent current at clean words (4 in the short form, 17 in the long).

Two forms (`python -m cells.decoder.bench --corners ci --form ci|long`):

* **long** (report): the tour of all 272 ordered pairs of clean words (Eulerian circuit: every
  code-to-code jump), every single flip entered from and left to its clean word (single-input
  steps), every swap, and the 275 double flips with both bits within 3 stages of the edge (where
  real bubbles occur): 1153 slots, 324 distinct words, 19 decks per corner.
* **ci** (tests): 39 slots. The 17 clean words in an order of large jumps, each followed by the
  bubbles (single flips, swaps, double flips) a greedy cover picked so that every cell instance
  sees every input combination it meets over the whole bubble set (268 of 268: this is every
  combination the cells meet over all 65536 words), then the three slowest steps of the long form
  (`stimulus.SLOW_STEPS`). Every one of the 56 single-cell faults (xor->xnor, nand->nor,
  o21ai->a21oi, and->or) changes the code of at least one word of this set (test).

## Results

Both forms: **0 errors** (wrong code or mid-rail) at every corner.

| corner | delay max (long) | delay max (ci) | Cin t0,t1 / t2..t15 | E/step mean / max | I avg @100 MHz, worst | I quiescent |
|---|---|---|---|---|---|---|
| tt_1p20_27  | 884 ps  | 874 ps  | 3.0 / 10.5-13.9 fF | 123 / 645 fJ | 54 uA | 11 nA |
| ss_1p08_120 | 1384 ps | 1369 ps | 2.9 / 9.9-13.1 fF  | 97 / 506 fJ  | 47 uA | 46 nA |
| ff_1p32_m40 | 580 ps  | 574 ps  | 3.2 / 11.1-14.7 fF | 154 / 819 fJ | 62 uA | 14 nA |
| sf_1p08_m40 | 1070 ps | 1061 ps | 3.0 / 10.3-13.6 fF | 98 / 523 fJ  | 48 uA | 2.4 nA |
| fs_1p08_m40 | 1146 ps | 1134 ps | 3.0 / 10.2-13.5 fF | 97 / 505 fJ  | 47 uA | 1.3 nA |

Cin: t0/t1 drive one and2 input; t2..t15 drive xor2 + nand2 + o21ai (the `c` operands, t6,
t9, t12, t15, drive xor2 + o21ai only: ~10.5 fF). E/step mean is over the long form's steps
(mostly one or two inputs); max is a large multi-input jump. "I avg, worst" = one worst step in
every 10 ns period (upper bound); with mean steps it is about 9-12 uA. Slowest steps (long form):
`0111000.. -> 0110100..` and `1100000.. -> 1100100..` (all corners but sf), `1111111111111000 ->
1111011111111000` (sf); the ci form replays them and comes within 1.1 % (the delay depends a
little on history: internal nodes of stacked transistors keep charge from earlier words).

CPU time (ngspice, one thread per deck, measured here):

| bench | per corner | ci corners (5) | wall |
|---|---|---|---|
| ci form: 1 logic deck (39 slots) + 1 leak deck | 45-49 s | 237 s | `tests/test_decoder.py` 2 min 41 s with `TDC_JOBS=2` (incl. the planted-fault deck) |
| long form: 18 logic decks (1153 slots) + 1 leak deck | 982-1290 s | 5723 s | 17.7 min on 8 workers |
| logic model, 65536 words / 56-fault sweep | -- | 0.1 s / 3.3 s | -- |

About 1 s CPU per slot (PSP models, ~100 time points per step at reltol 1e-4). A DC operating
point per word is no cheaper: with the OSDI PSP models nearly every op needs gmin stepping,
about 190 iterations (0.4-0.7 s) each.

## Cross-check: delay against the kit's Liberty timing (issue 14)

`crosscheck.py` sums the kit's own Liberty NLDM delays (`libs.ref/sg13g2_stdcell/lib/*.lib`,
read by `overtake_tdc/liberty.py`) along the longest path of `therm2bin.sp`: each cell looked
up at the slew its driver hands it and the load of its net (the input pins it drives, one
`sg13g2_inv_1` on each output, no wire: the bench's loads), from a 40 ps input edge, with the
worst `when` condition of every arc and the later of the rising and falling arrival carried
per net; then the output's last 40 % of swing (50 % -> 90 %, from its Liberty slew) is added,
because the bench's delay ends when the output enters its final 10 % band. Worst path at all
three views: t5 -> fa2_p -> s2 -> fa6_p -> s6 -> fa7_k -> c7 -> fa10_k -> c10 -> b2 (9 cells:
xor2, xor2, xor2, xor2, o21ai, nand2, o21ai, nand2, xor2). The sum is an upper bound of one
step (every cell on the path switching the slow way), and glitches settle by the latest
arrival, so the measured worst step must lie just under it: within 0.8-1.1 of the sum
(`RATIO_MIN`, `RATIO_MAX`).

| corner (Liberty view) | Liberty sum, b0 / b1 / b2 / b3 (ps) | measured worst ci / long (ps) | ratio ci / long |
|---|---|---|---|
| tt_1p20_27 (typ_1p20V_25C) | 707 / 854 / **913** / 886 | 874 / 884 | 0.957 / 0.968 |
| ss_1p08_120 (slow_1p08V_125C) | 1097 / 1333 / **1428** / 1389 | 1369 / 1384 | 0.959 / 0.969 |
| ff_1p32_m40 (fast_1p32V_m40C) | 462 / 560 / **601** / 584 | 574 / 580 | 0.956 / 0.965 |

`tests/test_decoder.py` holds the simulated and both printed figures to it and shows that a
doubled or halved figure, the fastest step of the same run reported as the worst, and another
corner's figure each fail. sf_1p08_m40 and fs_1p08_m40 have no Liberty view in the kit and are
not cross-checked.

## Limits derived

**Delay.** In one 10 ns reference period the stop edge sets the flops; the code is consumed at
the next reference edge. Budget: t_cq(flop) + t_resolve + t_dec + t_setup(consumer) + skew <=
10 ns. Allowing t_dec <= T/4 = **2.5 ns** leaves 7.5 ns for the rest; with t_cq + t_setup + skew
taken as <= 1 ns (to be confirmed by the flop and consumer owners), 6.5 ns remain for a flop near
the edge to resolve -- hundreds of regeneration time constants at the tens of ps a latch in this
process has, so the decoder does not limit the metastability rate. Measured worst 1.38 ns
(ss_1p08_120): 1.1 ns inside the limit, 8.6 ns of the period left. If the consumer samples on the
opposite clock phase (5 ns), 1.38 ns still leaves 3.6 ns. The tests assert delay < 2.5 ns and
< slot - 0.5 ns (so outputs are read settled).

**Reading.** A flop that resolves late adds its resolution time to the decoder's: the code is
valid t_dec (<= 1.4 ns) after the last input is at its rail; a flop still mid-rail is outside
what this cell can fix.

**Load on the flops.** Each line flop drives at most 14.7 fF (ff_1p32_m40, t3) from the
decoder, the offset flop 3.2 fF: the figures for the flop's output stage.

## Weak points / not done

* Inputs come from ideal PWL sources (40 ps edges), not from the real SR flops; outputs see one
  inverter each. No layout yet: wire capacitance will add to the delay.
* Transistor level checks double flips only near the edge (long: within 3 stages; ci: the cover
  set); all 2040 double flips are proven on the logic model only.
* `SLOW_STEPS` was found by the long form; after any change to the netlist the long form must be
  rerun and the list updated (nothing checks this automatically).
* No Monte Carlo (static logic, full-swing levels; the delay spread is not characterised).
* The sum tree still glitches on multi-input steps; that energy is in E/step.

## Layout

![therm2bin layout (labels hidden)](layout.png)

Generator `layout.py` (`python -m cells.decoder.layout`: place, route, DRC, LVS, extract;
everything under `build/layout/therm2bin/`), placer/router `overtake_tdc/layout/stdrow.py`,
post-layout bench `postlayout.py` (about 2 minutes for the ci corners, not in CI), tests
`tests/test_cell_layouts.py`.

**Size** 155.52 x 14.04 um (2184 um2; cells alone 588 um2): one row of the 56 kit cells,
abutted, under a routing channel of 12 Metal3 tracks.

* The cells are instances of the kit's own layouts, copied from the kit GDS by the export at
  build time; nothing of the kit is in the repository. Their rails (Metal1) join by abutment
  and carry the supply pins (vdd, vss, at the left end); their taps are the built-in ones
  under the rails.
* Routing over the cells: each signal pin gets a Via1 inside its own Metal1 (no Metal1 is
  added to a kit cell), a vertical Metal2 wire straight up to the channel, and each net one
  horizontal Metal3 track there (left-edge assignment). All Via1s of the row are at least a
  Metal2 pitch apart, found per cell over every choice of pin rectangle, so Metal2 wires never
  meet; Metal2 only vertical and Metal3 only horizontal, so nets cross freely. Tracks are used
  every other pitch: on neighbouring tracks long nets coupled up to 15 fF each.
* The cell order is chosen by simulated annealing (fixed seed, reproducible) for short wires
  and few tracks: 0.93 mm of Metal3 against 1.07 mm in netlist order.
* Ports t0..t15, b0..b3 are Metal3 pins on their tracks (the top-level router connects there);
  internal nets are labelled, so the extracted netlist keeps their names.

**Checks.** DRC clean on the full deck (862 rules, density off, 9-25 s). LVS against the CDL
written from `therm2bin.sp` with the kit's standard-cell CDL included: 56/56 cell instances,
104/104 nets, every device inside the cells with W and L (2.5-7 s), and the port order that
`layout.py` declares (`PORTS`, carried on the pin labels in the GDS) against the `.subckt`
line. Magic extraction of the flattened row: 380 transistors, 327 fF of capacitance in all
(0.4 s); the extracted netlist has the layout's declared port order, checked equal to the
schematic's, so `bench.py` runs on it through its `netlist=` argument.

**Pre- vs post-layout** (`python -m cells.decoder.postlayout`, the bench's ci form, 39 words
per corner, each output loaded by one kit inverter):

| corner | errors pre / post | worst delay pre / post (ps) | max input C pre / post (fF) | energy per step pre / post (fJ) |
|---|---|---|---|---|
| tt_1p20_27 | 0 / 0 | 874 / 1277 | 13.50 / 21.80 | 240 / 371 |
| ss_1p08_120 | 0 / 0 | 1369 / 2028 | 12.77 / 21.24 | 189 / 295 |
| ff_1p32_m40 | 0 / 0 | 574 / 842 | 14.38 / 22.58 | 300 / 461 |
| sf_1p08_m40 | 0 / 0 | 1061 / 1656 | 13.23 / 21.76 | 189 / 294 |
| fs_1p08_m40 | 0 / 0 | 1134 / 1678 | 13.05 / 21.49 | 189 / 296 |

Logic unchanged; the worst delay grows by 46-56 % (ss: 2.03 ns against the 2.5 ns limit)
and the load on a flop output from 13.5 to 21.8 fF (printed 14 to 22 before; the table's 13.50 is
13.497). Of the 403 ps added at tt a part is the cells'
own extracted parasitics (the kit's spice netlists have none: a run with only those kept gave
a worst delay of 949 ps, 75 ps above the schematic's -- this page said "about 140 ps" before,
which its own numbers do not give; that run is not repeated here) and the rest the routing. A shorter row (two or three rows with the
channel between them) would roughly halve the wire; not done.

Table and figures: the committed run `cells/decoder/postlayout.json` (rerun for the
cross-checks: the same figures but ss post 2028 ps, printed 2029 before). Cross-checks
(`tests/test_cell_layouts.py`): size from the kit's LEF widths and the channel's tracks, the
Metal3 length measured in the layout, LVS and extraction counts from the netlists, total
capacitance by hand from the geometry (`overtake_tdc/layout/handcap.py`), and each input's
added capacitance as the bench measures it against Magic's on that net. Not cross-checked:
the energy per step.
