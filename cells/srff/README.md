# SR flip-flop (`srff`)

The sampling element of both TDCs: 16 per TDC, the first measuring the offset. Netlist
`srff.sp`, benches `bench.py`, characterisation and this datasheet's measured section
`characterise.py`, layout `layout.py` (see its section below).

```
.subckt srff d db clk q qb vdd vss     q = 1 when d > db at the rising clk edge
```

## Circuit

A StrongARM sense amplifier (tail 4 um, input pair 2 um, cross-coupled NMOS 2 um and
PMOS 1.4 um, precharge PMOS 0.3 um, all L = 0.13 um) decides at the rising clock edge which
input is higher; inverters (0.3/0.45 um) buffer its outputs into a NOR SR latch (NMOS 0.5 um,
PMOS 1.4 um in series pairs) that holds the decision while the amplifier resets (clock low).
A weak always-on device (0.15/1 um) joins the two discharge nodes so that the low output
stays tied to ground if the inputs swap after the decision.

Why this and not the reference thesis's 8-transistor clocked SR latch (its Fig. 3.9): that
latch is transparent while the clock is high, and in a TDC the start edge keeps travelling
after STOP rises, so every later flop would be overwritten. The sense amplifier samples at
the edge, keeps no memory of the previous decision (it precharges every cycle), draws no
static current, and compares two complementary taps differentially -- what the twisted
complementary lines deliver. The buffers between amplifier and latch are there because a
latch driven directly showed a state-dependent offset (kit-notes).

## Benches (`bench.py`)

Each deck: two 2 ns clock cycles; the first leaves a chosen previous decision, the second
samples d/db crossing `lead` before the clock (negative: after). Inputs and clock come
through two `dinv6` delay-line inverters each (the TDC's edge slopes); q and qb drive a unit
inverter each (decoder input). The decision is read just before the next edge and must be
clean; an amplifier decision at the early read that the latch later contradicts, or any
mid-rail level, is an error (kit-notes), never a code.

- **threshold**: parallel bisection (overtake_tdc/staircase.py) of the lead where q flips,
  to 0.02 ps; the offset is the d/db crossing time before the clock edge at the flop's pins.
- **state dependence**: the threshold again after a previous 1, bisected +-1 ps around it.
- **clock to decision** vs input lead (10 fs ... 30 ps either side of the threshold), and the
  metastability fit: log-linear delay growth near the threshold extrapolated to 3 ns.
- **Monte Carlo** (`mos_tt_mismatch`, seeds 1..N, `setseed` + `reset`): threshold per seed.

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
Measured by `python -m cells.srff.characterise` (80 s wall on 8 cores).

| corner | threshold offset (ps) | state dependence (ps) | clock to decision (ps) | tau (ps) | window undecided at 3 ns (fs) |
|---|---|---|---|---|---|
| tt_1p20_27 | -25.42 | -0.01953 | 109.4 | 42.73 | 1.54e-25 |
| ss_1p08_120 | -41.3 | -0.01172 | 179.3 | 91.39 | 1.49e-09 |
| ff_1p32_m40 | -17.37 | -0.01953 | 71.26 | 33.49 | 1.13e-34 |
| sf_1p08_m40 | -32.88 | -0.05859 | 163.2 | 77.25 | 3.71e-12 |
| fs_1p08_m40 | -29.27 | -0.05859 | 159.3 | 59.12 | 1.49e-16 |

- Monte Carlo at tt_1p20_27 (20 seeds): offset mean -25.464 ps, sigma **0.252 ps** (limit 0.3 ps: PASS)
- State dependence, worst corner: 0.059 ps (limit 0.1 ps: PASS)
- Clock to decision, slowest corner: 179 ps (limit 500 ps: PASS)
- Undecided 3 ns after the edge: window 1.5e-09 fs (limit 1e-06 fs: PASS)

![clock to decision](clk_to_decision.png)
<!-- end measured -->
