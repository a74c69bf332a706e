// A registered NAND of two inputs and a flop that drives an output port through a buffer.
module flop_to_port (
  input      clk,
  input      a,
  input      b,
  input      d,
  output reg q_nand,
  output     q_buf
);

  // NAND PATH
  // This flop is left behavioural for dfflibmap. The library's flops have QN only,
  // so dfflibmap adds an inverter, and abc must map it with the NAND.
  always @(posedge clk)
    q_nand <= ~(a & b);

  // BUFFER PATH
  // DFFHQNx1 is instantiated so that it is in the netlist whichever flop dfflibmap picks,
  // and BUFx2 because abc would remove a plain buffer.
  wire qn_buf;

  DFFHQNx1_ASAP7_75t_R flop_buf (.CLK(clk), .D(d), .QN(qn_buf));
  BUFx2_ASAP7_75t_R    buffer   (.A(qn_buf), .Y(q_buf));

endmodule
