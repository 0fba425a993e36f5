`timescale 1ps/1fs
// g_u = ref + frun, g_l = !ref . !frun, each after the gate's delay at the present vdd
module refgate (input logic ref_clk, frun, input real vdd, output logic g_u = 1'b0, g_l = 1'b0);
  `include "model_params.svh"
  real d;
  initial begin
    #0 g_u = ref_clk | frun;
    g_l = ~ref_clk & ~frun;
  end
  always @(ref_clk or frun) begin
    d = (RG_T0 + RG_DVDD * (vdd - VDD0)) * 1.0e12;
    g_u <= #(d) ref_clk | frun;
    g_l <= #(d) ~ref_clk & ~frun;
  end
endmodule
