# Hand-worked answers for the transfer-curve cases (16 codes, samples every 5 ps at
# 2.5 + 5i ps, so each transition falls exactly halfway between two samples).
curve_ideal.csv:
  # code = floor(t/10): T_k = 10k ps, LSB = (150-10)/14 = 10, offset = T1 - LSB = 0,
  # full scale = 140 + 2*10 = 160, DNL = INL = 0 everywhere.
  transitions_ps: [10, 20, 30, 40, 50, 60, 70, 80, 90, 100, 110, 120, 130, 140, 150]
  lsb_ps: 10
  offset_ps: 0
  full_scale_ps: 160
  dnl_max_lsb: 0
  dnl_pp_lsb: 0
  inl_max_lsb: 0
  inl_pp_lsb: 0
  missing_codes: []
  codes_seen: 16
  monotonic: true
curve_wide_code.csv:
  # code 5 is 20 ps wide: T_k = 10k (k<=5), 10k+10 (k>=6). LSB = (160-10)/14 = 10.714286.
  # DNL_5 = 20/10.714286 - 1 = 0.866667, other codes 10/10.714286 - 1 = -0.066667: pp 0.933333.
  # INL_6 = (70 - (10 + 5*10.714286))/10.714286 = 0.6 (largest), INL_5 = (50 - 52.857143)/10.714286
  # = -0.266667 (smallest): pp 0.866667. offset = 10 - 10.714286; full scale = 150 + 21.428571.
  lsb_ps: 10.714286
  offset_ps: -0.714286
  full_scale_ps: 171.428571
  dnl_max_lsb: 0.866667
  dnl_pp_lsb: 0.933333
  inl_max_lsb: 0.6
  inl_pp_lsb: 0.866667
  missing_codes: []
  codes_seen: 16
  monotonic: true
curve_missing_code.csv:
  # code 7 never appears: 6 for 60..70 ps, then 8 for 70..90 ps. T7 = T8 = 70, others 10k.
  # LSB = 10. W7 = 0 -> DNL_7 = -1; W8 = 20 -> DNL_8 = +1 (pp 2). INL_8 = (70-80)/10 = -1 (pp 1).
  lsb_ps: 10
  offset_ps: 0
  dnl_max_lsb: 1
  dnl_pp_lsb: 2
  inl_max_lsb: 1
  inl_pp_lsb: 1
  missing_codes: [7]
  codes_seen: 15
  monotonic: true
curve_nonmonotonic.csv:
  # ideal, but the sample at 97.5 ps reads 8 inside code 9: one reversal (9 -> 8).
  # Transitions are first crossings, so the static figures stay those of the ideal curve.
  lsb_ps: 10
  dnl_max_lsb: 0
  inl_max_lsb: 0
  missing_codes: []
  monotonic: false
  reversals: 1
curve_too_few.csv:
  error: "cannot resolve"
