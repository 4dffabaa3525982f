# CI short forms made cheaper, each against the form it replaced (issue 20)

Made by `python -m shortforms` (data: `docs/ci_speed.json`, which `tests/test_ci_speed.py` holds: every case agrees, and its new decks are CI's decks of today). Bar: every measured time within 0.05 ps, Monte Carlo DNL and INL within 0.1 of their margin; a deck that also measures voltages, currents or charges (flip-flop, conversion, literal points) equal in every measure. CPU seconds are each run's own, taken with up to 8 runs side by side on the machine: a rough guide, not the gain (the gain is the CI run's, README).

| case | run | measures | largest difference | old CPU (s) | new CPU (s) | agrees |
|---|---|---|---|---|---|---|
| parse_once | tdc_delayline Monte Carlo seed 1 | 34 | 0 ps | 14.3 | 11.9 | yes |
| window_tail | tdc_delayline Monte Carlo seed 1 | 34 | 0 ps | 11.4 | 11.9 | yes |
| parse_once | tdc_delayline Monte Carlo seed 2 | 34 | 0 ps | 15.6 | 10.7 | yes |
| window_tail | tdc_delayline Monte Carlo seed 2 | 34 | 0 ps | 13.2 | 10.7 | yes |
| window_tail | tdc_delayline noise run 1 at tt_1p20_27 | 34 | 0 ps | 8.0 | 6.7 | yes |
| window_tail | tdc_delayline noise run 2 at tt_1p20_27 | 34 | 0 ps | 7.8 | 6.7 | yes |
| window_tail | tdc_delayline noise run 1 at ss_1p08_120 | 34 | 0 ps | 9.3 | 7.6 | yes |
| window_tail | tdc_delayline noise run 2 at ss_1p08_120 | 34 | 0 ps | 8.7 | 7.8 | yes |
| parse_once | tdc_vernier Monte Carlo seed 1 | 34 | 0 ps | 80.5 | 72.5 | yes |
| window_tail | tdc_vernier Monte Carlo seed 1 | 34 | 0 ps | 75.6 | 72.5 | yes |
| parse_once | tdc_vernier Monte Carlo seed 2 | 34 | 0 ps | 82.5 | 76.5 | yes |
| window_tail | tdc_vernier Monte Carlo seed 2 | 34 | 0 ps | 79.1 | 76.5 | yes |
| window_tail | tdc_vernier noise run 1 at tt_1p20_27 | 34 | 0 ps | 22.2 | 22.6 | yes |
| window_tail | tdc_vernier noise run 2 at tt_1p20_27 | 34 | 0 ps | 19.7 | 18.3 | yes |
| window_tail | tdc_vernier noise run 1 at ss_1p08_120 | 34 | 0 ps | 25.1 | 24.4 | yes |
| window_tail | tdc_vernier noise run 2 at ss_1p08_120 | 34 | 0 ps | 28.0 | 23.7 | yes |
| save_measured | tdc_delayline nominal taps | 68 | 0 ps | 14.1 | 15.7 | yes |
| save_measured | tdc_delayline conversion | 419 | 0 (any unit) | 39.9 | 37.9 | yes |
| save_measured | tdc_delayline Monte Carlo seed 1 | 34 | 0 ps | 8.9 | 11.9 | yes |
| save_measured | tdc_delayline noise run 1 | 34 | 0 ps | 6.1 | 6.7 | yes |
| save_measured | tdc_delayline two-period literal point | 12 | 0 (any unit) | 30.1 | 32.6 | yes |
| save_measured | tdc_delayline racing point | 18 | 0 (any unit) | 5.0 | 4.8 | yes |
| save_measured | tdc_vernier nominal taps | 68 | 0 ps | 82.4 | 74.9 | yes |
| save_measured | tdc_vernier conversion | 419 | 0 (any unit) | 129.1 | 114.5 | yes |
| save_measured | tdc_vernier Monte Carlo seed 1 | 34 | 0 ps | 79.7 | 72.5 | yes |
| save_measured | tdc_vernier noise run 1 | 34 | 0 ps | 22.9 | 22.6 | yes |
| save_measured | tdc_vernier two-period literal point | 12 | 0 (any unit) | 113.7 | 118.0 | yes |
| save_measured | tdc_vernier racing point | 18 | 0 (any unit) | 21.7 | 25.1 | yes |
| save_measured | srff threshold point | 6 | 0 (any unit) | 1.1 | 1.1 | yes |
| parse_once | srff Monte Carlo seed 1 | 6 | 0 (any unit) | 1.3 | 1.1 | yes |
| parse_once | srff Monte Carlo seed 2 | 6 | 0 (any unit) | 1.3 | 1.1 | yes |

Monte Carlo figures, old against new:

| case | run | max abs DNL old / new (LSB) | max abs INL old / new (LSB) |
|---|---|---|---|
| parse_once | tdc_delayline Monte Carlo seed 1 | 0.03390 / 0.03390 | 0.05498 / 0.05498 |
| window_tail | tdc_delayline Monte Carlo seed 1 | 0.03390 / 0.03390 | 0.05498 / 0.05498 |
| parse_once | tdc_delayline Monte Carlo seed 2 | 0.00983 / 0.00983 | 0.01965 / 0.01965 |
| window_tail | tdc_delayline Monte Carlo seed 2 | 0.00983 / 0.00983 | 0.01965 / 0.01965 |
| parse_once | tdc_vernier Monte Carlo seed 1 | 0.06395 / 0.06395 | 0.08263 / 0.08263 |
| window_tail | tdc_vernier Monte Carlo seed 1 | 0.06395 / 0.06395 | 0.08263 / 0.08263 |
| parse_once | tdc_vernier Monte Carlo seed 2 | 0.08188 / 0.08188 | 0.17050 / 0.17050 |
| window_tail | tdc_vernier Monte Carlo seed 2 | 0.08188 / 0.08188 | 0.17050 / 0.17050 |
| save_measured | tdc_delayline Monte Carlo seed 1 | 0.03390 / 0.03390 | 0.05498 / 0.05498 |
| save_measured | tdc_vernier Monte Carlo seed 1 | 0.06395 / 0.06395 | 0.08263 / 0.08263 |

Levers measured and not taken (the first Monte Carlo deck of each TDC at typical, against the deck CI runs): each changes the steps of the transient and moves a measured time by more than 0.05 ps on at least one TDC. The two CPU columns were taken at different times under different loads: they do not give the lever's gain.

| block | lever | largest time difference (ps) | CI deck CPU (s) | with the lever (s) |
|---|---|---|---|---|
| tdc_delayline | operating point by gmin stepping at once, without the direct Newton attempt | 0.162 | 11.9 | 13.8 |
| tdc_delayline | Gear integration instead of the trapezoidal rule | 0.883 | 11.9 | 11.9 |
| tdc_delayline | KLU instead of the default sparse solver | 0.144 | 11.9 | 10.1 |
| tdc_delayline | truncation-error tolerance trtol=3 instead of 1 | 1.337 | 11.9 | 7.8 |
| tdc_vernier | operating point by gmin stepping at once, without the direct Newton attempt | 0.060 | 72.5 | 74.9 |
| tdc_vernier | Gear integration instead of the trapezoidal rule | 1.152 | 72.5 | 90.2 |
| tdc_vernier | KLU instead of the default sparse solver | 0.046 | 72.5 | 70.5 |
| tdc_vernier | truncation-error tolerance trtol=3 instead of 1 | 1.076 | 72.5 | 62.0 |

Jitter verdict (the runs of the committed long forms; limit 1.8 ps):

| block | corner | old: runs, estimate (ps), verdict | new: runs, estimate, 99 % bound (ps), verdict |
|---|---|---|---|
| tdc_delayline | tt_1p20_27 | 24, 0.075, PASS | 5, 0.058, 0.255, PASS |
| tdc_delayline | ss_1p08_120 | 18, 0.120, PASS | 5, 0.161, 0.710, PASS |
| tdc_vernier | tt_1p20_27 | 13, 0.225, PASS | 5, 0.210, 0.923, PASS |
| tdc_vernier | ss_1p08_120 | 13, 0.359, PASS | 5, 0.227, 0.998, PASS |

Verdict: every case agrees.
