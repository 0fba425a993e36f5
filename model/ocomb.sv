`timescale 1ps/1fs
// ckout = NAND(a_u, a_l) after the combiner's delay (NAND on vreg, level-up and buffer on vdd)
module ocomb (input logic a_u, a_l, input real vdd, vreg, output logic ckout = 1'b0);
  `include "model_params.svh"
  real d;
  always @(a_u or a_l) begin
    d = (OC_T0 + OC_DVDD * (vdd - VDD0) + OC_DVREG * (vreg - VREG0)) * 1.0e12;
    ckout <= #(d) ~(a_u & a_l);
  end
endmodule
