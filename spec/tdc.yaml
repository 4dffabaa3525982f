# The specification of both TDCs: one table, read by every check (overtake_tdc/spec.py).
#
# Each row keeps the brief's figure; `limit` is the project's limit. The limit may differ
# from the brief's figure only with a written engineering `reason` (first milestone, once).
# `compare`: lt/le/gt/ge/eq against `limit`, or `report` (the figure must be measured and
# finite; there is no limit). `corners`: typical | extremes | all, mapped to corner sets by
# `scopes` below. `mismatch`: every Monte Carlo sample is held to the row too.
#
# Figures come from build/results/<block>/<bench>/<corner>.json (Monte Carlo: mc_<corner>.json
# holding a list of samples). `metric` is the key in those files.

blocks: [tdc_delayline, tdc_vernier]

# Corner sets per scope. `extremes` rows are held at typical + the extreme corners.
scopes:
  ci:   {all: ci, extremes: ci, typical: typical, mc: [tt_1p20_27]}
  full: {all: full, extremes: ci, typical: typical, mc: [tt_1p20_27, ss_1p08_120]}

rows:
  - id: resolution
    title: resolution (LSB)
    brief: {text: "< 20 ps", compare: lt, value: 20, unit: ps}
    limit: {compare: lt, value: 20, unit: ps}
    reason: null
    metric: lsb_ps
    bench: transfer
    definition: average step, endpoint fit (T15 - T1)/14
    corners: typical
    mismatch: false

  - id: inl
    title: INL
    brief: {text: "< 0.25 LSB", compare: lt, value: 0.25, unit: LSB}
    limit: {compare: lt, value: 0.25, unit: LSB}
    reason: null
    metric: inl_max_lsb
    also_report: [inl_pp_lsb]
    bench: transfer
    definition: endpoint-fitted, max |INL_k| over k=1..15 (peak-to-peak reported beside it)
    corners: all
    mismatch: true

  - id: dnl
    title: DNL
    brief: {text: "< 0.25 LSB", compare: lt, value: 0.25, unit: LSB}
    limit: {compare: lt, value: 0.25, unit: LSB}
    reason: null
    metric: dnl_max_lsb
    also_report: [dnl_pp_lsb]
    bench: transfer
    definition: code width / LSB - 1 for inner codes 1..14, max |DNL_k| (peak-to-peak reported beside it)
    corners: all
    mismatch: true

  - id: codes
    title: codes
    brief: {text: "16 codes, no missing code", compare: eq, value: 16, unit: codes}
    limit: {compare: eq, value: 16, unit: codes}
    reason: null
    metric: codes_seen
    bench: transfer
    definition: distinct output codes 0..15 seen over the sweep; a zero-width code counts as missing
    corners: all
    mismatch: true

  - id: jitter
    title: RMS jitter
    brief: {text: reported, compare: report, value: null, unit: ps}
    limit: {compare: report, value: null, unit: ps}
    reason: null
    metric: jitter_rms_ps
    bench: jitter
    definition: RMS of the code-transition time under device noise (trnoise method)
    corners: extremes
    mismatch: false

  - id: power
    title: power
    brief: {text: "reported (at 100 MHz conversion rate)", compare: report, value: null, unit: uW}
    limit: {compare: report, value: null, unit: uW}
    reason: null
    metric: power_uw
    bench: power
    definition: VDD x average supply current over several 10 ns conversions at 100 MHz
    corners: extremes
    mismatch: false
