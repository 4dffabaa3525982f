* Redesign study candidate: StrongARM with footers on x and y driven by a delayed clock (two
* inverters), engaged after the input has been sampled; cw/cx: wire capacitance on sm/sp.
.subckt srff d db clk q qb vdd vss
XMT tail clk vss vss sg13_lv_nmos w=8u l=0.13u ng=1 mm_ok=0
XM1 x d tail vss sg13_lv_nmos w=4u l=0.13u ng=1 mm_ok=0
XM2 y db tail vss sg13_lv_nmos w=4u l=0.13u ng=1 mm_ok=0
XF1 x clkd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 mm_ok=0
XF2 y clkd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 mm_ok=0
XM3 sm sp x vss sg13_lv_nmos w=2u l=0.13u ng=1 mm_ok=0
XM4 sp sm y vss sg13_lv_nmos w=2u l=0.13u ng=1 mm_ok=0
XM5 sm sp vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 mm_ok=0
XM6 sp sm vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 mm_ok=0
XR1 sm clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 mm_ok=0
XR2 sp clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 mm_ok=0
XR3 x clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 mm_ok=0
XR4 y clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 mm_ok=0
XD1P ck1n clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 mm_ok=0
XD1N ck1n clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 mm_ok=0
XD2P clkd ck1n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 mm_ok=0
XD2N clkd ck1n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 mm_ok=0
XBP1 s sm vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XBN1 s sm vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XBP2 r sp vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XBN2 r sp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XLP1 n1 s vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1
XLP2 qb q n1 vdd sg13_lv_pmos w=1.4u l=0.13u ng=1
XLN1 qb s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XLN2 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XLP3 n2 r vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1
XLP4 q qb n2 vdd sg13_lv_pmos w=1.4u l=0.13u ng=1
XLN3 q r vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XLN4 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends srff
