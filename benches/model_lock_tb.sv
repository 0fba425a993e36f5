`timescale 1ps/1fs
// lock from reset: the logic around the model
module model_lock_tb;
  real fref = 250.0e6, tstop = 6.0e-6, tref, t0 = 1000.0, t_lock = -1.0;
  int hold = 32;
  logic ref_clk = 1'b0, rst_n = 1'bx;
  logic frun, cpen, preset, prelo, prehi, cal, cmpclk, ldo_en, lock, lol, cal_fail;
  logic [2:0] band;
  logic [4:0] trim_u, trim_l;
  logic [7:0] rdata;
  logic ckout, pclk, late_u, early_u, late_l, early_l, cmp_u, cmp_l;

  cmu_ctrl u_ctrl (
    .ref_clk(ref_clk), .rst_n(rst_n), .pclk(pclk), .late_u(late_u), .early_u(early_u),
    .late_l(late_l), .early_l(early_l), .cmp_u(cmp_u), .cmp_l(cmp_l), .frun(frun), .cpen(cpen),
    .preset(preset), .prelo(prelo), .prehi(prehi), .cal(cal), .cmpclk(cmpclk), .ldo_en(ldo_en),
    .band(band), .trim_u(trim_u), .trim_l(trim_l), .lock(lock), .lol(lol), .cal_fail(cal_fail),
    .addr(4'd0), .wdata(8'd0), .we(1'b0), .rdata(rdata));

  clockmult_model dut (
    .ref_clk(ref_clk), .ckout(ckout), .frun(frun), .cpen(cpen), .preset(preset), .prelo(prelo),
    .prehi(prehi), .cal(cal), .cmpclk(cmpclk), .band(band), .trim_u(trim_u), .trim_l(trim_l),
    .ldo_en(ldo_en), .pclk(pclk), .late_u(late_u), .early_u(early_u), .late_l(late_l),
    .early_l(early_l), .cmp_u(cmp_u), .cmp_l(cmp_l));

  always @* dut.lock_seen = lock;

  // R reset released, L lock rose, U lock fell again, X lol rose, K cal_fail rose (ps);
  // F the model's failures, after lock has held +hold cycles or at +tstop

  initial begin
    void'($value$plusargs("fref=%f", fref));
    void'($value$plusargs("tstop=%f", tstop));
    void'($value$plusargs("hold=%d", hold));
    tref = 1.0e12 / fref;
    // a falling edge, so that the pclk side's asynchronous resets act
    rst_n = 1'b0;
    // released a quarter reference cycle after the fourth rise
    #(t0 + 3.0 * tref + 0.25 * tref) rst_n = 1'b1;
    $display("R %0.3f", $realtime);
  end
  initial begin
    #(t0);
    forever begin
      ref_clk = 1'b1;
      #(0.5 * tref) ref_clk = 1'b0;
      #(0.5 * tref);
    end
  end
  always @(posedge lock) if (t_lock < 0.0) begin
    t_lock = $realtime;
    $display("L %0.3f", $realtime);
    #(hold * tref);
    $display("F %0d", dut.failures);
    $finish;
  end
  always @(negedge lock) if (t_lock >= 0.0) $display("U %0.3f", $realtime);
  // +trace=FILE: one line a reference rise, the state its edge left (off by default)
  string trace_file;
  int trace_fd = 0;
  initial if ($value$plusargs("trace=%s", trace_file)) begin
    trace_fd = $fopen(trace_file, "w");
    if (trace_fd == 0) $fatal(1, "cannot open trace file %0s", trace_file);
    $fdisplay(trace_fd, "t_ps rst_n phase band trim_u trim_l vctrl_u vctrl_l ne_u e_u_ps ne_l e_l_ps lock");
  end
  always @(posedge ref_clk) if (trace_fd != 0)
    $fstrobe(trace_fd, "%0.3f %0d %0d %0d %0d %0d %0.6f %0.6f %0d %0.4f %0d %0.4f %b", $realtime, rst_n,
             u_ctrl.phase, band, trim_u, trim_l, dut.vctrl_u, dut.vctrl_l, dut.ne_u, dut.e_u, dut.ne_l,
             dut.e_l, lock);
  always @(posedge lol) $display("X %0.3f", $realtime);
  always @(posedge cal_fail) $display("K %0.3f", $realtime);
  initial begin
    #(tstop * 1.0e12);
    $display("F %0d", dut.failures);
    $finish;
  end
endmodule
