`timescale 1ps/1fs
// clocked comparator: on clk's rise, out = (inp - inn > offset), decided t_dec later, held
module cmp (input logic clk, input real inp, inn, output logic out = 1'b0);
  `include "model_params.svh"
  always @(posedge clk) out <= #(CMP_TDEC * 1.0e12) (inp - inn > CMP_OFF);
endmodule
