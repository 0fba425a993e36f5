`timescale 1ps/1fs
module reset_tb;
  logic       ref_clk = 1'b0, rst_n = 1'b0, pclk = 1'bx;
  logic       late_u = 1'bx, early_u = 1'bx, late_l = 1'bx, early_l = 1'bx;
  logic       cmp_u = 1'bx, cmp_l = 1'bx;
  logic [3:0] addr = 4'bx;
  logic [7:0] wdata = 8'bx;
  logic       we = 1'bx;
  wire        frun, cpen, preset, prelo, prehi, cal, cmpclk, ldo_en, lock, lol, cal_fail;
  wire  [2:0] band;
  wire  [4:0] trim_u, trim_l;
  wire  [7:0] rdata;
  integer     nx = 0;

  cmu_ctrl dut (.*);

  wire [31:0] outs = {frun, cpen, preset, prelo, prehi, cal, cmpclk, ldo_en, band, trim_u,
                      trim_l, lock, lol, cal_fail, rdata};

  function automatic integer unknown(input logic [31:0] v);
    integer n = 0;
    for (int i = 0; i < 32; i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) n++;
    return n;
  endfunction

  always #2000 ref_clk = !ref_clk;

  // every input unknown and pclk never toggling while reset is held; then the inputs
  // known, the outputs checked on the first cycles after the release
  initial begin
    rst_n = 1'bx;
    #100 rst_n = 1'b0;
    repeat (3) @(posedge ref_clk);
    #10 nx = nx + unknown(outs);
    $display("in reset: %0d unknown output bits", unknown(outs));
    @(negedge ref_clk);
    {late_u, early_u, late_l, early_l, cmp_u, cmp_l, we} = 7'b0;
    addr = 4'h0; wdata = 8'h00; pclk = 1'b0;
    rst_n = 1'b1;
    repeat (4) begin
      @(posedge ref_clk);
      #10 nx = nx + unknown(outs);
    end
    $display("after release: %0d unknown output bits", unknown(outs));
    $display("x_after_reset = %0d", nx);
    $finish;
  end
endmodule
