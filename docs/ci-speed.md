# CI short forms made cheaper, each against the form it replaced (issue 20)

Made by `python -m shortforms` (data: `docs/ci_speed.json`, which `tests/test_ci_speed.py` holds: every case agrees, and its new decks are CI's decks of today). Bar: every measured time within 0.05 ps, Monte Carlo DNL and INL within 0.1 of their margin; a deck that also measures voltages, currents or charges (flip-flop, conversion, literal points) equal in every measure. CPU seconds are each run's own, taken with up to 3 runs side by side on the machine: a rough guide, not the gain (the gain is the CI run's, README).

| case | run | measures | largest difference | old CPU (s) | new CPU (s) | agrees |
|---|---|---|---|---|---|---|
| parse_once | tdc_delayline Monte Carlo seed 1 | 34 | 0 ps | 23.8 | 15.6 | yes |
| window_tail | tdc_delayline Monte Carlo seed 1 | 34 | 0 ps | 23.1 | 15.6 | yes |
| parse_once | tdc_delayline Monte Carlo seed 2 | 34 | 0 ps | 23.0 | 16.2 | yes |
| window_tail | tdc_delayline Monte Carlo seed 2 | 34 | 0 ps | 19.3 | 16.2 | yes |
| window_tail | tdc_delayline noise run 1 at tt_1p20_27 | 34 | 0 ps | 12.8 | 9.6 | yes |
| window_tail | tdc_delayline noise run 2 at tt_1p20_27 | 34 | 0 ps | 13.8 | 9.9 | yes |
| window_tail | tdc_delayline noise run 1 at ss_1p08_120 | 34 | 0 ps | 14.7 | 11.8 | yes |
| window_tail | tdc_delayline noise run 2 at ss_1p08_120 | 34 | 0 ps | 14.5 | 9.4 | yes |
| parse_once | tdc_vernier Monte Carlo seed 1 | 34 | 0 ps | 115.7 | 104.7 | yes |
| window_tail | tdc_vernier Monte Carlo seed 1 | 34 | 0 ps | 108.6 | 104.7 | yes |
| parse_once | tdc_vernier Monte Carlo seed 2 | 34 | 0 ps | 109.0 | 99.2 | yes |
| window_tail | tdc_vernier Monte Carlo seed 2 | 34 | 0 ps | 110.0 | 99.2 | yes |
| window_tail | tdc_vernier noise run 1 at tt_1p20_27 | 34 | 0 ps | 42.6 | 32.4 | yes |
| window_tail | tdc_vernier noise run 2 at tt_1p20_27 | 34 | 0 ps | 42.7 | 33.0 | yes |
| window_tail | tdc_vernier noise run 1 at ss_1p08_120 | 34 | 0 ps | 41.0 | 36.7 | yes |
| window_tail | tdc_vernier noise run 2 at ss_1p08_120 | 34 | 0 ps | 41.9 | 35.8 | yes |
| save_measured | tdc_delayline nominal taps | 68 | 0 ps | 23.8 | 25.9 | yes |
| save_measured | tdc_delayline conversion | 419 | 0 (any unit) | 58.8 | 43.8 | yes |
| save_measured | tdc_delayline Monte Carlo seed 1 | 34 | 0 ps | 16.6 | 15.6 | yes |
| save_measured | tdc_delayline noise run 1 | 34 | 0 ps | 10.5 | 9.6 | yes |
| save_measured | tdc_delayline two-period literal point | 12 | 0 (any unit) | 56.7 | 57.6 | yes |
| save_measured | tdc_delayline racing point | 18 | 0 (any unit) | 10.5 | 10.9 | yes |
| save_measured | tdc_vernier nominal taps | 68 | 0 ps | 116.1 | 112.5 | yes |
| save_measured | tdc_vernier conversion | 419 | 0 (any unit) | 155.9 | 131.8 | yes |
| save_measured | tdc_vernier Monte Carlo seed 1 | 34 | 0 ps | 104.8 | 104.7 | yes |
| save_measured | tdc_vernier noise run 1 | 34 | 0 ps | 32.0 | 32.4 | yes |
| save_measured | tdc_vernier two-period literal point | 12 | 0 (any unit) | 157.2 | 158.3 | yes |
| save_measured | tdc_vernier racing point | 18 | 0 (any unit) | 36.5 | 38.7 | yes |
| save_measured | srff threshold point | 7 | 0 (any unit) | 1.5 | 1.5 | yes |
| parse_once | srff Monte Carlo seed 1 | 7 | 0 (any unit) | 1.6 | 1.3 | yes |
| parse_once | srff Monte Carlo seed 2 | 7 | 0 (any unit) | 1.5 | 1.4 | yes |

Monte Carlo figures, old against new:

| case | run | max abs DNL old / new (LSB) | max abs INL old / new (LSB) |
|---|---|---|---|
| parse_once | tdc_delayline Monte Carlo seed 1 | 0.03206 / 0.03206 | 0.05448 / 0.05448 |
| window_tail | tdc_delayline Monte Carlo seed 1 | 0.03206 / 0.03206 | 0.05448 / 0.05448 |
| parse_once | tdc_delayline Monte Carlo seed 2 | 0.01017 / 0.01017 | 0.01819 / 0.01819 |
| window_tail | tdc_delayline Monte Carlo seed 2 | 0.01017 / 0.01017 | 0.01819 / 0.01819 |
| parse_once | tdc_vernier Monte Carlo seed 1 | 0.08026 / 0.08026 | 0.10431 / 0.10431 |
| window_tail | tdc_vernier Monte Carlo seed 1 | 0.08026 / 0.08026 | 0.10431 / 0.10431 |
| parse_once | tdc_vernier Monte Carlo seed 2 | 0.09798 / 0.09798 | 0.20734 / 0.20734 |
| window_tail | tdc_vernier Monte Carlo seed 2 | 0.09798 / 0.09798 | 0.20734 / 0.20734 |
| save_measured | tdc_delayline Monte Carlo seed 1 | 0.03206 / 0.03206 | 0.05448 / 0.05448 |
| save_measured | tdc_vernier Monte Carlo seed 1 | 0.08026 / 0.08026 | 0.10431 / 0.10431 |

Levers measured and not taken (the first Monte Carlo deck of each TDC at every Monte Carlo corner of the long form, against the deck CI runs): each changes the steps of the transient and moves a measured time by more than 0.05 ps on at least one TDC. The two CPU columns were taken at different times under different loads: they do not give the lever's gain.

| block | corner | lever | largest time difference (ps) | CI deck CPU (s) | with the lever (s) |
|---|---|---|---|---|---|
| tdc_delayline | tt_1p20_27 | operating point by gmin stepping at once, without the direct Newton attempt | 0.000 | 15.6 | 12.8 |
| tdc_delayline | tt_1p20_27 | Gear integration instead of the trapezoidal rule | 0.661 | 15.6 | 15.4 |
| tdc_delayline | tt_1p20_27 | KLU instead of the default sparse solver | 0.118 | 15.6 | 11.1 |
| tdc_delayline | tt_1p20_27 | truncation-error tolerance trtol=3 instead of 1 | 0.720 | 15.6 | 11.2 |
| tdc_delayline | ss_1p08_120 | operating point by gmin stepping at once, without the direct Newton attempt | 0.139 | 16.8 | 23.5 |
| tdc_delayline | ss_1p08_120 | Gear integration instead of the trapezoidal rule | 1.297 | 16.8 | 19.4 |
| tdc_delayline | ss_1p08_120 | KLU instead of the default sparse solver | 0.024 | 16.8 | 10.7 |
| tdc_delayline | ss_1p08_120 | truncation-error tolerance trtol=3 instead of 1 | 1.137 | 16.8 | 14.3 |
| tdc_vernier | tt_1p20_27 | operating point by gmin stepping at once, without the direct Newton attempt | 0.032 | 104.7 | 90.1 |
| tdc_vernier | tt_1p20_27 | Gear integration instead of the trapezoidal rule | 0.747 | 104.7 | 113.6 |
| tdc_vernier | tt_1p20_27 | KLU instead of the default sparse solver | 0.036 | 104.7 | 82.0 |
| tdc_vernier | tt_1p20_27 | truncation-error tolerance trtol=3 instead of 1 | 0.950 | 104.7 | 82.1 |
| tdc_vernier | ss_1p08_120 | operating point by gmin stepping at once, without the direct Newton attempt | 0.044 | 82.6 | 85.5 |
| tdc_vernier | ss_1p08_120 | Gear integration instead of the trapezoidal rule | 1.319 | 82.6 | 100.7 |
| tdc_vernier | ss_1p08_120 | KLU instead of the default sparse solver | 0.032 | 82.6 | 78.0 |
| tdc_vernier | ss_1p08_120 | truncation-error tolerance trtol=3 instead of 1 | 1.503 | 82.6 | 69.0 |

Jitter verdict (the runs of the committed long forms; limit 1.8 ps):

| block | corner | old: runs, estimate (ps), verdict | new: runs, estimate, 99 % bound (ps), verdict |
|---|---|---|---|
| tdc_delayline | tt_1p20_27 | 24, 0.086, PASS | 10, 0.095, 0.216, PASS |
| tdc_delayline | ss_1p08_120 | 18, 0.124, PASS | 10, 0.129, 0.293, PASS |
| tdc_vernier | tt_1p20_27 | 13, 0.221, PASS | 10, 0.231, 0.527, PASS |
| tdc_vernier | ss_1p08_120 | 13, 0.413, PASS | 10, 0.377, 0.858, PASS |

Verdict: every case agrees.
