// Two flops drive output ports, one through an inverter and one through a buffer.
module flop_to_port (
  input      clk,
  input      d_inv,
  input      d_buf,
  output reg q_inv,
  output     q_buf
);

  // INVERTER PATH
  // This flop is left behavioural for dfflibmap. The library's flops have QN only,
  // so dfflibmap adds the inverter in front of q_inv and abc must map it.
  always @(posedge clk)
    q_inv <= d_inv;

  // BUFFER PATH
  // Both cells are instantiated because dfflibmap uses one cell for every
  // behavioural flop and abc would remove a plain buffer.
  wire qn_buf;

  DFFHQNx3_ASAP7_75t_R flop_buf (.CLK(clk), .D(d_buf), .QN(qn_buf));
  BUFx2_ASAP7_75t_R    buffer   (.A(qn_buf), .Y(q_buf));

endmodule
