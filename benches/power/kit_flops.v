// Flip-flop of the kit with asynchronous set and reset, in the form of the flow's dff.v.
// Q is held on the non-blocking edge, so zero-delay clock buffers cannot race the data.
`timescale 1ns/1ps

module DFFASRHQNx1_ASAP7_75t_R (QN, D, RESETN, SETN, CLK);
  output reg QN;
  input D, RESETN, SETN, CLK;

  // SETN wins when both are low, as in the kit's own table
  always @(posedge CLK or negedge RESETN or negedge SETN) begin
    if (!SETN) QN <= 1'b0;
    else if (!RESETN) QN <= 1'b1;
    else QN <= ~D;
  end
endmodule
