`timescale 1ps/1fs
// free-running prescaler: pclk toggles at every 8th rise of ckout
module div16 (input logic ckout, output logic pclk = 1'b0);
  int n = 0;
  always @(posedge ckout) begin
    n = (n + 1) % 8;
    if (n == 0) pclk <= ~pclk;
  end
endmodule
