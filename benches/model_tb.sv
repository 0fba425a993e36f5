`timescale 1ps/1fs
// the model's loop, driven as the loop bench drives the transistors
module model_tb;
  parameter real RIP_PP = 0.0, RIP_F = 10.0e6;
  real fref = 250.0e6, duty = 0.5005, tstop = 200.0e-9, step_t = 1.0, step = 0.0, print_t = 0.0;
  real vu0 = 0.35, vl0 = 0.35, tref, t0;
  int band = 4, trim_u = 16, trim_l = 16, lock_seen = 0, frun_hold = 0;

  logic ref_clk = 1'b0, frun = 1'b1, cpen = 1'b1, preset = 1'b0, prelo = 1'b0, prehi = 1'b0;
  logic cal = 1'b0, cmpclk = 1'b0, ldo_en = 1'b1;
  logic ckout, pclk, late_u, early_u, late_l, early_l, cmp_u, cmp_l;
  logic [2:0] bandv;
  logic [4:0] tu, tl;

  clockmult_model #(.RIP_PP(RIP_PP), .RIP_F(RIP_F)) dut (
    .ref_clk(ref_clk), .ckout(ckout), .frun(frun), .cpen(cpen), .preset(preset), .prelo(prelo),
    .prehi(prehi), .cal(cal), .cmpclk(cmpclk), .band(bandv), .trim_u(tu), .trim_l(tl),
    .ldo_en(ldo_en), .pclk(pclk), .late_u(late_u), .early_u(early_u), .late_l(late_l),
    .early_l(early_l), .cmp_u(cmp_u), .cmp_l(cmp_l));

  // +lock_seen=1 holds the lock assertions active (their test); +frun_hold=1 keeps frun high
  initial begin
    void'($value$plusargs("fref=%f", fref));
    void'($value$plusargs("duty=%f", duty));
    void'($value$plusargs("tstop=%f", tstop));
    void'($value$plusargs("step_t=%f", step_t));
    void'($value$plusargs("step=%f", step));
    void'($value$plusargs("print_t=%f", print_t));
    void'($value$plusargs("vu0=%f", vu0));
    void'($value$plusargs("vl0=%f", vl0));
    void'($value$plusargs("band=%d", band));
    void'($value$plusargs("trim_u=%d", trim_u));
    void'($value$plusargs("trim_l=%d", trim_l));
    void'($value$plusargs("lock_seen=%d", lock_seen));
    void'($value$plusargs("frun_hold=%d", frun_hold));
    bandv = band;
    tu = trim_u;
    tl = trim_l;
    tref = 1.0e12 / fref;
    t0 = 1000.0;
    // the regulator has settled before the run: its start-up lies in the past
    #1 dut.u_ldo.t_en = -1.0e9;
    dut.u_cpu.vctrl = vu0;
    dut.u_cpl.vctrl = vl0;
    dut.lock_seen = lock_seen != 0;
  end

  // reference: first rise at t0, rises from +step_t on moved by +step; frun released while
  // ref is high, in the first cycle
  initial begin : refgen
    real t, tr;
    int k;
    #2;
    k = 0;
    forever begin
      tr = t0 + k * tref;
      if (tr >= step_t * 1.0e12) tr = tr + step * 1.0e12;
      #(tr - $realtime) ref_clk = 1'b1;
      if (k == 0 && frun_hold == 0) fork begin #(0.5 * duty * tref) frun = 1'b0; end join_none
      #(t0 + k * tref + duty * tref - $realtime) ref_clk = 1'b0;
      k = k + 1;
    end
  end

  // E half run-start e, C ckout rise (ps); F the model's failures at the end
  always @(dut.ne_u) $display("E u %0.4f %0.5f", dut.ts_u, dut.e_u);
  always @(dut.ne_l) $display("E l %0.4f %0.5f", dut.ts_l, dut.e_l);
  always @(posedge ckout) if ($realtime >= print_t * 1.0e12) $display("C %0.5f", $realtime);

  initial begin
    #2;
    #(tstop * 1.0e12);
    $display("F %0d", dut.failures);
    $finish;
  end
endmodule
