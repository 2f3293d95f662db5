* =============================================================================
* jardq_rx.spice : the x16 analog byte of the read path
* =============================================================================

.subckt jardq_rx dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ dqs_t dqs_c vref pd_n gate_en gf0 gf1 gf2 gf3 gf4 gf5 gate_clr code0 code1 code2
+ code3 code4 code5 code6 dsk0_0 dsk0_1 dsk0_2 dsk0_3 dsk1_0 dsk1_1 dsk1_2 dsk1_3
+ dsk2_0 dsk2_1 dsk2_2 dsk2_3 dsk3_0 dsk3_1 dsk3_2 dsk3_3 dsk4_0 dsk4_1 dsk4_2 dsk4_3
+ dsk5_0 dsk5_1 dsk5_2 dsk5_3 dsk6_0 dsk6_1 dsk6_2 dsk6_3 dsk7_0 dsk7_1 dsk7_2 dsk7_3
+ dsk8_0 dsk8_1 dsk8_2 dsk8_3 dsk9_0 dsk9_1 dsk9_2 dsk9_3 dsk10_0 dsk10_1 dsk10_2
+ dsk10_3 dsk11_0 dsk11_1 dsk11_2 dsk11_3 dsk12_0 dsk12_1 dsk12_2 dsk12_3 dsk13_0
+ dsk13_1 dsk13_2 dsk13_3 dsk14_0 dsk14_1 dsk14_2 dsk14_3 dsk15_0 dsk15_1 dsk15_2
+ dsk15_3 q0_0 q0_1 q0_2 q0_3 q0_4 q0_5 q0_6 q0_7 q1_0 q1_1 q1_2 q1_3 q1_4 q1_5 q1_6
+ q1_7 q2_0 q2_1 q2_2 q2_3 q2_4 q2_5 q2_6 q2_7 q3_0 q3_1 q3_2 q3_3 q3_4 q3_5 q3_6 q3_7
+ q4_0 q4_1 q4_2 q4_3 q4_4 q4_5 q4_6 q4_7 q5_0 q5_1 q5_2 q5_3 q5_4 q5_5 q5_6 q5_7 q6_0
+ q6_1 q6_2 q6_3 q6_4 q6_5 q6_6 q6_7 q7_0 q7_1 q7_2 q7_3 q7_4 q7_5 q7_6 q7_7 q8_0 q8_1
+ q8_2 q8_3 q8_4 q8_5 q8_6 q8_7 q9_0 q9_1 q9_2 q9_3 q9_4 q9_5 q9_6 q9_7 q10_0 q10_1
+ q10_2 q10_3 q10_4 q10_5 q10_6 q10_7 q11_0 q11_1 q11_2 q11_3 q11_4 q11_5 q11_6 q11_7
+ q12_0 q12_1 q12_2 q12_3 q12_4 q12_5 q12_6 q12_7 q13_0 q13_1 q13_2 q13_3 q13_4 q13_5
+ q13_6 q13_7 q14_0 q14_1 q14_2 q14_3 q14_4 q14_5 q14_6 q14_7 q15_0 q15_1 q15_2 q15_3
+ q15_4 q15_5 q15_6 q15_7 clk_div4 gate_open vdd vss

* shared bias and strobe path
xbias    pd_n vbp vbn vdd vss bias
xdqs     dqs_t dqs_c gate_en gf0 gf1 gf2 gf3 gf4 gf5 gate_clr code0 code1 code2 code3
+        code4 code5 code6 vbp vbn pd_n clk clkb div2 div2b div4 div4b gate_open vdd vss
+        dqs_path

* spine from the middle, bits 0 to 7 on the left and 8 to 15 on the right
xsl_clk    clk clk_s7 clk_s6 clk_s5 clk_s4 clk_s3 clk_s2 clk_s1 clk_s0 vss spine_branch
xsr_clk    clk clk_s8 clk_s9 clk_s10 clk_s11 clk_s12 clk_s13 clk_s14 clk_s15 vss spine_branch
xsl_clkb   clkb clkb_s7 clkb_s6 clkb_s5 clkb_s4 clkb_s3 clkb_s2 clkb_s1 clkb_s0 vss spine_branch
xsr_clkb   clkb clkb_s8 clkb_s9 clkb_s10 clkb_s11 clkb_s12 clkb_s13 clkb_s14 clkb_s15 vss spine_branch
xsl_div2   div2 div2_s7 div2_s6 div2_s5 div2_s4 div2_s3 div2_s2 div2_s1 div2_s0 vss spine_branch
xsr_div2   div2 div2_s8 div2_s9 div2_s10 div2_s11 div2_s12 div2_s13 div2_s14 div2_s15 vss spine_branch
xsl_div2b  div2b div2b_s7 div2b_s6 div2b_s5 div2b_s4 div2b_s3 div2b_s2 div2b_s1 div2b_s0 vss spine_branch
xsr_div2b  div2b div2b_s8 div2b_s9 div2b_s10 div2b_s11 div2b_s12 div2b_s13 div2b_s14 div2b_s15 vss spine_branch
xsl_div4   div4 div4_s7 div4_s6 div4_s5 div4_s4 div4_s3 div4_s2 div4_s1 div4_s0 vss spine_branch
xsr_div4   div4 div4_s8 div4_s9 div4_s10 div4_s11 div4_s12 div4_s13 div4_s14 div4_s15 vss spine_branch
xsl_div4b  div4b div4b_s7 div4b_s6 div4b_s5 div4b_s4 div4b_s3 div4b_s2 div4b_s1 div4b_s0 vss spine_branch
xsr_div4b  div4b div4b_s8 div4b_s9 div4b_s10 div4b_s11 div4b_s12 div4b_s13 div4b_s14 div4b_s15 vss spine_branch
Rclk_div4 div4 clk_div4 {50*rscale}

* bit slices
xbit0  dq0 vref clk_s0 clkb_s0 div2_s0 div2b_s0 div4_s0 div4b_s0 dsk0_0 dsk0_1 dsk0_2 dsk0_3
+       vbp vbn pd_n q0_0 q0_1 q0_2 q0_3 q0_4 q0_5 q0_6 q0_7 vdd vss dq_bit
xbit1  dq1 vref clk_s1 clkb_s1 div2_s1 div2b_s1 div4_s1 div4b_s1 dsk1_0 dsk1_1 dsk1_2 dsk1_3
+       vbp vbn pd_n q1_0 q1_1 q1_2 q1_3 q1_4 q1_5 q1_6 q1_7 vdd vss dq_bit
xbit2  dq2 vref clk_s2 clkb_s2 div2_s2 div2b_s2 div4_s2 div4b_s2 dsk2_0 dsk2_1 dsk2_2 dsk2_3
+       vbp vbn pd_n q2_0 q2_1 q2_2 q2_3 q2_4 q2_5 q2_6 q2_7 vdd vss dq_bit
xbit3  dq3 vref clk_s3 clkb_s3 div2_s3 div2b_s3 div4_s3 div4b_s3 dsk3_0 dsk3_1 dsk3_2 dsk3_3
+       vbp vbn pd_n q3_0 q3_1 q3_2 q3_3 q3_4 q3_5 q3_6 q3_7 vdd vss dq_bit
xbit4  dq4 vref clk_s4 clkb_s4 div2_s4 div2b_s4 div4_s4 div4b_s4 dsk4_0 dsk4_1 dsk4_2 dsk4_3
+       vbp vbn pd_n q4_0 q4_1 q4_2 q4_3 q4_4 q4_5 q4_6 q4_7 vdd vss dq_bit
xbit5  dq5 vref clk_s5 clkb_s5 div2_s5 div2b_s5 div4_s5 div4b_s5 dsk5_0 dsk5_1 dsk5_2 dsk5_3
+       vbp vbn pd_n q5_0 q5_1 q5_2 q5_3 q5_4 q5_5 q5_6 q5_7 vdd vss dq_bit
xbit6  dq6 vref clk_s6 clkb_s6 div2_s6 div2b_s6 div4_s6 div4b_s6 dsk6_0 dsk6_1 dsk6_2 dsk6_3
+       vbp vbn pd_n q6_0 q6_1 q6_2 q6_3 q6_4 q6_5 q6_6 q6_7 vdd vss dq_bit
xbit7  dq7 vref clk_s7 clkb_s7 div2_s7 div2b_s7 div4_s7 div4b_s7 dsk7_0 dsk7_1 dsk7_2 dsk7_3
+       vbp vbn pd_n q7_0 q7_1 q7_2 q7_3 q7_4 q7_5 q7_6 q7_7 vdd vss dq_bit
xbit8  dq8 vref clk_s8 clkb_s8 div2_s8 div2b_s8 div4_s8 div4b_s8 dsk8_0 dsk8_1 dsk8_2 dsk8_3
+       vbp vbn pd_n q8_0 q8_1 q8_2 q8_3 q8_4 q8_5 q8_6 q8_7 vdd vss dq_bit
xbit9  dq9 vref clk_s9 clkb_s9 div2_s9 div2b_s9 div4_s9 div4b_s9 dsk9_0 dsk9_1 dsk9_2 dsk9_3
+       vbp vbn pd_n q9_0 q9_1 q9_2 q9_3 q9_4 q9_5 q9_6 q9_7 vdd vss dq_bit
xbit10 dq10 vref clk_s10 clkb_s10 div2_s10 div2b_s10 div4_s10 div4b_s10 dsk10_0 dsk10_1 dsk10_2 dsk10_3
+       vbp vbn pd_n q10_0 q10_1 q10_2 q10_3 q10_4 q10_5 q10_6 q10_7 vdd vss dq_bit
xbit11 dq11 vref clk_s11 clkb_s11 div2_s11 div2b_s11 div4_s11 div4b_s11 dsk11_0 dsk11_1 dsk11_2 dsk11_3
+       vbp vbn pd_n q11_0 q11_1 q11_2 q11_3 q11_4 q11_5 q11_6 q11_7 vdd vss dq_bit
xbit12 dq12 vref clk_s12 clkb_s12 div2_s12 div2b_s12 div4_s12 div4b_s12 dsk12_0 dsk12_1 dsk12_2 dsk12_3
+       vbp vbn pd_n q12_0 q12_1 q12_2 q12_3 q12_4 q12_5 q12_6 q12_7 vdd vss dq_bit
xbit13 dq13 vref clk_s13 clkb_s13 div2_s13 div2b_s13 div4_s13 div4b_s13 dsk13_0 dsk13_1 dsk13_2 dsk13_3
+       vbp vbn pd_n q13_0 q13_1 q13_2 q13_3 q13_4 q13_5 q13_6 q13_7 vdd vss dq_bit
xbit14 dq14 vref clk_s14 clkb_s14 div2_s14 div2b_s14 div4_s14 div4b_s14 dsk14_0 dsk14_1 dsk14_2 dsk14_3
+       vbp vbn pd_n q14_0 q14_1 q14_2 q14_3 q14_4 q14_5 q14_6 q14_7 vdd vss dq_bit
xbit15 dq15 vref clk_s15 clkb_s15 div2_s15 div2b_s15 div4_s15 div4b_s15 dsk15_0 dsk15_1 dsk15_2 dsk15_3
+       vbp vbn pd_n q15_0 q15_1 q15_2 q15_3 q15_4 q15_5 q15_6 q15_7 vdd vss dq_bit

.ends jardq_rx
