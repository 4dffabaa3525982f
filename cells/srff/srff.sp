* Clocked SR flip-flop of both TDCs: a StrongARM sense amplifier that decides on the rising
* clock edge which of its two inputs is higher, buffered into a NOR SR latch that holds the
* decision for the rest of the period.
*
* Why not the thesis's 8-transistor clocked SR latch (its Fig. 3.9): that latch is
* transparent while the clock is high, and in a TDC the start edge keeps travelling down the
* line after STOP rises, overwriting every later flop. The sense amplifier samples at the edge,
* resets itself while the clock is low (no static current, no memory of the last decision),
* and compares two complementary taps differentially, which is what the twisted complementary
* lines deliver.
*
* Footers XF1/XF2 on a delayed clock (two inverters): once the inputs have
* been sampled they tie x and y to ground, so both halves of the cross-coupled pair regenerate
* through equal source conductances whatever the inputs do afterwards (the TDC taps go full
* swing, which starves one input device), and the low output stays tied to ground after the
* decision. The earlier cell did this with an always-on 0.15/1 um device between x and y,
* which degenerated one side and doubled tau (cells/srff/README.md, redesign study). The
* input pair is 4 um for the threshold sigma (the study's input-pair rows).
* The SR latch is driven through inverters, not directly (the kit notes: a direct drive gave
* a state-dependent offset).
*
* Pins: d, db inputs; clk; q = 1 when d > db at the rising clk edge; qb its complement.

.subckt srff d db clk q qb vdd vss
* --- sense amplifier (outputs sp/sm precharged high while clk is low)
XMT tail clk vss vss sg13_lv_nmos w=8u l=0.13u ng=1
XM1 x d tail vss sg13_lv_nmos w=4u l=0.13u ng=1
XM2 y db tail vss sg13_lv_nmos w=4u l=0.13u ng=1
XF1 x clkd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XF2 y clkd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XM3 sm sp x vss sg13_lv_nmos w=2u l=0.13u ng=1
XM4 sp sm y vss sg13_lv_nmos w=2u l=0.13u ng=1
XM5 sm sp vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1
XM6 sp sm vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1
XR1 sm clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XR2 sp clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XR3 x clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XR4 y clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* --- footers' clock: clk delayed by two inverters
XD1P ckn clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XD1N ckn clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XD2P clkd ckn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XD2N clkd ckn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
* --- buffers: s goes high when d won (sm fell), r when db won (sp fell)
XBP1 s sm vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XBN1 s sm vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XBP2 r sp vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XBN2 r sp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* --- NOR SR latch: qb = nor(s, q), q = nor(r, qb)
XLP1 n1 s vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1
XLP2 qb q n1 vdd sg13_lv_pmos w=1.4u l=0.13u ng=1
XLN1 qb s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XLN2 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XLP3 n2 r vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1
XLP4 q qb n2 vdd sg13_lv_pmos w=1.4u l=0.13u ng=1
XLN3 q r vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XLN4 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends srff
