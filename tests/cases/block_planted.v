// Domino comparators with a planted rising-edge register and a bare domino.

// Every register but rising_reg is clocked on the falling edge.
module planted_launch (clk, key, tag, match);
  input clk;
  input [1:0] key;
  input [1:0] tag;
  output match;
  wire clk_n, key0, key1, tag0, tag1, differ0, differ1, miss;
  sg13g2_inv_1 clock_invert (.A(clk), .Y(clk_n));
  sg13g2_dfrbpq_1 key_reg0 (.CLK(clk_n), .D(key[0]), .RESET_B(1'b1), .Q(key0));
  sg13g2_dfrbpq_1 tag_reg0 (.CLK(clk_n), .D(tag[0]), .RESET_B(1'b1), .Q(tag0));
  sg13g2_dfrbpq_1 key_reg1 (.CLK(clk_n), .D(key[1]), .RESET_B(1'b1), .Q(key1));
  sg13g2_dfrbpq_1 rising_reg (.CLK(clk), .D(tag[1]), .RESET_B(1'b1), .Q(tag1));
  sg13g2_xor2_1 compare0 (.A(key0), .B(tag0), .X(differ0));
  sg13g2_xor2_1 compare1 (.A(key1), .B(tag1), .X(differ1));
  UNSTAK_OR8_DFT_X1 gate (.CLK(clk), .A(differ0), .B(differ1), .C(1'b0), .D(1'b0),
    .E(1'b0), .F(1'b0), .G(1'b0), .H(1'b0), .Y(miss));
  sg13g2_dfrbp_1 capture (.CLK(clk_n), .D(miss), .RESET_B(1'b1), .Q(), .Q_N(match));
endmodule

// No register, so the domino's CLK carries the only pulse width check.
module planted_pulse (clk, a, y);
  input clk;
  input a;
  output y;
  UNSTAK_OR8_DFT_X1 gate (.CLK(clk), .A(a), .B(1'b0), .C(1'b0), .D(1'b0),
    .E(1'b0), .F(1'b0), .G(1'b0), .H(1'b0), .Y(y));
endmodule
