* therm2bin: bubble-tolerant thermometer -> 4-bit binary decoder, IHP SG13G2 standard cells
*
* Rule: code = number of ones among x1, t2 .. t15, with x1 = t0 AND t1 (a ones-counter):
*   a swap bubble keeps the count, any single flipped bit moves it by at most one LSB.
*   t0 (offset flop) only qualifies t1: stage 1 counts only if the start edge had reached
*   the line, so a lone t1 with t0 = 0 reads 0, and a wrong t0 costs at most one LSB
*   (it never blanks a whole code). Proof and figures: README.md.
* Structure: 15-input Wallace counter, 11 full adders + 1 and2 = 56 cells.
*   Full adder from cells: p = a xor b, sum = p xor c,
*   carry = nand(nand(a,b), o21ai(a,b,c)) = ab + c(a+b), the majority in two levels.
*   (A mux carry, p ? c : a, is smaller but passes a glitch when a or b alone switches
*   before p follows; the glitch ran through the whole carry tree and doubled the delay.)
*   The latest-arriving operand is put on c: one xor to the sum, one level to the carry.
* Cells are instances of the kit's sg13g2_stdcell.spice, which the deck includes.
.subckt therm2bin t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 vdd vss
* entrance qualifier
Xq1 x1 t0 t1 vdd vss sg13g2_and2_1
* weight 1: five adders over the fifteen counted bits (x1 = t0.t1)
Xfa1_p fa1_p t2 t3 vdd vss sg13g2_xor2_1
Xfa1_s s1 fa1_p x1 vdd vss sg13g2_xor2_1
Xfa1_g fa1_g t2 t3 vdd vss sg13g2_nand2_1
Xfa1_k fa1_k t2 t3 x1 vdd vss sg13g2_o21ai_1
Xfa1_c c1 fa1_g fa1_k vdd vss sg13g2_nand2_1
Xfa2_p fa2_p t4 t5 vdd vss sg13g2_xor2_1
Xfa2_s s2 fa2_p t6 vdd vss sg13g2_xor2_1
Xfa2_g fa2_g t4 t5 vdd vss sg13g2_nand2_1
Xfa2_k fa2_k t4 t5 t6 vdd vss sg13g2_o21ai_1
Xfa2_c c2 fa2_g fa2_k vdd vss sg13g2_nand2_1
Xfa3_p fa3_p t7 t8 vdd vss sg13g2_xor2_1
Xfa3_s s3 fa3_p t9 vdd vss sg13g2_xor2_1
Xfa3_g fa3_g t7 t8 vdd vss sg13g2_nand2_1
Xfa3_k fa3_k t7 t8 t9 vdd vss sg13g2_o21ai_1
Xfa3_c c3 fa3_g fa3_k vdd vss sg13g2_nand2_1
Xfa4_p fa4_p t10 t11 vdd vss sg13g2_xor2_1
Xfa4_s s4 fa4_p t12 vdd vss sg13g2_xor2_1
Xfa4_g fa4_g t10 t11 vdd vss sg13g2_nand2_1
Xfa4_k fa4_k t10 t11 t12 vdd vss sg13g2_o21ai_1
Xfa4_c c4 fa4_g fa4_k vdd vss sg13g2_nand2_1
Xfa5_p fa5_p t13 t14 vdd vss sg13g2_xor2_1
Xfa5_s s5 fa5_p t15 vdd vss sg13g2_xor2_1
Xfa5_g fa5_g t13 t14 vdd vss sg13g2_nand2_1
Xfa5_k fa5_k t13 t14 t15 vdd vss sg13g2_o21ai_1
Xfa5_c c5 fa5_g fa5_k vdd vss sg13g2_nand2_1
* weight 1: the five sums -> b0
Xfa6_p fa6_p s2 s3 vdd vss sg13g2_xor2_1
Xfa6_s s6 fa6_p s1 vdd vss sg13g2_xor2_1
Xfa6_g fa6_g s2 s3 vdd vss sg13g2_nand2_1
Xfa6_k fa6_k s2 s3 s1 vdd vss sg13g2_o21ai_1
Xfa6_c c6 fa6_g fa6_k vdd vss sg13g2_nand2_1
Xfa7_p fa7_p s4 s5 vdd vss sg13g2_xor2_1
Xfa7_s b0 fa7_p s6 vdd vss sg13g2_xor2_1
Xfa7_g fa7_g s4 s5 vdd vss sg13g2_nand2_1
Xfa7_k fa7_k s4 s5 s6 vdd vss sg13g2_o21ai_1
Xfa7_c c7 fa7_g fa7_k vdd vss sg13g2_nand2_1
* weight 2: the seven carries -> b1
Xfa8_p fa8_p c2 c3 vdd vss sg13g2_xor2_1
Xfa8_s s8 fa8_p c1 vdd vss sg13g2_xor2_1
Xfa8_g fa8_g c2 c3 vdd vss sg13g2_nand2_1
Xfa8_k fa8_k c2 c3 c1 vdd vss sg13g2_o21ai_1
Xfa8_c c8 fa8_g fa8_k vdd vss sg13g2_nand2_1
Xfa9_p fa9_p c4 c5 vdd vss sg13g2_xor2_1
Xfa9_s s9 fa9_p c6 vdd vss sg13g2_xor2_1
Xfa9_g fa9_g c4 c5 vdd vss sg13g2_nand2_1
Xfa9_k fa9_k c4 c5 c6 vdd vss sg13g2_o21ai_1
Xfa9_c c9 fa9_g fa9_k vdd vss sg13g2_nand2_1
Xfa10_p fa10_p s8 s9 vdd vss sg13g2_xor2_1
Xfa10_s b1 fa10_p c7 vdd vss sg13g2_xor2_1
Xfa10_g fa10_g s8 s9 vdd vss sg13g2_nand2_1
Xfa10_k fa10_k s8 s9 c7 vdd vss sg13g2_o21ai_1
Xfa10_c c10 fa10_g fa10_k vdd vss sg13g2_nand2_1
* weight 4: the three carries -> b2 (sum), b3 (carry)
Xfa11_p fa11_p c8 c9 vdd vss sg13g2_xor2_1
Xfa11_s b2 fa11_p c10 vdd vss sg13g2_xor2_1
Xfa11_g fa11_g c8 c9 vdd vss sg13g2_nand2_1
Xfa11_k fa11_k c8 c9 c10 vdd vss sg13g2_o21ai_1
Xfa11_c b3 fa11_g fa11_k vdd vss sg13g2_nand2_1
.ends therm2bin
