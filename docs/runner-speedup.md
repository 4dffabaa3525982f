# Runner speed-up

Measured by `python -m overtake_tdc.smoke --speedup` (2026-12-16): 16 distinct 31-stage inverter-chain decks (tt, 1.20 V, 27 C), one single-threaded ngspice process per deck.

| workers | wall time | speed-up |
|---|---|---|
| 1 | 587.0 s | 1.00 |
| 8 (nproc) | 85.1 s | 6.90 |

Ideal would be 8x; the rest is process start-up and model loading, and memory bandwidth shared by the cores.
