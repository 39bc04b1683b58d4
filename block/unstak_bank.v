// Comparator bank that times each wide gate between kit flip-flops.

module unstak_bank (clk, key, tag, match);

  // TOPOLOGIES
  // Three letters a name, match bit 0 first. A new name takes one row here
  // and its wide gate in unstak_wide_gate.
  localparam TOPOLOGIES = {
    "stk",
    "kit",
    "dft"
  };
  localparam COUNT = $bits(TOPOLOGIES) / 24;

  // One bit a row, bit 0 for the first; the flow clears bits to route a
  // subset, and a row left out drives its match low.
  parameter [31:0] ROWS = 32'hffffffff;

  input clk;
  input [7:0] key;
  input [7:0] tag;
  output [COUNT-1:0] match;

  // COMPARATORS
  genvar index;
  generate
    for (index = 0; index < COUNT; index = index + 1) begin : comparator
      if (ROWS[index]) begin : row
        unstak_comparator #(
          .TOPOLOGY(TOPOLOGIES[$bits(TOPOLOGIES) - 24 * (index + 1) +: 24])
        ) unit (
          .clk(clk),
          .key(key),
          .tag(tag),
          .match(match[index])
        );
      end else begin : absent
        assign match[index] = 1'b0;
      end
    end
  endgenerate

endmodule

module unstak_comparator (clk, key, tag, match);

  parameter TOPOLOGY = "stk";

  input clk;
  input [7:0] key;
  input [7:0] tag;
  output match;

  // A clocked wide gate evaluates while clk is high, so its inputs are
  // launched and its output captured on the falling edge, through an
  // inverted register clock. Its OR8 takes the inequality sense.
  localparam CLOCKED = (TOPOLOGY == "dft");

  wire register_clk;
  wire [7:0] key_q;
  wire [7:0] tag_q;
  wire [7:0] bit_in;                    // equal bits, or differing bits when clocked
  wire miss;                            // high on any differing bit

  generate
    if (CLOCKED) begin : falling
      (* keep = 1 *) sg13g2_inv_1 clock_invert (.A(clk), .Y(register_clk));
    end else begin : rising
      assign register_clk = clk;
    end
  endgenerate

  // KEY AND TAG REGISTERS, BIT COMPARE
  // The registers need no reset, so RESET_B is tied high.
  genvar index;
  generate
    for (index = 0; index < 8; index = index + 1) begin : bits
      (* keep = 1 *) sg13g2_dfrbpq_1 key_reg (
        .CLK(register_clk), .D(key[index]), .RESET_B(1'b1), .Q(key_q[index])
      );
      (* keep = 1 *) sg13g2_dfrbpq_1 tag_reg (
        .CLK(register_clk), .D(tag[index]), .RESET_B(1'b1), .Q(tag_q[index])
      );
      if (CLOCKED) begin : differ
        (* keep = 1 *) sg13g2_xor2_1 compare (
          .A(key_q[index]), .B(tag_q[index]), .X(bit_in[index])
        );
      end else begin : same
        (* keep = 1 *) sg13g2_xnor2_1 compare (
          .A(key_q[index]), .B(tag_q[index]), .Y(bit_in[index])
        );
      end
    end
  endgenerate

  // WIDE GATE
  unstak_wide_gate #(.TOPOLOGY(TOPOLOGY)) gate (.clk(clk), .in(bit_in), .out(miss));

  // CAPTURE
  // Q_N drives the port, so match is high when all eight bits agree.
  (* keep = 1 *) sg13g2_dfrbp_1 capture (
    .CLK(register_clk), .D(miss), .RESET_B(1'b1), .Q(), .Q_N(match)
  );

endmodule

module unstak_wide_gate (clk, in, out);

  parameter TOPOLOGY = "stk";

  input clk;                            // used by clocked gates only
  input [7:0] in;
  output out;

  // Instances carry keep and not dont_touch: OpenROAD's link_design stops on
  // dont_touch = "true", and global_connect leaves the supplies of a
  // dont_touch = 1 instance open.
  generate
    case (TOPOLOGY)
      "stk": begin : stk
        (* keep = 1 *) UNSTAK_NAND8_STK_X1 nand8 (
          .A(in[0]), .B(in[1]), .C(in[2]), .D(in[3]),
          .E(in[4]), .F(in[5]), .G(in[6]), .H(in[7]), .Y(out)
        );
      end
      "kit": begin : kit
        wire low_n;
        wire high_n;
        (* keep = 1 *) sg13g2_nand4_1 low (
          .A(in[0]), .B(in[1]), .C(in[2]), .D(in[3]), .Y(low_n)
        );
        (* keep = 1 *) sg13g2_nand4_1 high (
          .A(in[4]), .B(in[5]), .C(in[6]), .D(in[7]), .Y(high_n)
        );
        (* keep = 1 *) sg13g2_or2_1 combine (.A(low_n), .B(high_n), .X(out));
      end
      "dft": begin : dft
        (* keep = 1 *) UNSTAK_OR8_DFT_X1 or8 (
          .CLK(clk), .A(in[0]), .B(in[1]), .C(in[2]), .D(in[3]),
          .E(in[4]), .F(in[5]), .G(in[6]), .H(in[7]), .Y(out)
        );
      end
      default: begin : unknown
        // An unknown name instantiates a module that does not exist, so
        // elaboration stops instead of leaving the gate out.
        unstak_unknown_topology missing (.in(in), .out(out));
      end
    endcase
  endgenerate

endmodule
