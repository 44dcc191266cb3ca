// thermometer to binary encoder

module encoder (
  input  wire therm_00,
  input  wire therm_01,
  input  wire therm_02,
  input  wire therm_03,
  input  wire therm_04,
  input  wire therm_05,
  input  wire therm_06,
  input  wire therm_07,
  input  wire therm_08,
  input  wire therm_09,
  input  wire therm_10,
  input  wire therm_11,
  input  wire therm_12,
  input  wire therm_13,
  input  wire therm_14,
  input  wire clk_reg,
  output wire code_0,
  output wire code_1,
  output wire code_2,
  output wire code_3
);

  wire pair_01, pair_02, pair_03, pair_04, pair_05, pair_06, pair_07;
  wire pair_08, pair_09, pair_10, pair_11, pair_12, pair_13, pair_14;
  wire vote_01, vote_02, vote_03, vote_04, vote_05, vote_06, vote_07;
  wire vote_08, vote_09, vote_10, vote_11, vote_12, vote_13;
  wire fixed_00, fixed_01, fixed_03, fixed_04, fixed_07, fixed_08, fixed_09, fixed_12;
  wire gray0_term_n_0, gray0_term_n_1, gray0_term_n_2, gray0_term_n_3;
  wire gray1_term_n_0, gray1_term_n_1;
  wire gray_d_0, gray_d_1, gray_d_2;
  wire gray_q_1, gray_q_2;
  wire gray_q_n_0, gray_q_n_1, gray_q_n_2, gray_q_n_3;
  wire gray_xnor_21, gray_xor_32, gray_xor_10, reset_off;

  // Vote each line with its two neighbours. Corrected line n is
  // fixed_n = !(pair_n & vote_n), so the Gray gates take pair_n and vote_n
  // directly wherever they need line n inverted, and only the lines used
  // true get a fixed_n gate. Line 0 sees a high line below the scale and
  // line 14 a low line above it.
  sg13g2_or2_1    x_fixed_00 (.X(fixed_00), .A(therm_00), .B(therm_01));

  sg13g2_nand2_1  x_pair_01  (.Y(pair_01), .A(therm_00), .B(therm_02));
  sg13g2_o21ai_1  x_vote_01  (.Y(vote_01), .A1(therm_00), .A2(therm_02), .B1(therm_01));
  sg13g2_nand2_1  x_fixed_01 (.Y(fixed_01), .A(pair_01), .B(vote_01));

  sg13g2_nand2_1  x_pair_02  (.Y(pair_02), .A(therm_01), .B(therm_03));
  sg13g2_o21ai_1  x_vote_02  (.Y(vote_02), .A1(therm_01), .A2(therm_03), .B1(therm_02));

  sg13g2_nand2_1  x_pair_03  (.Y(pair_03), .A(therm_02), .B(therm_04));
  sg13g2_o21ai_1  x_vote_03  (.Y(vote_03), .A1(therm_02), .A2(therm_04), .B1(therm_03));
  sg13g2_nand2_1  x_fixed_03 (.Y(fixed_03), .A(pair_03), .B(vote_03));

  sg13g2_nand2_1  x_pair_04  (.Y(pair_04), .A(therm_03), .B(therm_05));
  sg13g2_o21ai_1  x_vote_04  (.Y(vote_04), .A1(therm_03), .A2(therm_05), .B1(therm_04));
  sg13g2_nand2_1  x_fixed_04 (.Y(fixed_04), .A(pair_04), .B(vote_04));

  sg13g2_nand2_1  x_pair_05  (.Y(pair_05), .A(therm_04), .B(therm_06));
  sg13g2_o21ai_1  x_vote_05  (.Y(vote_05), .A1(therm_04), .A2(therm_06), .B1(therm_05));

  sg13g2_nand2_1  x_pair_06  (.Y(pair_06), .A(therm_05), .B(therm_07));
  sg13g2_o21ai_1  x_vote_06  (.Y(vote_06), .A1(therm_05), .A2(therm_07), .B1(therm_06));

  sg13g2_nand2_1  x_pair_07  (.Y(pair_07), .A(therm_06), .B(therm_08));
  sg13g2_o21ai_1  x_vote_07  (.Y(vote_07), .A1(therm_06), .A2(therm_08), .B1(therm_07));
  sg13g2_nand2_1  x_fixed_07 (.Y(fixed_07), .A(pair_07), .B(vote_07));

  sg13g2_nand2_1  x_pair_08  (.Y(pair_08), .A(therm_07), .B(therm_09));
  sg13g2_o21ai_1  x_vote_08  (.Y(vote_08), .A1(therm_07), .A2(therm_09), .B1(therm_08));
  sg13g2_nand2_1  x_fixed_08 (.Y(fixed_08), .A(pair_08), .B(vote_08));

  sg13g2_nand2_1  x_pair_09  (.Y(pair_09), .A(therm_08), .B(therm_10));
  sg13g2_o21ai_1  x_vote_09  (.Y(vote_09), .A1(therm_08), .A2(therm_10), .B1(therm_09));
  sg13g2_nand2_1  x_fixed_09 (.Y(fixed_09), .A(pair_09), .B(vote_09));

  sg13g2_nand2_1  x_pair_10  (.Y(pair_10), .A(therm_09), .B(therm_11));
  sg13g2_o21ai_1  x_vote_10  (.Y(vote_10), .A1(therm_09), .A2(therm_11), .B1(therm_10));

  sg13g2_nand2_1  x_pair_11  (.Y(pair_11), .A(therm_10), .B(therm_12));
  sg13g2_o21ai_1  x_vote_11  (.Y(vote_11), .A1(therm_10), .A2(therm_12), .B1(therm_11));

  sg13g2_nand2_1  x_pair_12  (.Y(pair_12), .A(therm_11), .B(therm_13));
  sg13g2_o21ai_1  x_vote_12  (.Y(vote_12), .A1(therm_11), .A2(therm_13), .B1(therm_12));
  sg13g2_nand2_1  x_fixed_12 (.Y(fixed_12), .A(pair_12), .B(vote_12));

  sg13g2_nand2_1  x_pair_13  (.Y(pair_13), .A(therm_12), .B(therm_14));
  sg13g2_o21ai_1  x_vote_13  (.Y(vote_13), .A1(therm_12), .A2(therm_14), .B1(therm_13));

  sg13g2_nand2_1  x_pair_14  (.Y(pair_14), .A(therm_13), .B(therm_14));

  // encode Gray bit 0 from lines 0, 2, 4, 6, 8, 10, 12 and 14
  sg13g2_nand3_1  x_gray0_term_0 (.Y(gray0_term_n_0), .A(fixed_00), .B(pair_02), .C(vote_02));
  sg13g2_nand3_1  x_gray0_term_1 (.Y(gray0_term_n_1), .A(fixed_04), .B(pair_06), .C(vote_06));
  sg13g2_nand3_1  x_gray0_term_2 (.Y(gray0_term_n_2), .A(fixed_08), .B(pair_10), .C(vote_10));
  sg13g2_nand2_1  x_gray0_term_3 (.Y(gray0_term_n_3), .A(fixed_12), .B(pair_14));
  sg13g2_nand4_1  x_gray_d_0     (.Y(gray_d_0), .A(gray0_term_n_0), .B(gray0_term_n_1),
                                  .C(gray0_term_n_2), .D(gray0_term_n_3));

  // encode Gray bit 1 from lines 1, 5, 9 and 13
  sg13g2_nand3_1  x_gray1_term_0 (.Y(gray1_term_n_0), .A(fixed_01), .B(pair_05), .C(vote_05));
  sg13g2_nand3_1  x_gray1_term_1 (.Y(gray1_term_n_1), .A(fixed_09), .B(pair_13), .C(vote_13));
  sg13g2_nand2_1  x_gray_d_1     (.Y(gray_d_1), .A(gray1_term_n_0), .B(gray1_term_n_1));

  // encode Gray bit 2 from lines 3 and 11, bit 3 is line 7 itself
  sg13g2_and3_1   x_gray_d_2     (.X(gray_d_2), .A(fixed_03), .B(pair_11), .C(vote_11));

  // register the Gray word
  sg13g2_tiehi    x_reset_off (.L_HI(reset_off));
  sg13g2_dfrbp_1  x_gray_q_0  (.Q(),         .Q_N(gray_q_n_0), .CLK(clk_reg), .D(gray_d_0), .RESET_B(reset_off));
  sg13g2_dfrbp_1  x_gray_q_1  (.Q(gray_q_1), .Q_N(gray_q_n_1), .CLK(clk_reg), .D(gray_d_1), .RESET_B(reset_off));
  sg13g2_dfrbp_1  x_gray_q_2  (.Q(gray_q_2), .Q_N(gray_q_n_2), .CLK(clk_reg), .D(gray_d_2), .RESET_B(reset_off));
  sg13g2_dfrbp_1  x_gray_q_3  (.Q(code_3),   .Q_N(gray_q_n_3), .CLK(clk_reg), .D(fixed_07), .RESET_B(reset_off));

  // Convert Gray to binary in two xor levels. No xor output feeds more than
  // one xor input, and the inputs come from Q_N where they can, because Q_N
  // switches one stage before Q. gray_xnor_21 is the complement of bits
  // 2 ^ 1, which Q_N of bit 3 undoes.
  sg13g2_xor2_1   x_code_2       (.X(code_2), .A(code_3), .B(gray_q_2));
  sg13g2_xor2_1   x_gray_xnor_21 (.X(gray_xnor_21), .A(gray_q_n_2), .B(gray_q_1));
  sg13g2_xor2_1   x_code_1       (.X(code_1), .A(gray_q_n_3), .B(gray_xnor_21));
  sg13g2_xor2_1   x_gray_xor_32  (.X(gray_xor_32), .A(gray_q_n_3), .B(gray_q_n_2));
  sg13g2_xor2_1   x_gray_xor_10  (.X(gray_xor_10), .A(gray_q_n_1), .B(gray_q_n_0));
  sg13g2_xor2_1   x_code_0       (.X(code_0), .A(gray_xor_32), .B(gray_xor_10));

endmodule
