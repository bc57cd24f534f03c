module net01 (clk, reset_b, d, q);
  input clk;
  input reset_b;
  input d;
  output q;
  wire net01;

  sg13g2_dfrbp_1 launch (.CLK(clk), .RESET_B(reset_b), .D(d), .Q(net01), .Q_N());
  sg13g2_dfrbp_1 capture (.CLK(clk), .RESET_B(reset_b), .D(net01), .Q(q), .Q_N());
endmodule
