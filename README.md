# overtake-tdc

Two time-to-digital converters for the phase detector of an all-digital PLL (100 MHz
reference), designed at transistor level on IHP SG13G2 (1.2 V `sg13_lv_nmos`/`sg13_lv_pmos`):

* **tdc_delayline** -- two complementary 15-stage inverter lines, 16 clocked SR flip-flops
  (the first measures the offset) and a bubble-tolerant thermometer-to-binary decoder built
  from kit standard cells;
* **tdc_vernier** -- a Vernier line pair, LSB = td1 - td2.

Both are held to one 4-bit specification (`spec/tdc.yaml`) from 1.08 V to 1.32 V and
-40 C to 120 C over the five process corners and mismatch; both are to be laid out, DRC/LVS
clean and re-simulated after extraction. The first release compares the two.

## Two commands (fresh machine of this kind: Debian, ngspice 45, KLayout, kit at `/opt/pdk`)

```sh
make all     # main job: venv + packages, the flow that exists, then the spec check table
make test    # the tests CI runs (.ci/run calls exactly this)
```

Both create `.venv/` (Python 3.11, packages pinned in `requirements.txt`) on first use.
`PDK_ROOT` defaults to `/opt/pdk`; `PDK` is forced to `ihp-sg13g2` (this machine's default
is sky130A). Set `TDC_JOBS=N` to change the number of parallel ngspice processes (default:
`nproc`).

What they produce (all under `build/`, git-ignored):

| where | what |
|---|---|
| `build/sim/<block>/<bench>/<corner>/[<point>/]` | deck, `.spiceinit`, ngspice log, `result.json` of each run |
| `build/results/<block>/<bench>/<corner>.json` | measured figures (Monte Carlo: `mc_<corner>.json`) |
| `build/check-ci.txt` | the specification table: measured vs limit vs the brief's figure |

Today the flow is: the runner's inverter-chain smoke bench at the `ci` corners, the first
milestone (device operating points at all 45 corners, hand models of delay, mismatch and noise,
their validation against ngspice, the specification decision: `docs/milestone1.md`), and the
checker. The TDC figures are still missing, so the check table reports MISSING for them (the
main job prints it; `make check` fails on it, as it must).

Other targets: `make milestone1` (hand analysis and decision table, about 2 minutes;
`LONG=1` for the long validation), `make check` (fails on any FAIL or missing figure), `make check-full`
(all 45 corners), `make speedup` (runner speed-up, written to `docs/runner-speedup.md`),
`make clean`.

## Where things are

| path | what |
|---|---|
| `overtake_tdc/kit.py` | kit paths, model corner sections, the PVT grid (45 corners) and its named subsets |
| `overtake_tdc/deck.py` | deck header for one corner, control block, fixed-seed Monte Carlo |
| `overtake_tdc/runner.py` | parallel ngspice runner, content-keyed results, failure detection |
| `overtake_tdc/measure.py` | TDC figures from a transfer curve: LSB, offset, DNL/INL (both definitions), missing codes |
| `overtake_tdc/spec.py`, `spec/tdc.yaml` | the specification table and its guards |
| `overtake_tdc/check.py` | `make check`: measured figures against the table |
| `overtake_tdc/results.py` | where figures are stored |
| `overtake_tdc/smoke.py` | inverter-chain smoke bench and the speed-up measurement |
| `sizing/` | first milestone: device probe (`device_params.csv`), delay/mismatch/noise models, ADPLL budget, validation |
| `spec/tdc.frozen.json` | the limits frozen at the first milestone (a test holds the table to it) |
| `tests/cases/` | inputs written by the project (hand-worked transfer curves, known points) |
| `tests/fixtures/` | files taken from elsewhere (none yet) |
| `docs/` | reports and measured notes |

## Corners

Process {tt, ss, ff, sf, fs} x VDD {1.08, 1.20, 1.32} V x T {-40, 27, 120} C, named
`<process>_<vdd>_<temp>`, e.g. `ss_1p08_120`, `ff_1p32_m40`. Subsets: `typical`
(tt_1p20_27), `extremes` (ss_1p08_120, ff_1p32_m40, sf_1p08_m40, fs_1p08_m40), `ci`
(typical + extremes), `full`.

## Packages

All packages the brief names are served by PyPI and used as named: numpy, matplotlib,
PyYAML, pytest, klayout, laygo2 (versions in `requirements.txt`).
