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
  short-circuit output noise current per corner (the PSD each trnoise source carries in the TDC
  jitter benches); the method check -- a transient with trnoise sources must give the
  `.noise` PSD within 1 dB over 1-10 GHz (the band of a 30 ps edge, where flicker is 13 dB
  down); and the jitter of a switching 14-stage line, with the same run without noise as the
  simulator's timing floor. NT = 1 ps (trnoise's PSD, 2 NA^2 NT, checked flat to 200 GHz).

## Measured

<!-- begin measured (generated, do not edit) -->
Measured by `python -m cells.inverter.characterise` (455 s wall).

Stage delay in a chain of the same cell (fan-out 1, no wire), ps:

| corner | dinv6 tpHL | dinv6 tpLH | dinv14 tpHL | dinv14 tpLH |
|---|---|---|---|---|
| tt_1p20_27 | 25.93 | 26.26 | 25.93 | 26.26 |
| ss_1p08_120 | 40.94 | 41.39 | 40.94 | 41.39 |
| ff_1p32_m40 | 17.22 | 17.32 | 17.22 | 17.32 |
| sf_1p08_m40 | 34.28 | 30.48 | 34.28 | 30.48 |
| fs_1p08_m40 | 32.23 | 34.99 | 32.23 | 34.99 |

White short-circuit output noise current at the trip point (1 GHz), A^2/Hz -- the PSD of each stage's trnoise source in the TDC jitter benches:

| corner | dinv6 | dinv14 |
|---|---|---|
| tt_1p20_27 | 3.98e-23 | 9.286e-23 |
| ss_1p08_120 | 2.604e-23 | 6.076e-23 |
| ff_1p32_m40 | 5.884e-23 | 1.373e-22 |
| sf_1p08_m40 | 1.473e-23 | 3.438e-23 |
| fs_1p08_m40 | 1.401e-23 | 3.27e-23 |

- trnoise method check (dinv6, tt_1p20_27): mean PSD over 1-10 GHz .noise -167.82 dB, trnoise transient -167.86 dB, error **-0.04 dB** (limit +-1.0 dB: PASS)
- Jitter of a switching dinv6 line (19 edges, tt): 40.3 fs over 14 stages, 10.8 fs per stage; first milestone's hand estimate (eq. 2.4) 79 fs (+96 %); the same run without noise sources: 0.00 fs (the simulator's timing floor).
<!-- end measured -->
