# The one list of what is not met (overtake_tdc/unmet.py; `make unmet`; printed at the end of
# every CI run). It must say exactly what is true: the run fails when a figure is not met but
# missing here, and when a row here is met (a figure that passes; an unbuilt part whose `met_by`
# test passed in the run: tests/conftest.py). A row leaves this list only when a check proves it
# met, never because a file appeared. A row that analysis and three recorded attempts show out
# of reach stays, with its best figure and `attempts` pointing at the record. No release is cut
# while this list holds a row.
#
# figures: {block, row, corner, best, attempts}; `corner` is a corner name or `MC <corner>`.
# unbuilt: {id, block, what, issue, met_by, best}; `met_by` is the node id of the test that
# proves the part built and met (tests/<file>.py::<test>[<parameter>]).

figures:
  # The delay line's LSB is one loaded inverter delay (docs/milestone1.md): 27.5 ps at typical.
  - {block: tdc_delayline, row: resolution, corner: tt_1p20_27,
     best: "27.5 ps (composite, literal reference agrees)",
     attempts: "analysis docs/milestone1.md; three recorded attempts not made yet (issue 15)"}
  - {block: tdc_delayline, row: resolution_pvt, corner: tt_1p20_27,
     best: "27.5 ps", attempts: "issue 15 (attempts not made yet)"}
  - {block: tdc_delayline, row: resolution_pvt, corner: ss_1p08_120,
     best: "43.4 ps", attempts: "issue 15 (attempts not made yet)"}
  - {block: tdc_delayline, row: resolution_pvt, corner: sf_1p08_m40,
     best: "34.2 ps", attempts: "issue 15 (attempts not made yet)"}
  - {block: tdc_delayline, row: resolution_pvt, corner: fs_1p08_m40,
     best: "35.5 ps", attempts: "issue 15 (attempts not made yet)"}
  # The long form (scope full) holds the row at all 45 corners: the composite taps of the
  # netlist as it is now pass it only at ff_1p32_m40 (18.2 ps), ff_1p32_27 (18.8 ps) and
  # ff_1p32_120 (19.9 ps, 0.1 ps of margin).
  - {block: tdc_delayline, row: resolution_pvt, corner: tt_1p08_m40, scope: full,
     best: "34.8 ps (composite taps, 2026-12-17)", attempts: "issue 15 (attempts not made yet)"}
  - {block: tdc_delayline, row: resolution_pvt, corner: tt_1p08_27, scope: full,
     best: "34.6 ps (composite taps, 2026-12-17)", attempts: "issue 15 (attempts not made yet)"}
  - {block: tdc_delayline, row: resolution_pvt, corner: tt_1p08_120, scope: full,
     best: "34.5 ps (composite taps, 2026-12-17)", attempts: "issue 15 (attempts not made yet)"}
  - {block: tdc_delayline, row: resolution_pvt, corner: tt_1p20_m40, scope: full,
     best: "27.0 ps (composite taps, 2026-12-17)", attempts: "issue 15 (attempts not made yet)"}
  - {block: tdc_delayline, row: resolution_pvt, corner: tt_1p20_120, scope: full,
     best: "28.3 ps (composite taps, 2026-12-17)", attempts: "issue 15 (attempts not made yet)"}
  - {block: tdc_delayline, row: resolution_pvt, corner: tt_1p32_m40, scope: full,
     best: "22.1 ps (composite taps, 2026-12-17)", attempts: "issue 15 (attempts not made yet)"}
  - {block: tdc_delayline, row: resolution_pvt, corner: tt_1p32_27, scope: full,
     best: "22.9 ps (composite taps, 2026-12-17)", attempts: "issue 15 (attempts not made yet)"}
  - {block: tdc_delayline, row: resolution_pvt, corner: tt_1p32_120, scope: full,
     best: "24.1 ps (composite taps, 2026-12-17)", attempts: "issue 15 (attempts not made yet)"}
  - {block: tdc_delayline, row: resolution_pvt, corner: ss_1p08_m40, scope: full,
     best: "43.6 ps (composite taps, 2026-12-17)", attempts: "issue 15 (attempts not made yet)"}
  - {block: tdc_delayline, row: resolution_pvt, corner: ss_1p08_27, scope: full,
     best: "43.7 ps (composite taps, 2026-12-17)", attempts: "issue 15 (attempts not made yet)"}
  - {block: tdc_delayline, row: resolution_pvt, corner: ss_1p20_m40, scope: full,
     best: "32.7 ps (composite taps, 2026-12-17)", attempts: "issue 15 (attempts not made yet)"}
  - {block: tdc_delayline, row: resolution_pvt, corner: ss_1p20_27, scope: full,
     best: "33.7 ps (composite taps, 2026-12-17)", attempts: "issue 15 (attempts not made yet)"}
  - {block: tdc_delayline, row: resolution_pvt, corner: ss_1p20_120, scope: full,
     best: "34.8 ps (composite taps, 2026-12-17)", attempts: "issue 15 (attempts not made yet)"}
  - {block: tdc_delayline, row: resolution_pvt, corner: ss_1p32_m40, scope: full,
     best: "26.3 ps (composite taps, 2026-12-17)", attempts: "issue 15 (attempts not made yet)"}
  - {block: tdc_delayline, row: resolution_pvt, corner: ss_1p32_27, scope: full,
     best: "27.6 ps (composite taps, 2026-12-17)", attempts: "issue 15 (attempts not made yet)"}
  - {block: tdc_delayline, row: resolution_pvt, corner: ss_1p32_120, scope: full,
     best: "29.2 ps (composite taps, 2026-12-17)", attempts: "issue 15 (attempts not made yet)"}
  - {block: tdc_delayline, row: resolution_pvt, corner: ff_1p08_m40, scope: full,
     best: "27.5 ps (composite taps, 2026-12-17)", attempts: "issue 15 (attempts not made yet)"}
  - {block: tdc_delayline, row: resolution_pvt, corner: ff_1p08_27, scope: full,
     best: "27.3 ps (composite taps, 2026-12-17)", attempts: "issue 15 (attempts not made yet)"}
  - {block: tdc_delayline, row: resolution_pvt, corner: ff_1p08_120, scope: full,
     best: "27.5 ps (composite taps, 2026-12-17)", attempts: "issue 15 (attempts not made yet)"}
  - {block: tdc_delayline, row: resolution_pvt, corner: ff_1p20_m40, scope: full,
     best: "21.8 ps (composite taps, 2026-12-17)", attempts: "issue 15 (attempts not made yet)"}
  - {block: tdc_delayline, row: resolution_pvt, corner: ff_1p20_27, scope: full,
     best: "22.2 ps (composite taps, 2026-12-17)", attempts: "issue 15 (attempts not made yet)"}
  - {block: tdc_delayline, row: resolution_pvt, corner: ff_1p20_120, scope: full,
     best: "23.0 ps (composite taps, 2026-12-17)", attempts: "issue 15 (attempts not made yet)"}
  - {block: tdc_delayline, row: resolution_pvt, corner: sf_1p08_27, scope: full,
     best: "33.9 ps (composite taps, 2026-12-17)", attempts: "issue 15 (attempts not made yet)"}
  - {block: tdc_delayline, row: resolution_pvt, corner: sf_1p08_120, scope: full,
     best: "33.8 ps (composite taps, 2026-12-17)", attempts: "issue 15 (attempts not made yet)"}
  - {block: tdc_delayline, row: resolution_pvt, corner: sf_1p20_m40, scope: full,
     best: "26.5 ps (composite taps, 2026-12-17)", attempts: "issue 15 (attempts not made yet)"}
  - {block: tdc_delayline, row: resolution_pvt, corner: sf_1p20_27, scope: full,
     best: "27.0 ps (composite taps, 2026-12-17)", attempts: "issue 15 (attempts not made yet)"}
  - {block: tdc_delayline, row: resolution_pvt, corner: sf_1p20_120, scope: full,
     best: "27.8 ps (composite taps, 2026-12-17)", attempts: "issue 15 (attempts not made yet)"}
  - {block: tdc_delayline, row: resolution_pvt, corner: sf_1p32_m40, scope: full,
     best: "21.7 ps (composite taps, 2026-12-17)", attempts: "issue 15 (attempts not made yet)"}
  - {block: tdc_delayline, row: resolution_pvt, corner: sf_1p32_27, scope: full,
     best: "22.5 ps (composite taps, 2026-12-17)", attempts: "issue 15 (attempts not made yet)"}
  - {block: tdc_delayline, row: resolution_pvt, corner: sf_1p32_120, scope: full,
     best: "23.7 ps (composite taps, 2026-12-17)", attempts: "issue 15 (attempts not made yet)"}
  - {block: tdc_delayline, row: resolution_pvt, corner: fs_1p08_27, scope: full,
     best: "35.4 ps (composite taps, 2026-12-17)", attempts: "issue 15 (attempts not made yet)"}
  - {block: tdc_delayline, row: resolution_pvt, corner: fs_1p08_120, scope: full,
     best: "35.3 ps (composite taps, 2026-12-17)", attempts: "issue 15 (attempts not made yet)"}
  - {block: tdc_delayline, row: resolution_pvt, corner: fs_1p20_m40, scope: full,
     best: "27.4 ps (composite taps, 2026-12-17)", attempts: "issue 15 (attempts not made yet)"}
  - {block: tdc_delayline, row: resolution_pvt, corner: fs_1p20_27, scope: full,
     best: "28.1 ps (composite taps, 2026-12-17)", attempts: "issue 15 (attempts not made yet)"}
  - {block: tdc_delayline, row: resolution_pvt, corner: fs_1p20_120, scope: full,
     best: "28.9 ps (composite taps, 2026-12-17)", attempts: "issue 15 (attempts not made yet)"}
  - {block: tdc_delayline, row: resolution_pvt, corner: fs_1p32_m40, scope: full,
     best: "22.4 ps (composite taps, 2026-12-17)", attempts: "issue 15 (attempts not made yet)"}
  - {block: tdc_delayline, row: resolution_pvt, corner: fs_1p32_27, scope: full,
     best: "23.3 ps (composite taps, 2026-12-17)", attempts: "issue 15 (attempts not made yet)"}
  - {block: tdc_delayline, row: resolution_pvt, corner: fs_1p32_120, scope: full,
     best: "24.6 ps (composite taps, 2026-12-17)", attempts: "issue 15 (attempts not made yet)"}
  # The delay line's extracted view (tdc_delayline_pex): the wire on every stage output makes
  # the LSB 12.8 % longer than the schematic's (docs/tdc_delayline_layout.md). Same cause as
  # the schematic's rows above (issue 15).
  - {block: tdc_delayline_pex, row: resolution, corner: tt_1p20_27,
     best: "31.0 ps after extraction (tdc_delayline/postlayout.json)", attempts: "issue 15 (attempts not made yet)"}
  - {block: tdc_delayline_pex, row: resolution_pvt, corner: tt_1p20_27,
     best: "31.0 ps after extraction", attempts: "issue 15 (attempts not made yet)"}
  - {block: tdc_delayline_pex, row: resolution_pvt, corner: ss_1p08_120,
     best: "48.8 ps after extraction", attempts: "issue 15 (attempts not made yet)"}
  # The Vernier's INL under mismatch: its 20 CI seeds pass (worst 0.203 LSB), but an
  # independent re-measurement with the project's own Monte Carlo functions on other seeds
  # (issue 12) found 1 of 40 samples over at typical and 2 of 30 at ss_1p08_120 (three-sigma
  # max |INL| 0.28-0.34 LSB). The long form's 200 samples are expected to show it.
  - {block: tdc_vernier, row: inl, corner: MC tt_1p20_27, scope: full,
     best: "0.261 LSB worst of 40 seeds outside the CI range (issue 12; not re-measured here)",
     attempts: "issue 12 (redesign for mismatch margin)"}
  - {block: tdc_vernier, row: inl, corner: MC ss_1p08_120, scope: full,
     best: "0.278 LSB worst of 30 seeds (issue 12; not re-measured here)",
     attempts: "issue 12 (redesign for mismatch margin)"}

unbuilt:
  - id: looped_line
    block: tdc_looped
    what: "looped delay line with integer wrap-around (the project's later phase; ../shared/reference/)"
    issue: "16"
    met_by: "tests/test_tdc_looped.py::test_looped_line_meets_the_specification"
  - {id: lef_delayline, block: tdc_delayline, what: "hand-over view: LEF abstract", issue: "mission",
     met_by: "tests/test_views.py::test_lef_matches_the_layout[tdc_delayline]"}
  - {id: liberty_delayline, block: tdc_delayline, what: "hand-over view: Liberty timing/power model", issue: "mission",
     met_by: "tests/test_views.py::test_liberty_agrees_with_simulation[tdc_delayline]"}
  - {id: verilog_delayline, block: tdc_delayline, what: "hand-over view: Verilog behavioural model", issue: "mission",
     met_by: "tests/test_views.py::test_verilog_agrees_with_the_netlist[tdc_delayline]"}
  - {id: cdl_delayline, block: tdc_delayline, what: "hand-over view: CDL netlist for integration (today built for LVS under build/ only)",
     issue: "mission", met_by: "tests/test_views.py::test_cdl_passes_lvs[tdc_delayline]"}
  - {id: lef_vernier, block: tdc_vernier, what: "hand-over view: LEF abstract", issue: "mission",
     met_by: "tests/test_views.py::test_lef_matches_the_layout[tdc_vernier]"}
  - {id: liberty_vernier, block: tdc_vernier, what: "hand-over view: Liberty timing/power model", issue: "mission",
     met_by: "tests/test_views.py::test_liberty_agrees_with_simulation[tdc_vernier]"}
  - {id: verilog_vernier, block: tdc_vernier, what: "hand-over view: Verilog behavioural model", issue: "mission",
     met_by: "tests/test_views.py::test_verilog_agrees_with_the_netlist[tdc_vernier]"}
  - {id: cdl_vernier, block: tdc_vernier, what: "hand-over view: CDL netlist for integration (today built for LVS under build/ only)",
     issue: "mission", met_by: "tests/test_views.py::test_cdl_passes_lvs[tdc_vernier]"}
  - id: longform_delayline
    block: tdc_delayline
    what: "long form on the netlist as it is now: all 45 corners, >= 200 Monte Carlo samples at typical and ss_1p08_120, results committed"
    issue: "11"
    met_by: "tests/test_longform.py::test_long_form_is_todays_and_met[tdc_delayline]"
  - id: longform_vernier
    block: tdc_vernier
    what: "long form on the netlist as it is now (not run since the lead-in): all 45 corners, >= 200 Monte Carlo samples at typical and ss_1p08_120, results committed"
    issue: "11, 12"
    met_by: "tests/test_longform.py::test_long_form_is_todays_and_met[tdc_vernier]"
  - id: postlayout_corners_delayline
    block: tdc_delayline
    what: "post-layout figures at every corner: the extracted view is held to the specification at typical and ss_1p08_120 in CI and at the five CI corners in the long form (<block>/postlayout.json), not yet at all 45"
    issue: "11"
    met_by: "tests/test_postlayout_spec.py::test_every_corner_after_extraction[tdc_delayline]"
  - id: postlayout_corners_vernier
    block: tdc_vernier
    what: "post-layout figures at every corner: the extracted view is held to the specification at typical and ss_1p08_120 in CI and at the five CI corners in the long form (<block>/postlayout.json), not yet at all 45"
    issue: "11"
    met_by: "tests/test_postlayout_spec.py::test_every_corner_after_extraction[tdc_vernier]"
  - id: edge_rate_row
    block: tdc_delayline
    what: "START/STOP transition-time condition: with a weak single-inverter driver the delay line's DNL alternates +-0.3 LSB (independent literal re-measurement); no edge-rate row or bench yet"
    issue: "13"
    best: "max |DNL| 0.32 LSB, max |INL| 0.33 LSB with a weak driver"
    met_by: "tests/test_edge_rate.py::test_edge_rate_row_is_met"
  - id: srff_offset_sigma
    block: srff
    what: "flip-flop threshold sigma (its own devices' mismatch; the bench's drivers matched) over the long form's 200 seeds 21..220 is 0.213 ps at typical but 0.379 ps at ss_1p08_120, against the srff.offset_sigma_ps gate of 0.30 ps (the first milestone's Vernier budget); cells/srff/montecarlo_long.json. At ss_1p08_120 the tail device dominates (its threshold voltage moves the sampling instant on the clock edge: 0.238 ps alone), then the cross-coupled NMOS (cells/srff/README.md, redesign study). Three levers tried and recorded (cells/srff/study_sigma.json, seeds 21..60): the input pair's area (4 and 6 um), every core device in 4 or 8 parallel instances, and tail, x/y precharge and cross-coupled sizes; the best reached 0.386 ps against 0.423 ps of the committed cell. The Vernier's DNL budget rests on it (issue 12)"
    issue: "22, 12"
    best: "0.379 ps over 200 seeds at ss_1p08_120 (0.213 ps at typical)"
    met_by: "tests/test_srff.py::test_offset_sigma_long_form_within_gate"
  - id: srff_input_symmetry
    block: srff
    what: "no gate or row holds the flip-flop's threshold symmetry between its two input polarities: the planted fault tests/cases/faults/srff/input_missized.patch (input device XM1 drawn 6 um against XM2's 4 um) leaves every gate of the flip-flop (state dependence, clock to decision, 3 ns window) with its verdict at typical (tests/test_netlist_faults.py), and every TDC flip-flop samples d rising, so a TDC sees only an offset, which has no row. Only the swept-bench cross-check catches it (cells/srff/crosscheck.py threshold_errors). On the cell before the footers the same step (3 um against 2 um) moved the d-rising threshold by 0.93 ps and the d-falling one 2.5 ps away from it"
    issue: "21 (finding)"
    best: "caught by the swept-bench cross-check only; no limit in spec/tdc.yaml"
    met_by: "tests/test_netlist_faults.py::test_srff_symmetry_gate_fails_the_missized_input"
  - id: srff_first_cycle
    block: srff
    what: "the first clock edge after a long rest (the operating point, clock low) decides with a threshold moved by about 3.5 ps against the edges that follow a full cycle (sf_1p08_m40: the metastability bench's precharged start against the two-cycle threshold bench; the swept bench showed the same on its first edge and now takes a warm-up edge): a node of the sense amplifier remembers how long the reset lasted, most likely the tail node charging through the input device that is on. In a TDC clocked every period it is common to all flip-flops (an offset); the first conversion after a pause carries it. No gate or row holds it, and no bench measures the threshold against the reset time"
    issue: "22 (finding)"
    best: "about 3.5 ps at sf_1p08_m40 (first edge against steady state)"
    met_by: "tests/test_srff.py::test_threshold_does_not_depend_on_the_reset_time"
  - id: dl_composite_literal_agreement
    block: tdc_delayline
    what: "the delay line's composite short form (tap times of one transient and one flip-flop threshold for all flip-flops) against its committed literal reference at typical (tdc_delayline/reference_tt.json, 131 literal two-period runs on the footer flip-flop): after the offset, the largest difference is 0.026 LSB at T1 against the tdc.literal_agreement_lsb gate of 0.02 LSB (0.016 LSB on the flip-flop before issue 22). The literal steps alternate 28.1-28.3 / 29.2-29.4 ps between odd and even transitions (the two line polarities), the composite's do not (28.7-29.0 ps); the first step is 28.1 ps literally and 29.0 ps in the composite form. The figures CI holds at typical are the literal curve's, at the other corners the composite curve corrected with the literal shape of the long form, so no reported figure rests on the composite shape alone; the Monte Carlo samples do. Found by CI at c4f711e (tests/test_tdc_delayline.py); not analysed further: the flip-flop's threshold against the slope of its input (the two polarities' edges differ) is the first suspect, and issue 13's edge-rate bench measures it"
    issue: "22 (finding)"
    best: "0.026 LSB at typical (T1), the rest within 0.014 LSB"
    met_by: "tests/test_tdc_delayline.py::test_composite_agrees_with_literal_reference"
  - id: rc_view_signed_off
    block: tdc_delayline
    what: "the RC extracted view (overtake_tdc/layout/pex_rc.py: Magic's extresist network with the C-only capacitors counted once) is compared at typical (python -m overtake_tdc.postlayout_rc, docs/postlayout-rc.md) but is not the view the specification check judges: the checker still judges the C-only view (block <block>_pex) in CI at typical and ss_1p08_120 and in the long form at the five CI corners, and the datasheets show schematic and C-only only. What stops it is simulation cost: one RC transient of the delay line took 1148 s of ngspice CPU on the default solver (22 s C-only), the Vernier's is estimated at about 3 CPU-hours; KLU is 14 times faster but moved the delay line's tap times by up to 0.085 ps against the default solver (over the 0.05 ps equality bar) and its operating point passes through singular-matrix warnings the runner refuses. A reduced RC network (nodes of small time constant eliminated, series resistors merged), shown equal to the full one on the default solver, is the next lever"
    issue: "23"
    best: "RC view at typical only, both TDCs, KLU (refused runs read on request); checker judges C-only"
    met_by: "tests/test_postlayout_spec.py::test_rc_view_judged_at_every_ci_corner"
  - id: vernier_rc_inl
    block: tdc_vernier
    what: "the Vernier's INL on the RC view is to stay within 0.025 LSB (a tenth of the INL limit) of its C-only INL at every CI corner. At typical, KLU runs (python -m overtake_tdc.postlayout_rc tdc_vernier --solver klu): before the TopMetal1 supply buses 0.109 LSB against 0.002 (layouts of 7c5783b, docs/postlayout-rc.md); with the buses (5e51891) 0.058 LSB against 0.003, max |DNL| 0.012 against 0.002, LSB 9.14 against 9.49 ps. The START line's stage delay is flat (78.71-78.73 ps), the STOP line's climbs along the line from 69.47 to 69.69 ps: the bow is the STOP line's. The point-to-point check measures at most 0.06 ohm of supply-resistance spread along either line with the buses (docs/p2p-resistance.md), too little by its own current model to explain 0.2 ps: with the supply nets collapsed to one node each (signal wires' resistance kept) the INL is 0.004 LSB, with vdd ideal 0.020, with vss ideal 0.040 (docs/postlayout-rc.md): the bow is the supply network's, both rails, a dynamic drop not traced further (candidates: the flip-flops' and the lines' currents summed on the shared rails, the resistance inside the cells). Not run at the other corners; no decoupling cells drawn"
    issue: "23"
    best: "0.058 LSB against 0.003 C-only at typical with the buses (0.109 before)"
    met_by: "tests/test_postlayout_spec.py::test_vernier_rc_inl_within_a_tenth_of_the_limit_of_c_only"
  - id: well_and_decap_capacitance
    block: tdc_vernier
    what: "the well and decoupling capacitance is not in any extracted view: the kit's Magic extraction rules carry no n-well junction capacitance (their note: 'TBD values for nwell'), and neither TDC has decoupling cells. The supply benches drive the pins from ideal sources, so neither would show today; both matter once the bench carries a supply impedance"
    issue: "23"
    best: "not built"
    met_by: "tests/test_pex_rc.py::test_well_and_decap_capacitance_extracted"
  - id: supply_spread_gate_blind
    block: tdc_vernier
    what: "the point-to-point check's supply gate (tdc_*.stage_supply_spread_ohm, overtake_tdc/layout/p2p_check.py) passes the Vernier layout before the TopMetal1 buses (spread 0.176 ohm against 0.27), whose RC view bowed the INL by 0.109 LSB: its current model (one stage's own peak current, docs/p2p-resistance.md) predicts at most 0.007 LSB there, about 15 times too little, so the gate cannot catch the fault it is meant for. The clock-spread gate does catch its planted fault (a Via3 left out of flip-flop 5's clock bar)"
    issue: "23"
    best: "model INL 0.007 LSB where the RC simulation gives 0.109"
    met_by: "tests/test_p2p.py::test_supply_gate_fails_the_layout_before_the_buses"
  - id: dl_taps_alike_by_hand
    block: tdc_delayline
    what: "the delay line's 30 tap nets are to be alike by the hand capacitance count too (overtake_tdc/layout/handcap.py, spread under HAND_SPREAD = 10 % of tests/test_tdc_layouts.py). On the layout with the TopMetal1 buses it is 11.5 %, by parity: line A's odd taps 5.666 fF, even 5.424; line B's odd 5.039, even 5.485 (Magic: 6.625-6.704 fF, 1.2 %); the same count on the layout before the buses gave 8.8 % (Magic 0.8 %). Measured by running tests/test_tdc_layouts.py at 3e9f129. Not traced: the TopVia1 rows repeat every 4 columns and a position is 14 columns wide, so every other position has its TopVia1s at another place over the same wires, which the hand count's plate and fringe rules may see where Magic does not"
    issue: "23 (finding)"
    best: "11.5 % by hand (Magic 1.2 %)"
    met_by: "tests/test_tdc_layouts.py::test_delay_line_taps_alike_by_hand"
  # The project's CI limit: CI ends within 60 minutes on 2 cores. Measured, not met (issue 20, docs/ci-time.md).
  - id: ci_time_2_cores
    block: ci
    what: "CI on two cores (a fresh clone, empty HOME, CI=true taskset -c 0,1 bash .ci/run) took 68.6 min at commit c30d979 (455 tests, the sign-off of issue 21 included: extraction and post-layout runs of both TDCs, 40 planted faults) against the project's 60-minute CI limit (73.0 min at 83667e0 with 352 tests; issue 20 asks for 45); the simulations alone are 106 CPU-min, every lever within issue 20's equality bar is taken, the ones that remain drop or replace a check (docs/ci-time.md)"
    issue: "20"
    best: "68.6 min, 455 tests (c30d979)"
    met_by: "tests/test_ci_time.py::test_measured_ci_time_within_limit"
