// The mapping design with a two-word memory beside it, which neither dfflibmap nor abc maps.
module flop_to_port (
  input      clk,
  input      a,
  input      b,
  input      d,
  output reg q_nand,
  output     q_buf,
  output     q_word
);

  // NAND PATH
  always @(posedge clk)
    q_nand <= ~(a & b);

  // BUFFER PATH
  wire qn_buf;

  DFFHQNx1_ASAP7_75t_R flop_buf (.CLK(clk), .D(d), .QN(qn_buf));
  BUFx2_ASAP7_75t_R    buffer   (.A(qn_buf), .Y(q_buf));

  // MEMORY
  reg words [0:1];

  always @(posedge clk)
    words[d] <= a;

  assign q_word = words[b];

endmodule
