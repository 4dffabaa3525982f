# overtake-tdc

Two time-to-digital converters for the phase detector of an all-digital PLL (100 MHz
reference), designed at transistor level on IHP SG13G2 (1.2 V `sg13_lv_nmos`/`sg13_lv_pmos`),
laid out, DRC/LVS clean and re-simulated after extraction:

* **tdc_delayline** -- two complementary 15-stage inverter lines, 16 clocked SR flip-flops
  (the first measures the offset) and a bubble-tolerant thermometer-to-binary decoder built
  from kit standard cells;
* **tdc_vernier** -- a Vernier line pair of the same inverter cell, LSB = td1 - td2, the same
  flip-flop as early-late detector and the same decoder; eight lead-in stages with dummy
  flip-flops turn the racing edges' interaction into an offset.

Both are held to one 4-bit specification (`spec/tdc.yaml`, decided and frozen at the first
milestone, [docs/milestone1.md](docs/milestone1.md)) from 1.08 V to 1.32 V, -40 C to 120 C,
five process corners and mismatch. The comparison of the two is
[docs/comparison.md](docs/comparison.md); the datasheets are
[docs/tdc_delayline.md](docs/tdc_delayline.md) and [docs/tdc_vernier.md](docs/tdc_vernier.md).

## Status (first release not cut: the unmet list holds rows)

Everything that is not yet true stands in one list, `spec/unmet.yaml`, printed at the end of
every CI run and by `make unmet` (`overtake_tdc/unmet.py`): every specification figure that
fails, is missing or is refused (too few Monte Carlo samples), with its measured or best
figure, limit, the row's reference figure and where its attempts are recorded; and every part of the
mission not built yet (the looped line, the hand-over views LEF/Liberty/Verilog/CDL of each TDC,
the long form on the current netlists, post-layout figures at all 45 corners) and every open finding (issues 12-13; the flip-flop's threshold sigma over
200 seeds at ss_1p08_120, 0.379 ps against its 0.30 ps gate (0.213 ps at typical); the flip-flop's
threshold on the first edge after a long rest, about 3.5 ps off; its threshold symmetry between
its input polarities, which no gate holds, issue 21; CI on two cores, 68.6 min against the project's 60-minute CI limit, issues 20 and 21). The
list is held against the checker and against the run: a figure not met and not listed fails CI,
and so does a listed figure that is now met; an unbuilt row names the test that proves it met
(`met_by`) and leaves only when that test passed in the run (checked at the end of every run,
`tests/conftest.py`), never because a file appeared. No release is cut while the list holds a
row. Today it holds the delay line's LSB rows (42 of 45 corners, 28.7 ps at typical; after
extraction 32.1 ps at typical and 50.5 ps at ss_1p08_120, `tdc_delayline/postlayout.json`) and
the unbuilt parts above.

Wire and supply resistance (issue 23, open): both TDCs carry TopMetal1 supply buses over
every stripe, and an RC view (`overtake_tdc/layout/pex_rc.py`, each capacitance counted once,
one label per net) is compared with the C-only view at typical
([docs/postlayout-rc.md](docs/postlayout-rc.md)); a point-to-point resistance check holds the
clock paths and the supply along each line ([docs/p2p-resistance.md](docs/p2p-resistance.md)).
Not yet met and listed: the RC view as the judged view (one RC transient costs 20 minutes
to hours of ngspice CPU), the Vernier's RC INL (0.058 LSB against 0.003 on the C-only view at
typical with the buses, 0.109 before them), the well and decoupling capacitance, and the
supply gate's model, which passes the pre-bus layout.

Sign-off (issue 21): the extracted view of both TDCs is judged in CI by the same checker and
rows as the schematic (blocks `tdc_*_pex`: LSB, LSB over PVT, DNL, INL, codes, monotonic at
typical and ss_1p08_120; the long form `python -m tdc_*.postlayout` at the five CI corners, the
datasheets' "After extraction" tables; `tests/test_postlayout_spec.py`). LVS checks the port
order: every layout generator declares its ports once, each pin label carries its index in the
GDS, and LVS and the extracted view compare it with the `.subckt` line. A fixed list of planted
faults, `tests/cases/faults/<design>/` (each file a deliberate test bug applied to a copy, never
a switch in product code), runs on all five designs in every CI run and each fails only the check
it names: one device's W and one device's L 5 nm over the layout's and two ports swapped in a
schematic copy (LVS alone, `tests/test_lvs_faults.py`); a device mis-sized, two nets shorted,
one net opened, a spacing cut in a copy of the layout (LVS or the named DRC rule,
`tests/test_layout_faults.py`); one netlist fault per design against its own check (DNL of
each TDC, the flip-flop's threshold polarity cross-check, the inverter's edge match, the
decoder's logic; `tests/test_netlist_faults.py`). The list itself: `tests/test_fault_list.py`.

The Vernier meets every row of the specification in the CI scope (typical, the four
extremes, 20 Monte Carlo seeds at typical); the delay line meets every row but the LSB
([docs/comparison.md](docs/comparison.md)). The delay line's LSB is one loaded inverter
delay, 27.5 ps at typical, which no sizing brings under 20 ps on SG13G2. The Vernier's LSB is
11.5 ps at typical and 17.6 ps at ss_1p08_120; its two edges race down the lines, and each
flip-flop that fires while the START edge is inside the next stage slows it. Without a
lead-in that bent the first codes (0.15 LSB of INL at typical); eight lead-in stages with
dummy flip-flops give every code the same interaction, an offset (literal INL 0.009 LSB).
What is weakest: the Vernier's INL under mismatch (worst of 20 seeds 0.20 LSB against 0.25;
the 200-seed long form has not been run since the lead-in), the flip-flop under it (sigma
0.379 ps over 200 seeds at ss_1p08_120, the budget assumed 0.30), and its power (about 2 mW).
The figures of this paragraph are those of the flip-flop before issue 22 (footers on a delayed
clock, 4 um input pair): its delay line and Vernier figures on the new cell are in
[docs/comparison.md](docs/comparison.md) once the Vernier's long-form cross-check is re-made
(`python -m tdc_vernier.bench --crosscheck`, then `make report`).

How the figures are made: one transient per corner gives every tap and clock time (the
composite form); the literal two-period conversion, bisected, is the truth it is held
against at typical (committed references). Both TDCs' composite curves agree with their
literal ones to under 0.02 LSB after the offset. The offset and LSB at every CI corner are
the literal ones (T1 and T15 bisected on racing runs after a warm-up period, committed as the
long-form cross-check `tdc_*/crosscheck_long.json`): the composite form's offset rested on the
flip-flop threshold of the cell bench and was 11-29 ps off. Every printed figure has a named
cross-check against a second bench, a literal run or a hand model, listed with its tolerance
and test in [docs/cross-checks.md](docs/cross-checks.md). Nominal runs use the merged simulation view
(`overtake_tdc/simview.py`: identical parallel unit devices as one device with m=N, exact at
tight tolerance and 2-4x faster); Monte Carlo runs keep every unit device.

## Two commands (fresh machine of this kind: Debian, ngspice 45, KLayout 0.30, Magic, kit at `/opt/pdk`)

```sh
make all     # main job: set-up, the whole flow in its long form, datasheets and comparison, then the unmet list
make test    # the tests CI runs: the short form of every bench (.ci/run calls exactly this)
```

`make all` ends by printing the unmet list at the long form's scope and fails only on a figure
that is not met and not on the list (or a listed row that is now met). `make test` ends with
the unmet list at the CI scope, just above pytest's closing line. `.ci/run` first installs those of
the Debian packages the project runs (`make`, `python3`, `python3-venv`, and `patch`, which
applies the planted faults to copies) that are missing
(`apt-get update` first; nothing already installed is upgraded),
then `.ci/check-tools` checks what the machine image provides and no registry serves (ngspice
45, KLayout 0.30, Magic, Netgen, a Python with `klayout` for the kit's DRC/LVS scripts
(`PYTHON_EXE`), the kit under `PDK_ROOT`), naming whatever is missing; then `make test`. It
passes with `HOME` set to an empty folder.

Measured CI time (issues 20 and 21, [docs/ci-time.md](docs/ci-time.md)): `d=$(mktemp -d); git clone .
$d/ci && cd $d/ci && HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` at commit c30d979
(the sign-off of issue 21 in it): **68.6 minutes (4116 s), 455 passed** (pytest 68.2 min); ngspice
106.3 CPU-minutes over 577 runs. **Over the project's 60-minute CI limit**, as before it. The
figures below are the earlier run's, at commit 83667e0,
nothing else running on the machine: **73.0 minutes, 352 passed** (pytest 72.5 min). The project's
CI limit is 60 minutes and issue 20 asks for 45: **CI on two cores is over both.** Before issue 20 it
was 83.3 minutes (337 tests, commit cf92aa6). The Vernier's 20 Monte Carlo decks alone are 41.5
CPU-minutes; every lever that would make a deck cheaper by changing the steps of its transient
moves a tap time by more than the 0.05 ps the issue allows (docs/ci-speed.md), and the levers
that would reach the limits drop or replace a check (docs/ci-time.md says which). ngspice CPU
in that run (`../shared/tools/sim-cpu build/sim`), CPU-minutes: Vernier Monte Carlo 41.5,
Vernier conversion 15.2, delay line literal T1..T4 at sf and fs 10.8, Vernier nominal taps 10.7,
Vernier jitter 7.3, delay line Monte Carlo 6.1, flip-flop Monte Carlo 4.9, delay line
conversion 4.9, delay line jitter 3.5, the flip-flop's other benches 8.6; 121.0 in all (the
decoder's decks run in a private folder and are not in it). Time per test file
(`python -m overtake_tdc.ci_times`, from the JUnit times `make test` writes to
build/test-times.xml; a file's time includes the fixtures its first test set up, and the two
workers run side by side):

| test file | tests | seconds |
|---|---|---|
| `tests/test_ci_speed.py` (its first test sets up both TDCs' characterisation) | 7 | 3762 |
| `tests/test_srff.py` | 10 | 495 |
| `tests/test_decoder.py` | 10 | 491 |
| `tests/test_tdc_layouts.py` | 22 | 342 |
| `tests/test_tdc_crosschecks.py` | 22 | 330 |
| `tests/test_cell_layouts.py` | 22 | 212 |
| `tests/test_layout_drc.py` | 5 | 157 |
| `tests/test_inverter.py` | 7 | 122 |
| `tests/test_tdc_delayline.py` | 5 | 119 |
| the other 19 files | 242 | 286 |

Both create `.venv/` (Python 3.11, packages pinned in `requirements.txt`) on first use.
`PDK_ROOT` defaults to `/opt/pdk`; `PDK` is forced to `ihp-sg13g2` (this machine's default
is sky130A). ngspice runs one single-threaded process per job, `nproc` at a time
(`TDC_JOBS=N` to change it). `make test` runs the tests in two workers (`TEST_WORKERS`):
the TDC benches in one, the layouts, the flip-flop and the rest in the other, so that the
layout tools and Python run beside the simulations; a deck that both workers ask for runs
once (its run folder is locked while it runs).

`make all` is long: on 8 cores the long forms take hours (all 45 corners, 200 Monte Carlo
seeds per corner studied, literal bisection of the transfer curves). Measured CPU time per
run (6 runs side by side, December 2026): delay line about 20 s (taps, two periods), 42 s
(conversion), 10 s (jitter, 2 ps noise step), 16 s (Monte Carlo seed); Vernier about 74 s,
124 s, 25-40 s and 100 s, and 180 s per literal point; a warm racing run (the literal ends of
the cross-checks) 11 s and 50-70 s. The delay
line's long form is about 2.5 hours on 6 cores; the
Vernier's is estimated at 30 CPU-hours (about 4 hours on 8 cores) from these times, and has
not been run since its lead-in was added. It writes:

| where | what |
|---|---|
| `build/sim/<block>/<bench>/<corner>/[<point>/]` | deck, `.spiceinit`, ngspice log, `result.json` of every run (reused only if the deck and every file it includes are unchanged) |
| `build/results/<block>/<bench>/<corner>.json` | measured figures (Monte Carlo: `mc_<corner>.json`) |
| `build/layout/<cell>/` | GDS, DRC/LVS reports, extracted netlists |
| `build/check-full.txt` | the specification table: measured vs limit vs the row's reference figure (written by the unmet step) |
| `build/noise/` | the noise samples of every transient-noise run, named by their content hash |
| `docs/*.md`, `cells/*/README.md` | datasheets and reports (committed, regenerated) |

Steps of the main job, each a target: `make milestone1` (hand analysis), `make cells`
(cell benches and datasheets), `make layout` (cell layouts and post-layout benches),
`make tdc` (both TDCs; `LONG=1` for the long form), `make references` (the literal transfer
curves at typical that CI holds the short form against; committed), `make crosschecks` (the
long-form cross-checks CI reads, committed beside each netlist; about 4 CPU-hours, most of it
the Vernier's), `make shortforms` (each cheaper CI short form against the form it replaced, committed in `docs/ci_speed.json`), `make report`,
`make check` (short scope, fails on any FAIL or missing figure), `make check-full`,
`make unmet` (the unmet list against the stored figures; `LONG=1` for the long form's scope),
`make speedup` (runner speed-up, `docs/runner-speedup.md`), `make clean`.

## Where things are

| path | what |
|---|---|
| `spec/tdc.yaml`, `spec/tdc.frozen.json` | the specification (each limit with its reference figure and reasons) and its frozen limits |
| `overtake_tdc/kit.py` | kit paths, model corner sections, the PVT grid (45 corners) and its subsets |
| `overtake_tdc/deck.py`, `runner.py` | decks for a corner; the parallel ngspice runner |
| `overtake_tdc/simview.py` | the nominal simulation view (identical parallel unit devices merged into one with m=N; Monte Carlo keeps every unit) |
| `overtake_tdc/measure.py`, `staircase.py` | TDC figures from a transfer curve; parallel bisection of transitions |
| `overtake_tdc/spec.py`, `check.py`, `results.py` | the table's guards (a limit may only equal its reference figure or be stricter; the gates of cells and methods); `make check`; stored figures |
| `spec/unmet.yaml`, `overtake_tdc/unmet.py` | the one list of what is not met; `make unmet` |
| `overtake_tdc/tdc.py`, `tdc_bench.py`, `tdc_flow.py` | what both TDCs share: interface, flip-flop bank, decoder; benches; the characterisation flow |
| `overtake_tdc/equal_forms.py`, `shortforms.py` | each cheaper CI short form against the form it replaced (`python -m shortforms` writes `docs/ci_speed.json` and `docs/ci-speed.md`; `tests/test_ci_speed.py` holds them) |
| `overtake_tdc/ci_times.py` | where CI's time goes per test file, from the JUnit times `make test` writes (`docs/ci-time.md`) |
| `overtake_tdc/jitter.py` | the transient-noise method (source sizing, seeded noise sources, PSD, edge times) |
| `overtake_tdc/tdc_report.py`, `comparison.py`, `report.py` | datasheet pages and the comparison |
| `overtake_tdc/layout/` | the layout flow: laygo2 technology for SG13G2, klayout.db export, DRC/LVS/extraction wrappers ([docs/layout-flow.md](docs/layout-flow.md)); `pex_rc.py` the RC view (wire and supply resistance, each capacitance counted once) |
| `overtake_tdc/postlayout_rc.py` | both TDCs on the C-only and the RC extracted view at typical ([docs/postlayout-rc.md](docs/postlayout-rc.md)) |
| `sizing/` | first milestone: device probe, delay/mismatch/noise hand models, ADPLL budget |
| `cells/inverter/` | delay inverters: netlist, chain bench, noise and trnoise method, layout, datasheet |
| `cells/srff/` | the clocked SR flip-flop: netlist, benches, layout, datasheet |
| `cells/decoder/` | the bubble-tolerant ones-counter decoder: netlist, logic proof, benches, layout, datasheet |
| `tdc_delayline/`, `tdc_vernier/` | each TDC: netlist generator and netlist, benches, layout, literal reference |
| `tests/` | the CI tests; `tests/cases/` inputs the project wrote, `tests/fixtures/` files taken from elsewhere (none) |

## Corners

Process {tt, ss, ff, sf, fs} x VDD {1.08, 1.20, 1.32} V x T {-40, 27, 120} C, named
`<process>_<vdd>_<temp>`, e.g. `ss_1p08_120`, `ff_1p32_m40`. Subsets: `typical`
(tt_1p20_27), `extremes` (ss_1p08_120, ff_1p32_m40, sf_1p08_m40, fs_1p08_m40), `ci`
(typical + extremes), `full`.

## Packages

All packages the project was set to use are served by PyPI and used as named: numpy, matplotlib,
PyYAML, pytest, klayout, laygo2 (versions in `requirements.txt`); `make test` also runs
pytest-xdist (with its execnet), for its two test workers; scipy's sparse LU solves the
resistor networks of the point-to-point resistance check (`overtake_tdc/layout/p2p.py`). laygo2 ships nothing for
SG13G2 and its own GDS export drops rotations, paths and labels: the technology and the
export to klayout.db are the project's own (`overtake_tdc/layout/`).

Transient noise: ngspice 45's `trnoise` sources draw from a generator that no seed reaches
(`setseed`, `.options seed`, `set rndseed` in `.spiceinit` or `spinit`: the same deck twice
gave two waveforms), so no noise run could repeat. The noise benches draw the same white,
linearly interpolated samples with numpy from a fixed seed and play them through one XSPICE
`filesource` per deck (`overtake_tdc/jitter.py`); a test runs one deck twice and compares
the bits. The PSD check against `.noise` still agrees within 0.07 dB at typical. Each stage's
source follows its input voltage (a 25-point `.noise` table per cell and corner): the trip
point is the minimum of a stage's noise, and a switching stage's conducting device gives
2-8x that (`overtake_tdc/tdc_jitter.py` says how the figure, its +-15 % and its corner trend
are made).
