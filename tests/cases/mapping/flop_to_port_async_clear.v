// The mapping design with an asynchronous clear on the NAND flop, which no library flop has.
module flop_to_port (
  input      clk,
  input      clear_n,
  input      a,
  input      b,
  input      d,
  output reg q_nand,
  output     q_buf
);

  // NAND PATH
  always @(posedge clk or negedge clear_n)
    if (!clear_n)
      q_nand <= 1'b0;
    else
      q_nand <= ~(a & b);

  // BUFFER PATH
  wire qn_buf;

  DFFHQNx1_ASAP7_75t_R flop_buf (.CLK(clk), .D(d), .QN(qn_buf));
  BUFx2_ASAP7_75t_R    buffer   (.A(qn_buf), .Y(q_buf));

endmodule
