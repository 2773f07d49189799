// ser16x4_lane: one lane of ser16x4 with a tree of MUX2I_X1, in kit cells and ixsel cells
//
// The lane sends bits 0 to 3 of each word, one UI each, in that order. The selects step in Gray
// order (S1, S0) = 00, 01, 11, 10, so word bits 2 and 3 go to the tree's D3 and D2 pins. The data
// flip-flops give Q_N, because the pre-driver TINV_X1 inverts. TBUF_X8 drives the lane's output.
module ser16x4_lane (word_clk, lane_clk, reset_n, d0, d1, d2, d3, lane_en, trim_dir, trim_en0, trim_en1, y);
  input word_clk, lane_clk, reset_n;
  input d0, d1, d2, d3;
  input lane_en, trim_dir, trim_en0, trim_en1;
  output y;

  wire high, word_clk_n;
  wire d0_n, d1_n, d2_r, d3_r, d2_n, d3_n;
  wire lane_ck, lane_ck_buf, lane_ck_n;
  wire reset_w, reset_a, reset_r, reset_f;
  wire s0, s0_n, s1, s1_n, m0, m1, tree, tree_n;

  sg13g2_tiehi u_high (.L_HI(high));

  // data retiming: all four on the rising word edge, D2 and D3 again on the falling edge
  sg13g2_inv_1 u_word_clk_inv (.A(word_clk), .Y(word_clk_n));
  sg13g2_dfrbp_1 u_d0 (.D(d0), .CLK(word_clk), .RESET_B(high), .Q(), .Q_N(d0_n));
  sg13g2_dfrbp_1 u_d1 (.D(d1), .CLK(word_clk), .RESET_B(high), .Q(), .Q_N(d1_n));
  sg13g2_dfrbp_1 u_d2 (.D(d2), .CLK(word_clk), .RESET_B(high), .Q(d2_r), .Q_N());
  sg13g2_dfrbp_1 u_d3 (.D(d3), .CLK(word_clk), .RESET_B(high), .Q(d3_r), .Q_N());
  sg13g2_dfrbp_1 u_d2_late (.D(d2_r), .CLK(word_clk_n), .RESET_B(high), .Q(), .Q_N(d2_n));
  sg13g2_dfrbp_1 u_d3_late (.D(d3_r), .CLK(word_clk_n), .RESET_B(high), .Q(), .Q_N(d3_n));

  // Lane clock with its duty-cycle trim: TINV_X1 legs beside the main inverter on one node. A
  // buffer takes the node to the flip-flops, so that clock tree synthesis leaves the node alone.
  sg13g2_inv_4 u_lane_clk_inv (.A(lane_clk), .Y(lane_ck));
  TINV_X1 u_trim0 (.A(trim_dir), .EN(trim_en0), .Y(lane_ck));
  TINV_X1 u_trim1 (.A(trim_dir), .EN(trim_en1), .Y(lane_ck));
  sg13g2_buf_2 u_lane_ck_buf (.A(lane_ck), .X(lane_ck_buf));
  sg13g2_inv_1 u_lane_ck_inv (.A(lane_ck_buf), .Y(lane_ck_n));

  // reset released on the word clock, then on each count flip-flop's own lane-clock edge
  sg13g2_dfrbp_1 u_reset_word (.D(reset_n), .CLK(word_clk), .RESET_B(high), .Q(reset_w), .Q_N());
  sg13g2_dfrbp_1 u_reset_sync (.D(reset_w), .CLK(lane_ck_buf), .RESET_B(high), .Q(reset_a), .Q_N());
  sg13g2_dfrbp_1 u_reset_rise (.D(reset_a), .CLK(lane_ck_buf), .RESET_B(high), .Q(reset_r), .Q_N());
  sg13g2_dfrbp_1 u_reset_fall (.D(reset_r), .CLK(lane_ck_n), .RESET_B(high), .Q(reset_f), .Q_N());

  // selects in quadrature: S0 toggles on the rising lane-clock edge, S1 on the falling one
  sg13g2_dfrbp_1 u_s0 (.D(s0_n), .CLK(lane_ck_buf), .RESET_B(reset_r), .Q(s0), .Q_N(s0_n));
  sg13g2_dfrbp_1 u_s1 (.D(s1_n), .CLK(lane_ck_n), .RESET_B(reset_f), .Q(s1), .Q_N(s1_n));

  // 4:1 tree: stage one on S0, stage two on S1, the pre-driver and the output driver
  MUX2I_X1 u_stage1_low (.D0(d0_n), .D1(d1_n), .S(s0), .Y(m0));
  MUX2I_X1 u_stage1_high (.D0(d3_n), .D1(d2_n), .S(s0), .Y(m1));
  MUX2I_X1 u_stage2 (.D0(m0), .D1(m1), .S(s1), .Y(tree));
  TINV_X1 u_out (.A(tree), .EN(high), .Y(tree_n));
  TBUF_X8 u_drive (.A(tree_n), .EN(lane_en), .Y(y));
endmodule
