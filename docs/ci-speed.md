# CI short forms made cheaper, each against the form it replaced (issue 20)

Made by `python -m shortforms` (data: `docs/ci_speed.json`, which `tests/test_ci_speed.py` holds: every case agrees, and its new decks are CI's decks of today). Bar: every measured time within 0.05 ps, Monte Carlo DNL and INL within 0.1 of their margin; a flip-flop deck's measures (times and voltages) equal.

| case | run | measures | largest difference | old CPU (s) | new CPU (s) | agrees |
|---|---|---|---|---|---|---|
| parse_once | tdc_delayline Monte Carlo seed 1 | 34 | 0 ps | 30.0 | 23.4 | yes |
| window_tail | tdc_delayline Monte Carlo seed 1 | 34 | 0 ps | 23.0 | 23.4 | yes |
| parse_once | tdc_delayline Monte Carlo seed 2 | 34 | 0 ps | 28.6 | 24.0 | yes |
| window_tail | tdc_delayline Monte Carlo seed 2 | 34 | 0 ps | 25.5 | 24.0 | yes |
| window_tail | tdc_delayline noise run 1 at tt_1p20_27 | 34 | 0 ps | 17.3 | 15.9 | yes |
| window_tail | tdc_delayline noise run 2 at tt_1p20_27 | 34 | 0 ps | 16.5 | 16.9 | yes |
| window_tail | tdc_delayline noise run 1 at ss_1p08_120 | 34 | 0 ps | 20.2 | 17.2 | yes |
| window_tail | tdc_delayline noise run 2 at ss_1p08_120 | 34 | 0 ps | 19.9 | 20.1 | yes |
| parse_once | tdc_vernier Monte Carlo seed 1 | 34 | 0 ps | 192.3 | 179.7 | yes |
| window_tail | tdc_vernier Monte Carlo seed 1 | 34 | 0 ps | 202.2 | 179.7 | yes |
| parse_once | tdc_vernier Monte Carlo seed 2 | 34 | 0 ps | 195.0 | 181.4 | yes |
| window_tail | tdc_vernier Monte Carlo seed 2 | 34 | 0 ps | 170.2 | 181.4 | yes |
| window_tail | tdc_vernier noise run 1 at tt_1p20_27 | 34 | 0 ps | 61.6 | 53.7 | yes |
| window_tail | tdc_vernier noise run 2 at tt_1p20_27 | 34 | 0 ps | 58.8 | 54.7 | yes |
| window_tail | tdc_vernier noise run 1 at ss_1p08_120 | 34 | 0 ps | 63.7 | 58.8 | yes |
| window_tail | tdc_vernier noise run 2 at ss_1p08_120 | 34 | 0 ps | 67.7 | 60.9 | yes |
| parse_once | srff Monte Carlo seed 1 | 6 | 0 | 3.0 | 2.8 | yes |
| parse_once | srff Monte Carlo seed 2 | 6 | 0 | 1.9 | 2.6 | yes |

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

Jitter verdict (the runs of the committed long forms; limit 1.8 ps):

| block | corner | old: runs, estimate (ps), verdict | new: runs, estimate, 99 % bound (ps), verdict |
|---|---|---|---|
| tdc_delayline | tt_1p20_27 | 24, 0.075, PASS | 5, 0.058, 0.255, PASS |
| tdc_delayline | ss_1p08_120 | 18, 0.120, PASS | 5, 0.161, 0.710, PASS |
| tdc_vernier | tt_1p20_27 | 13, 0.225, PASS | 5, 0.210, 0.923, PASS |
| tdc_vernier | ss_1p08_120 | 13, 0.359, PASS | 5, 0.227, 0.998, PASS |

Verdict: every case agrees.
