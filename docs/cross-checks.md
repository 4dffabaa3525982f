# Cross-checks: every printed figure against a second way of getting it

A designer builds on the numbers of the datasheets ([tdc_delayline.md](tdc_delayline.md),
[tdc_vernier.md](tdc_vernier.md), `cells/*/README.md`, the layout pages) and of the
[comparison](comparison.md). Each kind of figure is held by a test against an independent
bench, a literal run, or a hand calculation from the first milestone's models, tightly enough
to catch a factor of 2, a swapped edge or polarity, and a minimum reported as a maximum; each
comparison is also fed the wrong number (doubled, halved, swapped, another corner's) in a test
and must fail it. The agreement rules (`overtake_tdc/crosscheck.py`: absolute, relative, factor)
are themselves held at their edges (`tests/test_crosscheck.py`).

"Long form" means a committed result, made by the command named and keyed by the netlist's
fingerprint, that a CI test reads against what CI measures; a stale one is refused with the
command that remakes it.

## TDCs (both blocks unless said)

| figure (where printed) | bench that makes it | cross-check | tolerance | test |
|---|---|---|---|---|
| offset (datasheets: corner table, spec table; comparison) | composite taps transient mapped onto literal T1, T15: the committed two-period reference's at typical, elsewhere those of warm racing runs (`tdc_crosscheck.literal_ends`, long form `tdc_*/crosscheck_long.json`, `python -m tdc_delayline.bench --crosscheck`) | (1) two-period literal conversions through the decoder 0.05 LSB below and above T1 and T15 read 0/1 and 14/15; (2) at typical, the warm racing ends against the reference | (1) the reads bracket the reported T1, T15; (2) +-0.5 ps | `tests/test_tdc_crosschecks.py::test_offset_is_the_literal_one`, `::test_point_reads_catch_a_wrong_offset` |
| LSB, full scale (corner table, spec table, comparison, LSB plot) | as the offset (the literal ends' LSB at every CI corner) | (1) the point reads above; (2) the composite transient's own LSB; (3) the first milestone's loaded-stage hand model (`sizing/tdc_sizing.py`) | (2) 1 %; (3) the `milestone1.delay_model_error` gate, 25 % | `tests/test_tdc_crosschecks.py::test_lsb_against_the_literal_ends_at_every_ci_corner`, `::test_lsb_against_the_hand_model`; `tests/test_tdc_vernier.py::test_lsb_tracks_supply_and_temperature` |
| DNL, INL (max abs, p-p), codes, monotonic | composite transitions, corrected by the literal shape: typical's reference (Vernier everywhere), the delay line's own literal curve at each CI corner (`tdc_crosscheck.literal_curves`, long form) | (1) at typical the two-period literal reference; (2) T1..T4 bisected literally on cold racing runs at sf_1p08_m40 and fs_1p08_m40 (delay line in CI, Vernier long form); (3) the Monte Carlo sigmas against the Pelgrom model | (1), (2) the `tdc.literal_agreement_lsb` gate, 0.02 LSB after the mean | the delay line's agreement at typical is not met on the footer flip-flop (0.026 LSB, unmet row `dl_composite_literal_agreement`; its test returns when it holds), `tests/test_tdc_vernier.py::test_composite_agrees_with_literal_reference`, `tests/test_tdc_crosschecks.py::test_first_transitions_at_skewed_corners_delay_line`, `::test_first_transitions_at_skewed_corners_vernier` |
| Monte Carlo: sigma of a code, worst max abs DNL/INL, yield | composite mismatch transients, 20 seeds (CI) | sigma of DNL per code and of mid-scale INL against the first milestone's Pelgrom model (`sizing/mismatch_model.py`) with the committed sizes | factor 1.5 | `tests/test_tdc_crosschecks.py::test_mismatch_sigma_against_the_hand_model` |
| power (corner table, spec table, comparison) | supply current averaged over one conversion in which every output bit toggles (`tdc_bench.conversion_deck`) | (1) the average over four such conversions (long form); (2) C V^2 f of every net's device capacitance in the flattened netlist (`sizing/power_model.py`) | (1) 10 %; (2) factor 1.5 | `tests/test_tdc_crosschecks.py::test_power_two_ways_and_by_hand`; the flow refuses a power of zero or the wrong sign (`tests/test_gates.py::test_conversion_bench_guards_at_their_edges`) |
| conversion time (corner table, spec table, comparison) | worst over 0->15 (CI) and 15->0, 7->8, 8->7 (long form, each final code held against the transfer curve) of STOP pin edge to the last bit within 10 % of its rail | (1) the code read literally every 50 ps after STOP: final from one step after the time on, not final one step before; (2) CI's 0->15 equals the long form's (same deck) | (1) one read step, 50 ps; (2) 1 fs | `tests/test_tdc_crosschecks.py::test_conversion_time_against_the_literal_reads`, `::test_conversion_time_is_the_worst_over_codes` |
| RMS jitter of T15 (corner table, spec table, comparison) | one conversion per run with a white noise current on every delay-stage output, following its stage's input (`overtake_tdc/tdc_jitter.py`, `tdc_bench.noise_deck`, 2 ps step); CI: the first 5 runs of the long form at tt and ss_1p08_120 for both TDCs (START and STOP spreads as two samples a run), the row judged on their 99 % upper confidence bound (`tdc_jitter.upper_bound`, spec/tdc.yaml `bound`) | (1) the first milestone's hand model per corner (`sizing/tdc_sizing.py`); (2) the committed long form, 24 runs at every extreme corner (`tdc_*/jitter_long.json`, `python -m tdc_*.bench --jitter-long`), whose first runs CI repeats run by run; (3) statistical error of every long-form figure; (4) the CI bound recomputed from the runs, and its method against chi-square table values, by hand and over drawn Gaussian runs | (1) factor 2; (2) 0.1 sigma per run; (3) at most 15 %; (4) 1e-9 relative, 2e-4 against the table, coverage at least its confidence less 0.5 % | `tests/test_tdc_jitter.py::test_ci_figures_repeat_the_long_form`, `::test_long_form_holds_the_hand_model_at_every_corner`, `::test_comparisons_fail_on_wrong_numbers`, `::test_chi_square_quantiles_against_the_table`, `::test_upper_bound_by_hand_and_in_both_orders`, `::test_upper_bound_holds_its_confidence` |
| jitter bench itself | the same runs | noise off gives exactly 0, amplitude x0.1 gives 0.05-0.15 and x2 gives 1.8-2.2 of the figure (delay line, tt, same seeds); START and STOP paths independent (pooled correlation); a TDC noise run repeats bit for bit | as stated; \|r\| < 3/sqrt(N) | `tests/test_tdc_jitter.py::test_noise_off_and_doubled`, `::test_start_and_stop_paths_are_independent`, `::test_tdc_noise_run_repeats_bit_for_bit` |
| composite against literal (datasheets' section) | literal bisection (two-period runs) at typical, committed | it is itself a cross-check | 0.02 LSB | as above |
| dummy input inverter table (delay line) | composite taps of the variant | the offset moves by one stage delay (hand: one LSB); both composite, the flip-flop threshold cancels | factor 1.5 | `tests/test_tdc_delayline.py::test_dummy_input_inverter_comparison` |
| planted netlist faults (each design) | the design's own bench on a copy patched by a fault of `tests/cases/faults/` (`tests/faultlib.py`): the composite transfer at typical (TDCs), the characterisation and swept bench at typical (flip-flop), the chain delays at typical (inverter), the gate-level proof (decoder) | each copy fails the one check its file names, which the committed design passes, and every other check judged at the same corner keeps the committed verdict: delay line, stage 8 4x wide: DNL 0.66 LSB at code 7 and INL 0.46 (hand: the load-linear stage model predicts DNL 1.2 LSB at code 7); Vernier, START stage 8 1.5x wide: DNL 0.64, INL 0.56; flip-flop, XM1 3 um: the two input polarities' thresholds 2.5 ps apart; inverter, PMOS 1.0 um: edges 11.8 % apart; decoder, a carry nand2 drawn as nor2: 16384 of 65536 words wrong | verdict only (INL moves with DNL, named in the fault files) | `tests/test_netlist_faults.py` |
| lead-in and iso variants (Vernier datasheet, comparison) | racing runs and composite taps of the variants | the racing deck on the committed design against the two-period literal reference (INL 0.007 against 0.009 LSB) | 0.02 LSB | `tests/test_tdc_vernier.py::test_lead_in_leaves_no_bow` |
| worst corner of each row (comparison) | `check.worst`: smallest margin | a table whose first failing line is not the worst | exact | `tests/test_spec_check.py::test_worst_is_the_smallest_margin_not_the_first_failure` |

The delay line's planted fault was a switch in its netlist generator until issue 21 and printed DNL 0.718 LSB: the merged simulation view (`overtake_tdc/simview.py`) had written its four parallel `dinv6` as one with m=4, and ngspice 45 then drops the six units inside every `dinv6` of the deck (LSB 38.4 ps instead of 29.3 ps, the STOP buffer 2.4x slower). The merged view now leaves instances of such cells apart and refuses one written with an m (`tests/test_simview.py::test_a_wide_stage_of_dinv6_is_simulated_as_drawn`).

## Cells

| figure (where printed) | bench that makes it | cross-check | tolerance | test |
|---|---|---|---|---|
| flip-flop threshold offset (cells/srff/README.md) | bisection of the lead (`cells/srff/bench.py`) | swept bench (`bench.swept_threshold`): one transient, a clock train, d toggling before every edge, rising before one and falling before the next; the figure must lie in the bracket of both polarities | 1 ps bracket +-0.25 ps | `tests/test_srff.py::test_threshold_and_clock_to_decision_against_the_swept_bench` |
| flip-flop clock to decision | `bench.metastability`, the slower decision at 30 ps overdrive | the swept transient times the amplifier at every edge; four cases interpolated at 30 ps, the slowest | 5 % | `tests/test_srff.py::test_threshold_and_clock_to_decision_against_the_swept_bench`, `::test_srff_crosschecks_fail_a_factor_of_two_a_swapped_polarity_and_a_minimum` |
| flip-flop offset sigma (Monte Carlo) | seeds 1..20 (CI) | seeds 2001..2060 (long form `cells/srff/crosscheck_long.json`, `python -m cells.srff.crosscheck --long`) | ratio within 1.6 | `tests/test_srff.py::test_offset_sigma_against_disjoint_seeds` |
| inverter tpHL, tpLH (cells/inverter/README.md, dinv6 and dinv14) | 9-stage chain (`cells/inverter/bench.py`) | the hand model `sizing/delay_model.line_stage` per edge, the sign of tpHL - tpLH where they differ by over 3 %, the corner skew | 25 % per edge; same sign; skew within 2x | `tests/test_inverter.py::test_stage_delays_printed_are_measured_and_agree_with_the_hand_model`, `::test_inverter_crosscheck_fails_a_factor_of_two_and_a_swapped_edge` |
| inverter noise PSD against input voltage (cells/inverter/README.md) | `.noise` table, 25 points (`noise.noise_table`) | the static `.noise` at the trip point; the transient sources against `.noise` over 1-10 GHz | minimum within 5 %, rails over 2x; +-1 dB | `tests/test_inverter.py::test_noise_table_follows_the_switching_device`, `::test_trnoise_reproduces_noise_psd_at_typical` |
| decoder worst delay (cells/decoder/README.md) | transistor-level logic bench | sum of the kit's Liberty NLDM delays along the longest path of `therm2bin.sp` (`cells/decoder/crosscheck.py`, reader `overtake_tdc/liberty.py`) | measured / sum in 0.8..1.1 | `tests/test_decoder.py::test_delay_against_the_kit_liberty_sum_along_the_worst_path` |

## Layouts (docs/tdc_*_layout.md, the cells' Layout sections)

Agreement factor 1.4 either way unless said (1.4^2 < 2: a doubled or halved figure always
fails; `tests/test_layout_crosscheck.py::test_comparisons_catch_a_factor_2`). Hand capacitance
(`overtake_tdc/layout/handcap.py`: traced geometry, the kit's ITF stack, plate, fringe and side
coupling) reads below Magic by a median factor 0.79 over 245 labelled nets, stated and applied.

| figure (where printed) | bench that makes it | cross-check | tolerance | test |
|---|---|---|---|---|
| block and cell size, area | prBoundary of the GDS | hand count from the floorplan (cell sizes, rows, columns, gaps, straps; decoder width from the kit LEF) | 1 nm | `tests/test_tdc_layouts.py::test_size_printed_and_by_hand`, `tests/test_cell_layouts.py::test_cell_sizes_printed_and_by_hand` |
| floorplan figures (columns, tracks, loads, gaps, unused area) | the generators' plans | cell sizes and the netlists' constants | exact; "about" within 10 % | `tests/test_tdc_layouts.py::test_floorplan_figures_by_hand` |
| clock wire 74.3 um, tap wire 9.0 um | the plan | hand sum of the H-tree spans and risers; the traced Metal3 | 0.1 % | `tests/test_tdc_layouts.py::test_delay_line_clock_and_tap_wires_by_hand` |
| LVS nets, devices, kit cells, pins; extracted devices; DRC rule count | KLayout LVS, Magic, the kit deck | counted from the simulation netlists and the kit CDL; pins from the GDS; the block's rules less `Ant.*` = the cells' | exact | `tests/test_tdc_layouts.py::test_check_table_counts_by_hand`, `tests/test_cell_layouts.py::test_cell_counts_printed_and_by_hand` |
| extracted net and total capacitances, matched pairs | Magic | hand capacitance from the geometry | factor 1.4 (the flip-flop's sm-sp coupling, 0.35 fF, partly beyond the hand count's 1 um side reach: within 0.25 fF) | `tests/test_tdc_layouts.py::test_delay_line_caps_printed_and_by_hand`, `::test_vernier_caps_printed_and_by_hand`, `::test_block_totals_by_hand`, `tests/test_cell_layouts.py::test_cell_capacitances_by_hand` |
| pre/post-layout tables (LSB, DNL, INL, offset, skew) | `overtake_tdc/tdc_postlayout.py`, committed `tdc_*/postlayout.json` | recomputed from X_k, C_k, phi by a second implementation; the pre LSB against the literal reference | 1e-6; 1 % | `tests/test_layout_crosscheck.py::test_postlayout_table_is_the_committed_run`, `::test_postlayout_figures_recomputed_from_tap_times`, `::test_delay_line_pre_layout_against_the_literal_reference` |
| LSB growth, stage slow-down, offset move after layout | same | the first milestone's line model with the extracted node capacitance, Miller coupling and shared drains (`sizing/layout_model.py`) | factor 1.4 | `tests/test_tdc_layouts.py::test_line_growth_by_hand`, `tests/test_layout_crosscheck.py::test_delay_line_lsb_growth_printed`, `::test_delay_line_offset_shift_by_hand`, `::test_delay_line_phi_and_skew`, `::test_vernier_text_figures` |
| flip-flop, inverter, decoder post-layout tables | `cells/*/postlayout.py`, committed `postlayout.json` | tau two ways (fit and two points) and against tau before layout scaled by the node capacitance; chain growth by the line model; decoder added capacitance against Magic | factor 1.4 | `tests/test_layout_crosscheck.py::test_srff_postlayout_as_printed_and_by_a_second_way`, `tests/test_cell_layouts.py::test_inverter_chain_growth_by_hand`, `::test_decoder_postlayout_as_printed_and_by_a_second_way`, `::test_decoder_wire_length_printed_and_measured` |
| post-layout figures the checker judges (blocks `tdc_*_pex`: LSB, DNL, INL, codes, monotonic at typical and ss_1p08_120 in CI, the five CI corners in the long form) | `overtake_tdc/tdc_postlayout.py` judge, on CI's own extraction | CI's tap and clock times equal to the committed long form's at its corners (same ordered extraction, same decks), whose figures are recomputed from the tap times by a second implementation and whose LSB growth is held by the line model (rows above) | 1e-6 ps | `tests/test_postlayout_spec.py::test_ci_agrees_with_the_committed_long_form`, `tests/test_tdc_layouts.py::test_line_growth_by_hand` |
| the committed post-layout runs are today's layout | — | their stored extraction figures against the CI extraction | 1e-6 | `tests/test_tdc_layouts.py::test_postlayout_run_is_todays_layout`, `tests/test_cell_layouts.py::test_postlayout_runs_are_todays_layout` |

## Findings the cross-checks made (and what was fixed)

- **Offset.** The datasheets printed the composite form's offset, which rests on the flip-flop
  threshold measured in the cell bench with other edges than the TDC's. The literal offset is
  lower by 18.0 ps at typical on the delay line (-61.6 ps, not -43.6), by 29 ps at ss_1p08_120,
  11 ps at ff_1p32_m40 and 26 ps at the skewed corners. The datasheets now print the literal
  one; the composite one stands beside it in their cross-check section.
- **Conversion time.** The short form converted 0->15 only; 8->7 (q3 falls, the other bits rise
  through the decoder's longest carry chain) is slower by 5-10 % on the delay line (1.37 against
  1.25 ns at sf_1p08_m40). The reported figure is now the worst over the four code pairs.
- **Skewed corners.** With the one flip-flop threshold of the composite form and typical's
  literal shape, the delay line's first four transitions at sf_1p08_m40 and fs_1p08_m40 were off
  the literal ones by up to 0.030 LSB (alternating from code to code: at a skewed corner the two
  lines' crossings sit off mid-rail, differently for even and odd taps). The delay line's
  figures now carry the literal shape measured at every CI corner: its max abs DNL at
  fs_1p08_m40 is 0.077 LSB (the composite form with typical's shape said 0.034), at ss_1p08_120
  0.041 (0.024). The Vernier's first four there agree with its figures once the cold runs'
  1-2 % shorter LSB is taken out (0.007 LSB); its whole literal curve at those corners (about
  100 warm racing runs of 70 s each) is not run.
- **Jitter.** Every noise source carried the stage's PSD at its trip point, the minimum of its
  noise over the input voltage; a switching stage's conducting device gives 2-8x that. The
  sources now follow their stage's input: 1.4-1.8x more jitter, and the delay line within
  0.67-1.09x of the hand model at every corner (it was 0.4x). Four runs gave +-35 % (which made
  ss_1p08_120 look quieter than typical); CI now runs 13-24 per figure (+-15 %) and repeats the
  committed 24-run long form run by run. Trend: smallest at ff_1p32_m40, largest at ss_1p08_120,
  following the stage delay (`overtake_tdc/tdc_jitter.py`).
- **Flip-flop clock to decision** was the faster of the two decisions (a minimum printed against
  a maximum limit): now the slower, 213 ps at ss_1p08_120 (was 179 ps).
- **Inverter hand model** treated six separately drawn unit devices as one 6 um device and got
  the sign of tpHL - tpLH wrong at sf_1p08_m40; it now scales one unit.
- **Decoder** logic depth: 9 levels to b2, 10 to b3 (the README said 8).
- **Flip-flop after layout**: tau fitted two ways shows the extracted flip-flop's window still
  undecided 3 ns after the edge at 2.91e-4 fs at ss_1p08_120 against the 1e-6 fs gate (the page
  had 1.4e-10 fs, from a tau fitted to points inside the bisection's bracket). It stands on the
  unmet list.
- **Layout pages**: the delay line's pre-layout column was an older run's (LSB growth 12.8 %,
  not 12.6 %; C_0 77.3 ps; offset move -19.6 ps); the Vernier's ff DNL/INL after layout and its
  unused corner (2190 um2, not 2400); the decoder's ss delay (2028 ps) and its parasitic share.
- **Flip-flop sigma**: 0.252 ps from seeds 1..20 but 0.299 ps from seeds 2001..2060, against a
  0.30 ps gate: the margin the 20-seed figure shows is not there.
