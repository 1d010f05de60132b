// ribboncap spine: two-flop shift register with a victim net, an aggressor net and a clock wire
module ribbon_shift (clk, d_in, agg_in, q_out, agg_out);
  input clk, d_in, agg_in;
  output q_out, agg_out;
  wire q1, victim, rst_hi, clk_w;
  sg13g2_tiehi tie_rst (.L_HI(rst_hi));
  sg13g2_dfrbp_1 ff1 (.D(d_in), .CLK(clk), .RESET_B(rst_hi), .Q(q1), .Q_N());
  sg13g2_buf_4 drv_v (.A(q1), .X(victim));
  sg13g2_buf_4 drv_clk (.A(clk), .X(clk_w));
  sg13g2_dfrbp_1 ff2 (.D(victim), .CLK(clk_w), .RESET_B(rst_hi), .Q(q_out), .Q_N());
  sg13g2_inv_1 drv_a (.A(agg_in), .Y(agg_out));
endmodule
