* Redesign study candidate: the current StrongARM with its x-y equaliser sized by ws/ls (current: 0.15/1 um).
* Parameters come from the study deck (.param lines); regeneration nodes sm/sp.

.subckt srff d db clk q qb vdd vss
XMT tail clk vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XM1 x d tail vss sg13_lv_nmos w=2u l=0.13u ng=1
XM2 y db tail vss sg13_lv_nmos w=2u l=0.13u ng=1
XMS x vdd y vss sg13_lv_nmos w={ws} l={ls} ng=1
XM3 sm sp x vss sg13_lv_nmos w=2u l=0.13u ng=1
XM4 sp sm y vss sg13_lv_nmos w=2u l=0.13u ng=1
XM5 sm sp vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1
XM6 sp sm vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1
XR1 sm clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XR2 sp clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XR3 x clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XR4 y clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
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
Cw1 sm vss {cw}
Cw2 sp vss {cw}
Cwx sm sp {cx}
.ends srff
