`timescale 1ps/1fs
module logic_tb;
  localparam real TCQ = 50.0;  // clock to output and wire of the logic, ps

  // ---- reference: period, a stop, one short half
  real    per = 4000.0;
  integer stop = 0;            // 1 stopped high, 2 stopped low
  integer short_hi = 0, short_lo = 0;
  real    short_frac = 0.4;
  real    wobble = 0.0;            // duty swing, every other cycle
  logic   odd = 1'b0;
  logic   ref_clk = 1'b0;
  logic   rst_n = 1'bx;
  integer ncyc = 0;

  // ---- logic and model
  logic       we = 1'b0;
  logic [3:0] addr = 4'h0;
  logic [7:0] wdata = 8'h00;
  wire  [7:0] rdata;
  wire        frun, cpen, preset, prelo, prehi, cal, cmpclk, ldo_en, lock, lol, cal_fail;
  wire  [2:0] band;
  wire  [4:0] trim_u, trim_l;
  wire        pclk, ckout, late_u, early_u, late_l, early_l, cmp_u, cmp_l;

  cmu_ctrl dut (
    .ref_clk(ref_clk), .rst_n(rst_n), .pclk(pclk), .late_u(late_u), .early_u(early_u),
    .late_l(late_l), .early_l(early_l), .cmp_u(cmp_u), .cmp_l(cmp_l), .frun(frun),
    .cpen(cpen), .preset(preset), .prelo(prelo), .prehi(prehi), .cal(cal), .cmpclk(cmpclk),
    .ldo_en(ldo_en), .band(band), .trim_u(trim_u), .trim_l(trim_l), .lock(lock), .lol(lol),
    .cal_fail(cal_fail), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata));

  // the probe drives the model alone, in free run under preset, while the logic is in reset
  logic       probe = 1'b0, p_lo = 1'b0, p_hi = 1'b0, p_frun = 1'b0;
  logic [2:0] p_band = 3'd0;
  wire        frun_m, cpen_m, preset_m, prelo_m, prehi_m, cal_m, cmpclk_m, ldo_en_m;
  wire  [2:0] band_m;
  wire  [4:0] trim_u_m, trim_l_m;
  assign #(TCQ) {frun_m, cpen_m, preset_m, prelo_m, prehi_m, cal_m, cmpclk_m, ldo_en_m} =
    probe ? {p_frun, 1'b1, 1'b1, p_lo, p_hi, 1'b0, 1'b0, 1'b1}
          : {frun, cpen, preset, prelo, prehi, cal, cmpclk, ldo_en};
  assign #(TCQ) band_m = probe ? p_band : band;
  assign #(TCQ) trim_u_m = trim_u;
  assign #(TCQ) trim_l_m = trim_l;

  clockmult_model m (
    .ref_clk(ref_clk), .ckout(ckout), .frun(frun_m), .cpen(cpen_m), .preset(preset_m),
    .prelo(prelo_m), .prehi(prehi_m), .cal(cal_m), .cmpclk(cmpclk_m), .band(band_m),
    .trim_u(trim_u_m), .trim_l(trim_l_m), .ldo_en(ldo_en_m), .pclk(pclk), .late_u(late_u),
    .early_u(early_u), .late_l(late_l), .early_l(early_l), .cmp_u(cmp_u), .cmp_l(cmp_l));

  always begin
    ref_clk = 1'b1;
    // the logic releases at this rise: a short high half tests that the release lands in it
    if (short_hi == 2 && release_next()) short_hi = 1;
    if (stop == 1) wait (stop == 0);
    odd = !odd;
    if (short_hi == 1) begin #(per / 2.0 * short_frac); short_hi = 0; end
    else #(per / 2.0 * (odd ? 1.0 + wobble : 1.0 - wobble));
    ref_clk = 1'b0;
    if (stop == 2) wait (stop == 0);
    if (short_lo == 1) begin #(per / 2.0 * short_frac); short_lo = 0; end
    else #(per / 2.0 * (odd ? 1.0 - wobble : 1.0 + wobble));
  end

  always @(posedge ref_clk) ncyc = ncyc + 1;

  // the model asserts |e| < 10 ps in every run while lock is flagged; after a disturbance the
  // bench makes on purpose, lock stays flagged until the detector sees 4 flagged cycles in 16,
  // so the assertion waits for the next lock
  logic trust = 1'b1;
  integer base = 0, excused = 0;
  always @(posedge lock) if (!trust) begin
    excused = excused + m.failures - base;
    trust = 1'b1;
  end
  always @* m.lock_seen = lock && trust;

  // a disturbance made on purpose: the model's assertions are excused until lock returns
  task automatic disturb();
    if (trust) base = m.failures;
    trust = 1'b0;
  endtask

  // the sequencer or the trim is about to release preset, frun or cal at this edge
  function automatic logic release_next();
    return (dut.u_seq.preset && dut.u_seq.nxt != dut.u_seq.P_TRIM && dut.u_seq.nxt == dut.u_seq.P_RUN)
        || (dut.u_seq.ph == dut.u_seq.P_BAND && dut.u_seq.nxt == dut.u_seq.P_TRIM)
        || (dut.u_trim.st == dut.u_trim.T_PRE);
  endfunction

  // ---- checks
  integer fails = 0, bad_release = 0, bad_mode = 0;
  string  cname;

  task automatic check(input logic ok, input string what);
    if (!ok) begin
      fails = fails + 1;
      $display("  miss: %s (%0.1f ns)", what, $realtime / 1000.0);
    end
  endtask

  // C1: every release of preset, frun or cal at the model's pins falls while ref is high
  always @(negedge frun_m)   if (rst_n === 1'b1 && ref_clk !== 1'b1) bad_release = bad_release + 1;
  always @(negedge preset_m) if (rst_n === 1'b1 && ref_clk !== 1'b1) bad_release = bad_release + 1;
  always @(negedge cal_m)    if (rst_n === 1'b1 && ref_clk !== 1'b1) bad_release = bad_release + 1;

  // R8: band, trim, cal and frun change only under preset or free run
  always @(band_m or trim_u_m or trim_l_m or cal_m or negedge frun_m)
    if (rst_n === 1'b1) #1 if (!(preset_m || frun_m)) bad_mode = bad_mode + 1;

  // ---- helpers
  task automatic do_reset();
    rst_n = 1'b0;
    repeat (4) @(posedge ref_clk);
    @(negedge ref_clk);
    rst_n = 1'b1;
    ncyc = 0;
  endtask

  // the reset synchroniser holds the logic two more cycles
  task automatic after_reset();
    while (ncyc < 4) @(posedge ref_clk);
  endtask

  // cycles from now to lock, or -1
  task automatic wait_lock(input integer max, output integer n);
    integer c0;
    c0 = ncyc;
    n = -1;
    while (ncyc - c0 < max && n < 0) begin
      @(posedge ref_clk);
      if (lock === 1'b1) n = ncyc - c0;
    end
  endtask

  task automatic reg_write(input logic [3:0] a, input logic [7:0] d);
    @(negedge ref_clk);
    addr = a; wdata = d; we = 1'b1;
    @(negedge ref_clk);
    we = 1'b0;
  endtask

  task automatic reg_read(input logic [3:0] a, output logic [7:0] d);
    @(negedge ref_clk);
    addr = a;
    @(posedge ref_clk);
    @(negedge ref_clk);
    d = rdata;
  endtask

  // 16 output edges in each reference cycle, over n cycles
  task automatic edges_per_cycle(input integer n, output integer bad);
    integer k;
    bad = 0;
    @(posedge ref_clk);
    repeat (n) begin
      k = 0;
      fork : count_edges
        forever @(posedge ckout) k = k + 1;
        @(posedge ref_clk);
      join_any
      disable count_edges;
      if (k != 16) bad = bad + 1;
    end
  endtask

  // stays locked, with no loss of lock, for n cycles
  task automatic holds(input integer n, output logic ok);
    ok = 1'b1;
    repeat (n) begin
      @(posedge ref_clk);
      if (lock !== 1'b1 || lol !== 1'b0) ok = 1'b0;
    end
  endtask

  // ---- probe: the model's free-running frequency, GHz, at a band and preset level
  real f_mid [0:7];
  real f_bot, f_top;

  // a pclk edge, or none within 200 ns
  task automatic pclk_edge(output logic got);
    got = 1'b0;
    fork : wait_edge
      begin @(posedge pclk); got = 1'b1; end
      #(200000.0);
    join_any
    disable wait_edge;
  endtask

  task automatic probe_one(input logic [2:0] b, input logic lo, input logic hi, output real f);
    integer n;
    real t0, t1;
    logic got;
    p_band = b; p_lo = lo; p_hi = hi;
    #(10000.0);
    pclk_edge(got);
    t0 = $realtime;
    n = 0;
    while (got && $realtime - t0 < 150000.0) begin pclk_edge(got); n = n + 1; end
    t1 = $realtime;
    f = got ? 16.0 * n / (t1 - t0) * 1000.0 : 0.0;
    check(got, $sformatf("pclk runs in band %0d", b));
  endtask

  task automatic probe_bands();
    real f;
    rst_n = 1'b0;
    probe = 1'b1;
    p_frun = 1'b0;
    #(200000.0);
    @(posedge ref_clk);
    p_frun = 1'b1;
    for (int b = 0; b < 8; b++) begin
      probe_one(3'(b), 1'b0, 1'b0, f);
      f_mid[b] = f;
    end
    probe_one(3'd0, 1'b1, 1'b0, f_bot);
    probe_one(3'd7, 1'b0, 1'b1, f_top);
    probe = 1'b0;
    #(50000.0);
  endtask

  // the probe's figures from an earlier run (+fmid0..7, +fbot, +ftop, GHz), or a probe now
  task automatic get_probe();
    real x;
    integer got;
    string arg;
    got = 0;
    for (int b = 0; b < 8; b++) begin
      arg = $sformatf("fmid%0d=%%f", b);
      if ($value$plusargs(arg, x)) begin f_mid[b] = x; got = got + 1; end
    end
    if ($value$plusargs("fbot=%f", x)) begin f_bot = x; got = got + 1; end
    if ($value$plusargs("ftop=%f", x)) begin f_top = x; got = got + 1; end
    if (got != 10) probe_bands();
  endtask

  // the model's bands as the logic's search sees them: each band faster than the one below,
  // band 0's bottom below it, band 7's top above it
  task automatic probe_case();
    probe_bands();
    for (int b = 0; b < 8; b++) $display("fmid%0d = %0.4f", b, f_mid[b]);
    $display("fbot = %0.4f", f_bot);
    $display("ftop = %0.4f", f_top);
    for (int b = 1; b < 8; b++) check(f_mid[b] > f_mid[b - 1], $sformatf("band %0d faster than band %0d", b, b - 1));
    check(f_bot < f_mid[0] && f_top > f_mid[7], "the span's ends beyond the end bands at vmid");
  endtask

  // the band a search should keep for 16 x fref: the nearer bracket at vmid in frequency
  // ratio; its neighbour too where the two differ by less than two counts in 32 (each count
  // is good to one edge)
  function automatic logic band_ok(input real fref_ghz, input logic [2:0] b);
    real ft, d, dbest;
    integer best;
    ft = 16.0 * fref_ghz;
    best = 0;
    dbest = 1.0e9;
    for (int k = 0; k < 8; k++) begin
      d = $ln(f_mid[k] / ft);
      if (d < 0.0) d = -d;
      if (d < dbest) begin dbest = d; best = k; end
    end
    if (b == best) return 1'b1;
    d = $ln(f_mid[b] / ft);
    if (d < 0.0) d = -d;
    return (b == best + 1 || b + 1 == best) && d - dbest < 2.0 / 32.0;
  endfunction

  real    fref_mhz;
  integer nlock, nbad, n;
  logic   ok;
  logic [7:0] d;

  // cycle from reset at which each phase of the sequence first starts
  integer at_band, at_trim, at_run;
  always @(posedge ref_clk) begin
    if (rst_n !== 1'b1) begin at_band = -1; at_trim = -1; at_run = -1; end
    else begin
      if (at_band < 0 && dut.u_seq.ph == dut.u_seq.P_BAND) at_band = ncyc;
      if (at_trim < 0 && dut.u_seq.ph == dut.u_seq.P_TRIM) at_trim = ncyc;
      if (at_run < 0 && dut.u_seq.ph == dut.u_seq.P_RUN) at_run = ncyc;
    end
  end

  task automatic cold_start();
    get_probe();
    do_reset();
    wait_lock(800, nlock);
    $display("band_search_from = %0d", at_band);
    $display("trim_from = %0d", at_trim);
    $display("loop_from = %0d", at_run);
    check(nlock > 0, "lock from reset");
    $display("lock_cycles = %0d", nlock);
    $display("lock_us = %0.3f", nlock * per / 1.0e6);
    check(nlock * per < 2.0e6, "lock within 2 us of reset");
    check(cal_fail === 1'b0, "no cal_fail");
    check(band_ok(1.0 / per * 1000.0, band), $sformatf("band %0d is the nearer bracket", band));
    if (nlock > 0) begin
      holds(200, ok);
      check(ok, "lock held 200 cycles");
      edges_per_cycle(16, nbad);
      check(nbad == 0, "16 output edges every reference cycle");
    end
    $display("band = %0d", band);
    $display("trim_u = %0d", trim_u);
    $display("trim_l = %0d", trim_l);
  endtask

  // every reference from the bottom of band 0's reach to the top of band 7's, 4 % apart: the
  // search keeps the nearer bracket and flags nothing (the loop is not run)
  task automatic sweep();
    real f, fend;
    integer pts, miss, c;
    get_probe();
    f = f_bot * 1.04 / 16.0;
    fend = f_top / 1.04 / 16.0;
    pts = 0; miss = 0;
    while (f < fend) begin
      per = 1.0 / f * 1000.0;
      do_reset();
      c = 0;
      while (c < 500 && dut.u_seq.ph != dut.u_seq.P_TRIM && dut.u_seq.ph != dut.u_seq.P_FAIL) begin
        @(posedge ref_clk);
        c = c + 1;
      end
      ok = dut.u_seq.ph == dut.u_seq.P_TRIM && cal_fail === 1'b0 && band_ok(f, band);
      if (!ok) begin
        miss = miss + 1;
        $display("  sweep %0.1f MHz: band %0d, cal_fail %b, after %0d cycles", f * 1000.0,
                 band, cal_fail, c);
      end
      pts = pts + 1;
      f = f * 1.04;
    end
    $display("sweep_points = %0d", pts);
    $display("sweep_misses = %0d", miss);
    check(miss == 0, "every reference in the reach: the nearer band, no cal_fail");
    check(pts >= 20, "the sweep covers the reach");
  endtask

  // references just inside the ends of the reach: no cal_fail, the end band kept
  task automatic reach_ends();
    get_probe();
    per = 16.0 / (f_bot * 1.03) * 1000.0;
    do_reset();
    wait_lock(800, nlock);
    check(cal_fail === 1'b0 && band == 3'd0, "3 % above the bottom: band 0, no cal_fail");
    check(nlock > 0, "3 % above the bottom: lock");
    $display("bottom_band = %0d", band);
    per = 16.0 / (f_top / 1.03) * 1000.0;
    do_reset();
    wait_lock(800, nlock);
    check(cal_fail === 1'b0 && band == 3'd7, "3 % below the top: band 7, no cal_fail");
    check(nlock > 0, "3 % below the top: lock");
    $display("top_band = %0d", band);
  endtask

  // references outside every band, 6 % and 25 % beyond each end: cal_fail, parked
  task automatic out_of_band();
    real r [0:3];
    integer flagged;
    get_probe();
    r[0] = f_bot / 1.06; r[1] = f_bot / 1.25; r[2] = f_top * 1.06; r[3] = f_top * 1.25;
    flagged = 0;
    for (int k = 0; k < 4; k++) begin
      per = 16.0 / r[k] * 1000.0;
      do_reset();
      n = 0;
      while (n < 1000 && cal_fail !== 1'b1) begin
        @(posedge ref_clk);
        n = n + 1;
        check(lock !== 1'b1, "no lock");
      end
      repeat (100) @(posedge ref_clk);
      ok = cal_fail === 1'b1 && lock === 1'b0 && frun === 1'b1 && preset === 1'b1;
      check(ok, $sformatf("%0.1f MHz: cal_fail, parked in free run under preset", r[k] * 1000.0 / 16.0));
      check(band == ((k < 2) ? 3'd0 : 3'd7), "parked on the end band");
      if (cal_fail === 1'b1) flagged = flagged + 1;
      $display("calfail_cycles = %0d", n);
    end
    $display("calfail_flagged = %0d", flagged == 4);
  endtask

  task automatic ref_stop(input integer how, input logic recal);
    real t0;
    logic saw_band;
    do_reset();
    after_reset();
    if (!recal) reg_write(4'h0, 8'h00);
    wait_lock(800, nlock);
    check(nlock > 0, "lock before the stop");
    if (nlock < 0) return;
    repeat (20) @(posedge ref_clk);
    if (how == 1) @(posedge ref_clk); else @(negedge ref_clk);
    disturb();
    stop = how;
    t0 = $realtime;
    fork : watch
      wait (lol === 1'b1 && lock === 1'b0);
      #(300000.0);
    join_any
    disable watch;
    check(lol === 1'b1 && lock === 1'b0, "loss of lock while the reference is stopped");
    $display("lol_ns = %0.1f", ($realtime - t0) / 1000.0);
    #(500000.0 - ($realtime - t0));
    check(lol === 1'b1 && lock === 1'b0, "still flagged after 500 ns stopped");
    stop = 0;
    saw_band = 1'b0;
    n = 0;
    while (n < 1500 && !(n > 2 && lock === 1'b1)) begin
      @(posedge ref_clk);
      n = n + 1;
      if (dut.u_seq.ph == dut.u_seq.P_BAND) saw_band = 1'b1;
    end
    check(lock === 1'b1, "lock again after the reference returns");
    check(saw_band === recal, recal ? "band search again" : "no band search without auto-recalibration");
    $display("relock_cycles = %0d", n);
    check(lol === 1'b1, "lol sticky");
    reg_read(4'h4, d);
    check(d[3] === 1'b1, "STATUS shows the stopped reference");
  endtask

  task automatic short_half();
    short_hi = 2;  // shorten the high half at every release edge
    do_reset();
    fork
      forever @(posedge ref_clk) if (short_hi == 0) short_hi = 2;
      wait_lock(800, nlock);
    join_any
    disable fork;
    short_hi = 0;
    check(nlock > 0, "lock with a short high half at every release");
    if (nlock < 0) return;
    $display("lock_cycles = %0d", nlock);
    repeat (10) @(posedge ref_clk);
    disturb();
    short_lo = 1;
    repeat (60) @(posedge ref_clk);
    disturb();
    short_hi = 1;
    repeat (5) @(posedge ref_clk);
    $display("lol_after_short = %0d", lol);
    wait_lock(1500, n);
    check(n >= 0, "locked again after a short low and a short high half");
    holds(100, ok);
    check(ok || lol === 1'b1, "stays locked");
  endtask

  task automatic lol_recal(input logic recal);
    logic [2:0] b0;
    logic saw_band;
    do_reset();
    after_reset();
    if (!recal) reg_write(4'h0, 8'h00);
    wait_lock(800, nlock);
    check(nlock > 0, "lock at the first frequency");
    if (nlock < 0) return;
    b0 = band;
    repeat (20) @(posedge ref_clk);
    disturb();
    per = per / 1.12;
    saw_band = 1'b0;
    n = 0;
    while (n < 2000 && !(lol === 1'b1 && n > 50 && lock === 1'b1)) begin
      @(posedge ref_clk);
      n = n + 1;
      if (dut.u_seq.ph == dut.u_seq.P_BAND) saw_band = 1'b1;
    end
    check(lol === 1'b1, "loss of lock flagged after a 12 % step");
    check(lock === 1'b1, "lock again");
    check(saw_band === recal, recal ? "band search again" : "no band search without auto-recalibration");
    $display("relock_cycles = %0d", n);
    $display("band_before = %0d", b0);
    $display("band_after = %0d", band);
    reg_write(4'h4, 8'h02);
    reg_read(4'h4, d);
    check(d[1] === 1'b0 && lol === 1'b0, "lol cleared by writing 1");
  endtask

  // a reference whose duty swings 45 / 55 % every other cycle: each half's phase error is
  // about 100 ps either way, so the flags never clear and lock never comes (the loop does
  // not rail: the errors average out); the acquisition timeout flags loss of lock and
  // auto-recalibration starts again
  task automatic acq_timeout();
    logic saw_band;
    disturb();
    wobble = 0.05;
    do_reset();
    n = 0;
    saw_band = 1'b0;
    while (n < 1200) begin
      @(posedge ref_clk);
      n = n + 1;
      check(lock !== 1'b1, "no lock with a swinging duty");
      if (lol === 1'b1 && dut.u_seq.ph == dut.u_seq.P_BAND) saw_band = 1'b1;
    end
    check(lol === 1'b1, "loss of lock flagged when lock never comes");
    check(saw_band, "a new calibration after the timeout");
    wobble = 0.0;
  endtask

  task automatic trim_case();
    integer want_u, want_l;
    if (!$value$plusargs("want_u=%d", want_u)) want_u = -1;
    if (!$value$plusargs("want_l=%d", want_l)) want_l = -1;
    do_reset();
    wait_lock(800, nlock);
    check(nlock > 0, "lock");
    check(trim_u == want_u, $sformatf("trim_u %0d, wanted %0d", trim_u, want_u));
    check(trim_l == want_l, $sformatf("trim_l %0d, wanted %0d", trim_l, want_l));
    $display("trim_u = %0d", trim_u);
    $display("trim_l = %0d", trim_l);
  endtask

  task automatic regs();
    logic [2:0] b0;
    logic [4:0] tu, tl;
    do_reset();
    after_reset();
    reg_read(4'h6, d); check(d == 8'h16, "ID");
    reg_read(4'h0, d); check(d == 8'h02, "CTRL after reset: auto-recalibration on");
    reg_read(4'hf, d); check(d == 8'h00, "unmapped address reads 0");
    wait_lock(800, nlock);
    check(nlock > 0, "lock");
    if (nlock < 0) return;
    reg_read(4'h4, d); check(d[0] === 1'b1 && d[6:4] == 3'd5, "STATUS locked, phase run");
    reg_read(4'h1, d); check(d == {5'd0, band}, "BAND reads the band in use");
    reg_read(4'h2, d); check(d == {3'd0, trim_u}, "TRIM_U reads the code in use");
    reg_read(4'h3, d); check(d == {3'd0, trim_l}, "TRIM_L reads the code in use");
    reg_read(4'h5, d); check(d > 8'd20 && d < 8'd44, "COUNT near 32");
    b0 = band;
    tu = trim_u + 5'd2;
    tl = trim_l - 5'd2;
    // overrides, applied at the restart: the band kept and trims 2 codes off the searched
    reg_write(4'h1, {5'd0, b0});
    reg_write(4'h2, {3'd0, tu});
    reg_write(4'h3, {3'd0, tl});
    reg_write(4'h0, 8'h0e);
    reg_read(4'h0, d); check(d == 8'h0e, "CTRL reads back, restart bit reads 0");
    check(trim_u != tu && lock === 1'b1, "no change before the restart");
    reg_write(4'h0, 8'h0f);
    repeat (4) @(posedge ref_clk);
    check(lock === 1'b0, "the restart drops lock");
    wait_lock(600, n);
    check(n > 0 && n < 150, "lock after a restart with band and trims forced (no search)");
    check(band == b0 && trim_u == tu && trim_l == tl, "forced values in use");
    reg_read(4'h2, d); check(d == {3'd0, tu}, "TRIM_U reads the forced code");
    reg_write(4'h0, 8'h03);
    repeat (4) @(posedge ref_clk);
    wait_lock(800, n);
    check(n > 100, "restart without forcing searches again");
    check(trim_u == tu - 5'd2 && trim_l == tl + 5'd2, "trims searched again");
  endtask

  initial begin
    real mhz;
    if (!$value$plusargs("case=%s", cname)) cname = "cold";
    if ($value$plusargs("fref_mhz=%f", mhz)) per = 1.0e6 / mhz;
    fref_mhz = 1.0e6 / per;
    $display("case %s at %0.1f MHz", cname, fref_mhz);
    if      (cname == "probe")       probe_case();
    else if (cname == "cold")        cold_start();
    else if (cname == "sweep")       sweep();
    else if (cname == "reach_ends")  reach_ends();
    else if (cname == "out_of_band") out_of_band();
    else if (cname == "stop_high")   ref_stop(1, 1'b1);
    else if (cname == "stop_low")    ref_stop(2, 1'b0);
    else if (cname == "short_half")  short_half();
    else if (cname == "lol_recal")   lol_recal(1'b1);
    else if (cname == "lol_norecal") lol_recal(1'b0);
    else if (cname == "trim")        trim_case();
    else if (cname == "regs")        regs();
    else if (cname == "acq_timeout") acq_timeout();
    else check(1'b0, {"unknown case ", cname});
    check(bad_release == 0, "every release lands while ref is high");
    check(bad_mode == 0, "every mode change under preset or free run");
    if (!trust) excused = excused + m.failures - base;
    $display("model_asserts_excused = %0d", excused);
    check(m.failures == excused, $sformatf("no model assertion outside a disturbance (%0d)",
                                           m.failures - excused));
    $display("checks_failed = %0d", fails);
    if (fails == 0) $display("result %s pass", cname);
    else            $display("result %s miss", cname);
    $finish;
  end
endmodule
