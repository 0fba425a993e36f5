module cmu_wdog (
  input  logic pclk,
  input  logic rst_n,
  input  logic ref_tog,
  input  logic clr,
  output logic lost
);
  // ref_tog changes at every reference rise: at pclk's top rate (3.6 pclk a reference
  // cycle) a change is seen every 4 pclk cycles, so 15 without one is a stopped reference
  localparam logic [3:0] LIMIT = 4'd15;

  logic       tog_s, tog_d, clr_s, chg;
  logic [3:0] quiet;

  cmu_sync u_tog (.clk(pclk), .rst_n(rst_n), .d(ref_tog), .q(tog_s));
  cmu_sync u_clr (.clk(pclk), .rst_n(rst_n), .d(clr), .q(clr_s));

  assign chg = tog_s ^ tog_d;

  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      tog_d <= 1'b0;
      quiet <= 4'd0;
      lost  <= 1'b0;
    end else begin
      tog_d <= tog_s;
      if (chg)
        quiet <= 4'd0;
      else if (quiet != LIMIT)
        quiet <= quiet + 4'd1;
      // set when the reference stops; cleared once the reference side has seen it and runs
      if (!chg && quiet == LIMIT - 4'd1)
        lost <= 1'b1;
      else if (clr_s && chg)
        lost <= 1'b0;
    end
endmodule
