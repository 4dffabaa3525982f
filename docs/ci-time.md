# CI time on 2 cores (issue 20)

## Where the time goes at 7c2e7ad (profile on four cores)

Not a 2-core CI run: the figures below come from runs on cores 4-7 of this machine while
other work ran unpinned on all eight cores (load average 9-12), so their wall times are long
and their CPU times are this machine's of that hour. **The full 2-core CI was not run after
these changes; no CI-time saving is claimed from it.**

- Run A: `TDC_JOBS=4 taskset -c 4-7 .venv/bin/python -m pytest -q -rfE -n 2 --dist loadgroup
  --junitxml=build/test-times.xml tests` at 7c2e7ad: 456 passed in 37.7 minutes;
  `../shared/tools/sim-cpu build/sim`: 577 runs, 88.9 CPU-minutes (Vernier Monte Carlo 26.0,
  Vernier conversion 10.3, Vernier nominal taps 7.0, Vernier extracted view 6.5 in 2 runs,
  delay line literal T1..T4 6.2, Vernier jitter 4.6, delay line Monte Carlo 4.3, srff Monte
  Carlo 4.2).
- Run B, the same in a fresh build folder with the CPU profile (`TDC_BUILD=<new folder>
  TDC_PROFILE=<folder> ... -p overtake_tdc.ci_profile`, made with the prototype of that
  module, the same records; table by `python -m overtake_tdc.ci_profile <folder>`): 39.5
  minutes, 452 passed and 4 failed (the layout-fault race below, fixed in f890b01).

| what (run B) | runs | CPU-min |
|---|---|---|
| ngspice, every build folder (the decoder's and the private ones too) | 666 | 95.1 |
| DRC (KLayout, kit deck) | 12 | 7.1 |
| LVS (KLayout, kit deck) | 50 | 4.7 |
| Magic extraction | 9 | 0.3 |
| the test workers' own Python (per test, fixtures with their first test) | 456 tests | 1.8 |

About 109 CPU-minutes: on two cores at least 54.5 minutes at that hour's speed, however the
work is packed; 87 % of it is ngspice. The CI is CPU-bound, so its time follows the
machine's speed: a Vernier Monte Carlo deck took 78-85 CPU-seconds here (four copies at once
on two cores, `taskset -c 6,7`: 78.7-81.3 s each; two at once: 77.4-84.8 s, so four decks on
two cores cost no extra CPU) and 124 s on average in the issue-20 CI run (41.5 CPU-minutes
for 20 runs, table below).

What the profile found, each measured:

| finding | measured | taken |
|---|---|---|
| test_decoder.py's transistor-level fixture (decks in a private build folder) ran on both test workers when both took decoder tests (run A: 131 s and 137 s of setup, one per worker) | the file alone on two cores, `taskset -c 6,7 pytest -n 2 --dist loadgroup tests/test_decoder.py`: 606.9 s user CPU, 308.9 s wall before; 294.2 s, 193.8 s with the file in its own group | yes, e2a4c67. In the full CI it saves only when both workers reach the file (run A yes, run B no): up to 5 CPU-minutes |
| the layout-fault DRC wrappers read GDS files without tools.GDS_READ_LOCK while the other wrapper and the LVS port reads ran: run B's cells wrapper held inverter copies whose cell digests differ from their files' (run A's match), and four tests failed | tests/test_layout_faults.py with the lock: 24 passed (`TDC_BUILD=<new> taskset -c 4-7 pytest tests/test_layout_faults.py`) | yes, f890b01 (a flaky failure, not time) |
| decks simulated twice | every deck of run A (build/sim and the private folders) hashed with its run folder's path taken out: 6 decks twice (srff clk_to_q and state at one lead per corner, dinv6 test_pre and chain), 10.6 CPU-seconds | no: too small, and the flip-flop's benches are being redesigned |
| the TDC tests that simulate after the characterisation (planted faults, literal T1..T4 at sf and fs, dummy input, noise scaled, window) as units of their own, so an idle worker takes some | those tests with the characterisation cached, two cores, two workers: 581 s wall, 737 CPU-s in one group; 610 s, 887 CPU-s split (the same decks took 20 % more CPU in the second run; xdist hands each worker two units ahead, so one worker got three of them) | no: no saving measured |
| DRC with one thread instead of the machine's count (`--density_thr=1`; the deck's `threads`) | delay line with antenna rules: 51.2 against 50.5 s user; srff: 25.7 against 19.9 s (one pair each, beside other load); reports byte-identical | no: no clear gain |
| the layout-fault fixture rebuilds the five layouts the session fixtures already built | 19 CPU-seconds (delay line 8.2, Vernier 7.6, decoder 3.3) | no: too small |

So the exact levers left are worth seconds to a few minutes; the remaining 2-core minutes are
the simulations, whose steps the bar of docs/ci-speed.md forbids to change. Cutting 12
minutes (about 24 CPU-minutes at this hour's speed) needs one of the decisions listed at the
end of this page: for instance the Vernier Monte Carlo taken from a committed long form with a
few seeds repeated (26 CPU-minutes here), or the extracted Vernier at one CI corner instead of
two (6.5 CPU-minutes for both).

## The latest run (issue 21)

The same command at commit c30d979 (the sign-off of issue 21: both TDCs extracted and their
extracted views simulated at typical and ss_1p08_120, 40 planted faults on five designs, LVS
of 15 schematic copies and 20 layout copies, the copies' DRC), December 17 2026, `make report`
on other cores for its first minutes: **455 passed in 68.2 minutes of pytest, 68.6 minutes for
the whole `.ci/run`** (4116 s). ngspice 106.3 CPU-minutes over 577 runs
(`../shared/tools/sim-cpu build/sim`). Per test file (`python -m overtake_tdc.ci_times
build/test-times.xml`; a file's time includes the fixtures its first test set up, and the two
workers run side by side): test_ci_speed.py 3642 s (the TDCs' characterisation),
test_postlayout_spec.py 754 s (the extracted views' runs), test_lvs_faults.py 470 s,
test_layout_faults.py 438 s, test_decoder.py 380 s, test_netlist_faults.py 335 s. Still over
the 60-minute limit (`ci_time_2_cores` on the unmet list). The run below is the one issue 20
measured.

## The measured run (issue 20)

`d=$(mktemp -d); git clone . $d/ci && cd $d/ci && HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`
at commit 83667e0, on this machine with nothing else running, December 17 2026:
**352 passed in 72.5 minutes of pytest, 73.0 minutes for the whole `.ci/run`** (4380 s,
set-up and tool checks included). Before this issue: 337 passed in 83.3 minutes (commit
cf92aa6, the issue's own measurement). The project's CI limit is 60 minutes; the issue asks
for 45. **Neither is met.**

ngspice CPU of that run (`../shared/tools/sim-cpu build/sim`, 571 runs): 121.0 CPU-minutes,
60.5 minutes on two cores if perfectly packed; the decoder's and a few cell tests' decks run
in private build folders and are not in that sum (the decoder's test file took 491 s). The
largest, in CPU-minutes:

| bench | runs | CPU-min |
|---|---|---|
| tdc_vernier Monte Carlo (taps_mc) | 20 | 41.5 |
| tdc_vernier conversion and power | 5 | 15.2 |
| tdc_delayline literal T1..T4 at sf and fs (first_levels_ci) | 66 | 10.8 |
| tdc_vernier nominal taps (two periods) | 5 | 10.7 |
| tdc_vernier jitter | 10 | 7.3 |
| tdc_delayline Monte Carlo | 20 | 6.1 |
| srff Monte Carlo thresholds | 180 | 4.9 |
| tdc_delayline conversion and power | 5 | 4.9 |
| tdc_delayline jitter (5 + 5, and the noise off / x0.1 / x2 runs) | 18 | 3.5 |
| srff swept bench, thresholds, state, clock to decision | 210 | 8.6 |

Per test file (`python -m overtake_tdc.ci_times build/test-times.xml`, the JUnit times `make
test` writes; a file's time includes the fixtures its first test set up, and the two test
workers run side by side, so the times add up to about twice the wall time):
`tests/test_ci_speed.py` 3762 s (its first test asks for both TDCs' characterisation, the
session fixtures of tests/conftest.py: every TDC bench of the short form lands there),
`test_srff.py` 495, `test_decoder.py` 491, `test_tdc_layouts.py` 342, `test_tdc_crosschecks.py`
330 (the delay line's literal T1..T4), `test_cell_layouts.py` 212, `test_layout_drc.py` 157,
`test_inverter.py` 122, `test_tdc_delayline.py` 119, the other 19 files 286 s together.

## What was done (docs/ci-speed.md holds each against the form it replaced)

| lever | what it saves | equal to the old form |
|---|---|---|
| two test workers (pytest-xdist, `--dist loadgroup`): the TDC benches in one, layouts, flip-flop, decoder and the rest in the other; a run folder is locked while its deck runs, so a deck asked for twice runs once | the single-threaded layout tools and Python run beside the simulations: in the measured run two or more decks ran for 23 of the first 28.6 minutes of simulation; in a run of commit cf92aa6 in one worker (on two cores of this machine beside other work, stopped after 34 minutes of simulation) no deck ran for 7.4 of those 34 minutes, most of it the layout tests | the same decks: every result the same |
| jitter judged on the 99 % upper confidence bound of the first 5 runs at each CI corner (spec/tdc.yaml `bound`), not on the estimate of 13 to 24 runs | 48 noise runs: about 18 CPU-minutes (Vernier 16 runs of 40-60 s, delay line 32 of 10-15 s) | the same verdict at all four corners (bounds 0.26, 0.71, 0.92, 1.00 ps against 1.8 ps); the datasheet figure stays the long form's (24 runs, +-15 %) |
| seeded decks parsed once (the circuit sourced after `setseed`, not parsed, seeded and parsed again) | one parse per Monte Carlo deck: 4-5 s of a Vernier deck | every measured value equal to the last digit |
| Monte Carlo and noise runs end 0.1 ns after their last crossing, not 0.3 ns | about 4 % of a Monte Carlo run, 9-12 % of a noise run (fixed 2 ps steps) | every measured value equal to the last digit (a transient that ends earlier takes the same steps up to its end) |
| a transient deck saves only the vectors its measures read (`deck.saves`) | 6.7 % of a Vernier Monte Carlo deck (two copies of one deck side by side: 140.7 against 150.8 s) | every measured value equal to the last digit |
| the Vernier window test's edges-apart run in its own folder | it overwrote the nominal two-period taps run, which a later bench would have run again | the same deck |

Together these took CI from 83.3 to 73.0 minutes. The ngspice CPU summed over `build/sim/`
fell from 134 CPU-minutes (the issue's run) to 121.0 (the decoder's decks, in private build
folders, are in neither sum): the exact levers save 4-12 % of each deck they touch and the
jitter bound about 18 CPU-minutes, but this machine ran the same decks 5-20 % slower than the
machine of the issue's run (a Vernier nominal taps run 128 s against 108 s, a Vernier
conversion 182 s against 175 s).

## Why 45 minutes (and 60) are not reached without another decision

The bar of the issue: every replaced form gives the same tap and transition times within
0.05 ps and the same figures within a tenth of their margin. Every lever that changes the
steps of a transient misses it, measured:

- on the first Monte Carlo deck of each TDC (docs/ci-speed.md, `python -m shortforms`): the
  operating point by gmin stepping at once moves a time by 0.162 ps (delay line), KLU by 0.144
  ps (delay line; 0.046 ps on the Vernier), Gear integration by 0.88-1.15 ps, trtol=3 by
  1.08-1.34 ps;
- on edited copies of the Vernier's Monte Carlo deck of seed 19 at typical (not repeatable by
  a committed command): the first START edge at 0.2 ns instead of 1 ns (a shorter quiet start)
  moved a time by 0.044 ps and a transition X_k - C_k by 0.076 ps; a transient started with
  `uic` from the operating point as ngspice prints it (no operating point solved) moved the
  STOP line's clock crossings by up to 1.93 ps, growing 0.08 ps a stage; `.nodeset` of every
  node at its operating-point value left the operating point unfinished after 3 minutes (the
  plain one takes 22 s); `set rndseed` in `.spiceinit` instead of `setseed` draws other
  mismatch on every run (as the kit notes say of `trnoise`).

So the only levers within the bar are those above that leave every step as it was, plus
fewer runs where a statistical bound allows it (jitter). What is left is the simulation
itself: the Vernier's 20 Monte Carlo decks alone are 41.5 CPU-minutes (20.8 minutes on two
cores); with its conversion, nominal taps, jitter and window runs the Vernier is 76.3
CPU-minutes (38 minutes), the delay line 29.6 with its two variants, the flip-flop 13.5 and
the cells' counted decks 1.6. The 73
minutes on two cores hold 146 core-minutes: 121 of them the counted decks, the rest the
decoder's decks, the layout tools, Python and the moments one worker waits for the other's
deck. Reaching 45 minutes needs about 56 core-minutes less.
None of the following is taken here, because each drops or replaces a check the issue says to
keep; each is a decision for whoever owns the specification and the CI rules:

- the TDC Monte Carlo in CI taken from a committed long form (200 seeds, keyed by the
  netlists' fingerprint) with CI repeating a few of its seeds to the last digit, as the jitter
  and the cross-checks already are: about 35 CPU-minutes (18 minutes);
- the delay line's live literal T1..T4 at sf and fs (66 runs) replaced by its committed
  long-form curves at those corners, as the Vernier's are: 10.8 CPU-minutes;
- the equality bar at the level of the figures (DNL, INL, LSB, offset within a tenth of their
  margin) instead of 0.05 ps per time, which the operating-point-free start (`uic` from a saved
  rest state, 17 % of each Monte Carlo deck) might meet once the rest state holds every node.
