# The specification of both TDCs: one table, read by every check (overtake_tdc/spec.py).
#
# Each row keeps its requirement's figure (what the ADPLL asks of the TDC); `limit` is the
# specification's limit. A limit may only be equal to the requirement's figure or stricter (a
# stricter one carries its written `reason`); a looser limit is refused whatever its reason.
# Rows the project added (`requirement: null`) carry the reason they were added. `decision`
# says what the first milestone (docs/milestone1.md) did with the row. The limits are frozen
# in spec/tdc.frozen.json: a test fails if one moves. What is not met stands in spec/unmet.yaml.
# `compare`: lt/le/gt/ge/eq against `limit`, or `report` (the figure must be measured and
# finite; there is no limit). `corners`: typical | extremes | all, mapped to corner sets by
# `scopes` below. `mismatch`: every Monte Carlo sample is held to the row too.
#
# Figures come from build/results/<block>/<bench>/<corner>.json (Monte Carlo: mc_<corner>.json
# holding a list of samples). `metric` is the key in those files.

blocks: [tdc_delayline, tdc_vernier]

# Corner sets per scope. `extremes` rows are held at typical + the extreme corners.
# `mc_samples`: the least number of Monte Carlo samples the checker accepts per MC corner
# (the specification asks >= 20 in CI, >= 200 in the long form); fewer are refused, not counted.
scopes:
  ci:   {all: ci, extremes: ci, typical: typical, mc: [tt_1p20_27], mc_samples: 20}
  full: {all: full, extremes: ci, typical: typical, mc: [tt_1p20_27, ss_1p08_120], mc_samples: 200}

# The extracted view of each block (`<block>_pex`: the Magic-extracted layout in the composite
# "taps" bench, overtake_tdc/tdc_postlayout.py) is held to the rows of its transfer curve, at
# the scope's post-layout corners among each row's own. Monte Carlo is held on the schematic
# (the extracted view carries no mismatch); jitter, power and conversion time are measured on
# the schematic only.
postlayout:
  rows: [resolution, resolution_pvt, inl, dnl, codes, monotonic]
  corners: {ci: [tt_1p20_27, ss_1p08_120], full: ci}

rows:
  - id: resolution
    title: resolution (LSB)
    requirement: {text: "< 20 ps", compare: lt, value: 20, unit: ps}
    limit: {compare: lt, value: 20, unit: ps}
    reason: null
    decision: >-
      confirmed: a 2.4 GHz ADPLL with a 100 MHz reference and a -100 dBc/Hz in-band target
      leaves the TDC floor -101 dBc/Hz, which needs LSB <= 20.5 ps (docs/milestone1.md)
    metric: lsb_ps
    bench: transfer
    definition: average step, endpoint fit (T15 - T1)/14
    corners: typical
    mismatch: false

  - id: resolution_pvt
    title: resolution over PVT (project row)
    requirement: null
    limit: {compare: lt, value: 20, unit: ps}
    reason: >-
      added at the first milestone: the in-band phase-noise target (-100 dBc/Hz at 2.4 GHz,
      TDC floor -101 dBc/Hz, LSB <= 20.5 ps) must hold at every supply and temperature,
      not only at the typical corner
    decision: added (tightening written down, not silent)
    metric: lsb_ps
    bench: transfer
    definition: average step, endpoint fit, at every PVT corner
    corners: all
    mismatch: false

  - id: inl
    title: INL
    requirement: {text: "< 0.25 LSB", compare: lt, value: 0.25, unit: LSB}
    limit: {compare: lt, value: 0.25, unit: LSB}
    reason: null
    decision: >-
      confirmed: INL under 0.25 LSB keeps fractional spurs below the quantisation floor
    metric: inl_max_lsb
    also_report: [inl_pp_lsb]
    bench: transfer
    definition: endpoint-fitted, max |INL_k| over k=1..15 (peak-to-peak reported beside it)
    corners: all
    mismatch: true

  - id: dnl
    title: DNL
    requirement: {text: "< 0.25 LSB", compare: lt, value: 0.25, unit: LSB}
    limit: {compare: lt, value: 0.25, unit: LSB}
    reason: null
    decision: >-
      confirmed: a DNL of 0.25 LSB raises the quantisation noise by under 0.3 dB
    metric: dnl_max_lsb
    also_report: [dnl_pp_lsb]
    bench: transfer
    definition: code width / LSB - 1 for inner codes 1..14, max |DNL_k| (peak-to-peak reported beside it)
    corners: all
    mismatch: true

  - id: codes
    title: codes
    requirement: {text: "16 codes, no missing code", compare: eq, value: 16, unit: codes}
    limit: {compare: eq, value: 16, unit: codes}
    reason: null
    decision: >-
      confirmed: +-6 sigma of a 3 ps rms lock phase error is under 2 LSB; 16 codes hold it with
      room for the offset, acquisition errors saturate the code
    metric: codes_seen
    bench: transfer
    definition: distinct output codes 0..15 seen over the sweep; a zero-width code counts as missing
    corners: all
    mismatch: true

  - id: monotonic
    title: monotonic transfer (project row)
    requirement: null
    limit: {compare: eq, value: 1, unit: (yes)}
    reason: >-
      added at the first milestone: a non-monotonic phase detector reverses the loop's
      correction locally and can hold the loop in a false lock point
    decision: added
    metric: monotonic
    bench: transfer
    definition: the output code never decreases as the input time increases over the sweep
    corners: all
    mismatch: true

  - id: jitter
    title: RMS jitter
    requirement: {text: reported, compare: report, value: null, unit: ps}
    limit: {compare: lt, value: 1.8, unit: ps}
    reason: >-
      revised at the first milestone from 'reported' to a limit: TDC jitter adds
      (2 pi f_DCO sigma)^2 / f_ref of in-band noise; kept 10 dB under the quantisation noise
      of a 20 ps LSB (LSB/sqrt(12) = 5.8 ps) it must stay below 1.8 ps rms
    decision: revised (a limit derived from the phase-noise budget)
    metric: jitter_rms_ps
    bench: jitter
    definition: >-
      RMS jitter of the last code-transition time over runs that differ only in their noise
      (seeded noise sources on every delay stage, following its input; the START and STOP
      paths' spreads added as independent; overtake_tdc/tdc_jitter.py)
    corners: extremes
    # The noise runs force a 2 ps time step; the CI short form holds the row at typical and at
    # the slowest corner (where jitter is largest), the long form at typical and all extremes
    # (committed digests tdc_*/jitter_long.json, which CI repeats in part).
    ci_corners: [tt_1p20_27, ss_1p08_120]
    # The verdict is the upper confidence bound on the jitter from the runs of the scope, not
    # the estimate (which is reported beside it): the START and STOP path variances each
    # bounded by chi-square at (1 + confidence) / 2, summed (overtake_tdc/tdc_jitter.py
    # upper_bound). Fewer runs than the scope's are refused. The long form's 24 runs give the
    # datasheet's figure to +-15 %; CI's 10 prove the limit with 99 % confidence and hold the
    # estimate to the hand model within a factor of 2 (5 runs did not: the Vernier's first 5
    # at ss_1p08_120 on the footer flip-flop gave 0.10 ps against 0.38 ps over 24 runs).
    bound: {metric: jitter_ucb_ps, confidence: 0.99, runs: {ci: 10, full: 24}}
    mismatch: false

  - id: power
    title: power
    requirement: {text: "reported (at 100 MHz conversion rate)", compare: report, value: null, unit: uW}
    limit: {compare: report, value: null, unit: uW}
    reason: null
    decision: "confirmed: the application sets no power budget; reported"
    metric: power_uw
    bench: power
    definition: VDD x average supply current over several 10 ns conversions at 100 MHz
    corners: extremes
    mismatch: false

  - id: conversion_time
    title: conversion time (project row)
    requirement: null
    limit: {compare: lt, value: 5, unit: ns}
    reason: >-
      added at the first milestone: the loop filter registers the code anywhere between the
      STOP edge plus the conversion time and the next STOP edge; at least half of the 10 ns
      reference period must stay open for it, at every corner
    decision: added
    metric: conversion_ns
    bench: conversion
    definition: STOP rising edge to the last output bit settled within 10 % of the rails, worst code
    corners: all
    mismatch: false

# The gates below the specification: limits of the cells and of the methods every TDC figure
# passes through. Each is `<name>: {compare, value, unit, abs, reason}`; `abs: true` holds
# |figure| to the limit. Frozen with the rows (spec/tdc.frozen.json).
gates:
  srff.offset_sigma_ps:
    {compare: lt, value: 0.30, unit: ps, abs: false,
     reason: "the Vernier INL/DNL budget of the first milestone for one flip-flop's threshold sigma"}
  srff.state_dependence_ps:
    {compare: lt, value: 0.10, unit: ps, abs: true,
     reason: "0.014 LSB of the smallest (7 ps) LSB: invisible in DNL"}
  srff.clk_to_decision_ps:
    {compare: lt, value: 500.0, unit: ps, abs: false,
     reason: "clock to decision leaves the decoder and the code window inside the 5 ns conversion"}
  srff.window_fs_3ns:
    {compare: lt, value: 1.0e-6, unit: fs, abs: false,
     reason: "inputs still undecided 3 ns after the edge: under 1e-10 of conversions per flop at a 7 ps LSB"}
  inverter.psd_error_db:
    {compare: lt, value: 1.0, unit: dB, abs: true,
     reason: "the trnoise sources reproduce the .noise PSD of a stage within 1 dB over 1-10 GHz"}
  decoder.delay_s:
    {compare: lt, value: 2.5e-9, unit: s, abs: false,
     reason: "a quarter of the 10 ns reference period (cells/decoder/README.md)"}
  milestone1.delay_model_error:
    {compare: lt, value: 0.25, unit: (relative), abs: true,
     reason: "the first milestone's hand delay model within 25 % of simulation at its known points"}
  tdc.literal_agreement_lsb:
    {compare: lt, value: 0.02, unit: LSB, abs: false,
     reason: "composite short form against the literal transfer curve, after the offset, in LSB"}
  # Point-to-point resistance of the RC-extracted TDCs (overtake_tdc/layout/p2p_check.py);
  # derivation and inputs: overtake_tdc/layout/p2p_bounds.py, docs/p2p-resistance.md. Each is the
  # derived bound rounded down to two digits.
  tdc_delayline.clock_spread_ohm:
    {compare: lt, value: 0.95, unit: ohm, abs: false,
     reason: "0.02 LSB (18.98 ps) of clock skew: the spread of the flip-flops' clock path resistance times the whole clock net (399 fF)"}
  tdc_vernier.clock_spread_ohm:
    {compare: lt, value: 3.9, unit: ohm, abs: false,
     reason: "0.02 LSB (6.77 ps) of clock skew: the spread of the risers' resistance times one flip-flop's clock input and its tap wire (34 fF)"}
  tdc_delayline.stage_supply_spread_ohm:
    {compare: lt, value: 2.0, unit: ohm, abs: false,
     reason: "spread of the supply resistance over line A's or line B's 15 stages, per rail: a dinv6's whole peak current held through it changes a stage's delay by 0.02 LSB / 1.75, and a linear ramp of it along the line accumulates to 0.02 LSB of INL (worst CI corner and rail); what all stages share moves the LSB, not the INL"}
  tdc_vernier.stage_supply_spread_ohm:
    {compare: lt, value: 0.27, unit: ohm, abs: false,
     reason: "spread of the supply resistance over the START or STOP line's 15 positions, per rail: a dinv14's whole peak current held through it changes a stage's delay by 0.02 LSB / 1.75, and a linear ramp of it along the line accumulates to 0.02 LSB of INL (worst CI corner and rail); what all stages share moves the LSB, not the INL"}
