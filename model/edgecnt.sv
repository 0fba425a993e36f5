`timescale 1ps/1fs
// Arming counter of one half (Johnson counter on a's level-up): arm rises t_arm after a's 7th
// rise and falls t_arm after its 8th, so the detector's fb side takes the 8th rise alone.
// clr = a pulse at the half's own g rise, or held from rst (preset, frun) until that pulse;
// it clears the count and the half's detector.
module edgecnt (input logic a, g, rst, output logic arm = 1'b0, clr);
  `include "model_params.svh"
  localparam real T_PULSE = 25.0;   // ps: width of the clear pulse at g's rise (not timed here)
  int n = 0, seq = 0;
  logic pulse = 1'b0;
  logic hold = 1'b1;     // a counter starts cleared

  always @(posedge g) begin
    pulse = 1'b1;
    #(T_PULSE) pulse = 1'b0;
  end
  always @(rst or pulse) begin
    if (pulse) hold = 1'b0;
    else if (rst) hold = 1'b1;
  end
  assign clr = pulse | hold;

  task automatic set_arm(input logic v, input int s);
    #(ARM_LAT * 1.0e12);
    if (s == seq) arm = v;
  endtask
  always @(posedge a) if (!clr) begin
    n = (n + 1) % 8;
    if (n == 7 || n == 0) fork set_arm(n == 7, seq); join_none
  end
  always @(posedge clr) begin
    seq = seq + 1;
    n = 0;
    arm = 1'b0;
  end
endmodule
