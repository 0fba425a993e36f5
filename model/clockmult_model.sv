`timescale 1ps/1fs
// The clock multiplier as real-number block models, pin for pin with the analog top (ref is
// ref_clk; no vdd or vss: the supply is vdd = VDD_DC + RIP_PP/2 sin(2 pi RIP_F t)).
// The bench around it sets lock_seen from the logic's lock flag (a hierarchical assignment);
// the assertions below print "MODEL ASSERT name: ..." and count in failures.
module clockmult_model #(parameter real VDD_DC = -1.0, RIP_PP = 0.0, RIP_F = 10.0e6) (
  input  logic       ref_clk,
  output logic       ckout,
  input  logic       frun, cpen, preset, prelo, prehi, cal, cmpclk,
  input  logic [2:0] band,
  input  logic [4:0] trim_u, trim_l,
  input  logic       ldo_en,
  output logic       pclk, late_u, early_u, late_l, early_l, cmp_u, cmp_l);
  `include "model_params.svh"
  localparam real VDDX = VDD_DC < 0.0 ? VDD0 : VDD_DC;
  localparam real PI = 3.141592653589793;

  real vdd, vreg, vmid, vlo, vhi, vp, vctrl_u, vctrl_l, wu_u, wd_u, wu_l, wd_l;
  real tref = 0.0, t_ref_rise = -1.0;   // reference period (s), for the pumps' reference
  logic g_u, g_l, gi_u, gi_l, a_u, a_l, arm_u, arm_l, clr_u, clr_l, done_u, done_l;
  wire rstp = preset | frun;

  initial vdd = VDDX;
  always @(posedge ref_clk) begin
    if (t_ref_rise >= 0.0) tref = ($realtime - t_ref_rise) * 1.0e-12;
    t_ref_rise = $realtime;
  end
  always #(20) vdd = VDDX + 0.5 * RIP_PP * $sin(2.0 * PI * RIP_F * $realtime * 1.0e-12);

  ldo #(.VDD_DC(VDDX), .RIP_PP(RIP_PP), .RIP_F(RIP_F)) u_ldo (
    .en(ldo_en), .vreg(vreg), .vmid(vmid), .vlo(vlo), .vhi(vhi));
  vpsel u_vps (.vlo(vlo), .vmid(vmid), .vhi(vhi), .prelo(prelo), .prehi(prehi), .vp(vp));
  refgate u_rg (.ref_clk(ref_clk), .frun(frun), .vdd(vdd), .g_u(g_u), .g_l(g_l));
  ghalf u_hu (.g(g_u), .vctrl(vctrl_u), .vreg(vreg), .vdd(vdd), .band(band), .gi(gi_u), .a(a_u));
  ghalf u_hl (.g(g_l), .vctrl(vctrl_l), .vreg(vreg), .vdd(vdd), .band(band), .gi(gi_l), .a(a_l));
  ocomb u_oc (.a_u(a_u), .a_l(a_l), .vdd(vdd), .vreg(vreg), .ckout(ckout));
  div16 u_div (.ckout(ckout), .pclk(pclk));

  // upper loop: ref side the lower half's gi, fb side a_u
  edgecnt u_ecu (.a(a_u), .g(g_u), .rst(rstp), .arm(arm_u), .clr(clr_u));
  pfd u_pfu (.rf(gi_l), .fb(a_u), .arm(arm_u), .rst(clr_u), .cal(cal), .trim(trim_u),
             .late(late_u), .early(early_u), .w_up(wu_u), .w_dn(wd_u), .done(done_u));
  cp u_cpu (.done(done_u), .en(cpen), .preset(preset), .w_up(wu_u), .w_dn(wd_u), .vp(vp),
            .tref(tref), .vctrl(vctrl_u));
  cmp u_cmu (.clk(cmpclk), .inp(vctrl_u), .inn(vmid), .out(cmp_u));

  // lower loop: ref side the upper half's gi, fb side a_l
  edgecnt u_ecl (.a(a_l), .g(g_l), .rst(rstp), .arm(arm_l), .clr(clr_l));
  pfd u_pfl (.rf(gi_u), .fb(a_l), .arm(arm_l), .rst(clr_l), .cal(cal), .trim(trim_l),
             .late(late_l), .early(early_l), .w_up(wu_l), .w_dn(wd_l), .done(done_l));
  cp u_cpl (.done(done_l), .en(cpen), .preset(preset), .w_up(wu_l), .w_dn(wd_l), .vp(vp),
            .tref(tref), .vctrl(vctrl_l));
  cmp u_cml (.clk(cmpclk), .inp(vctrl_l), .inn(vmid), .out(cmp_l));

  // ---- phase error of each half: its 8th a rise minus the other half's next gi rise (ps)
  real e_u, e_l, ts_u, ts_l, t8_u, t8_l, to_u, to_l;
  int ne_u = 0, ne_l = 0, nr_u = 0, nr_l = 0;
  bit h8_u = 0, h8_l = 0, ho_u = 0, ho_l = 0;
  task report_u; e_u = t8_u - to_u; ne_u = ne_u + 1; check_e("u", e_u); endtask
  task report_l; e_l = t8_l - to_l; ne_l = ne_l + 1; check_e("l", e_l); endtask
  always @(posedge a_u) begin
    nr_u = nr_u + 1;
    if (nr_u == 8) begin t8_u = $realtime; h8_u = 1; if (ho_u) report_u(); end
  end
  always @(posedge a_l) begin
    nr_l = nr_l + 1;
    if (nr_l == 8) begin t8_l = $realtime; h8_l = 1; if (ho_l) report_l(); end
  end
  always @(posedge gi_l) if (!ho_u) begin to_u = $realtime; ho_u = 1; if (h8_u) report_u(); end
  always @(posedge gi_u) if (!ho_l) begin to_l = $realtime; ho_l = 1; if (h8_l) report_l(); end

  // ---- assertions
  localparam real RUNT_PS = 30.0;   // a ckout pulse shorter than a quarter of 1/(2*4.4 GHz)
  localparam real LOCK_E_PS = 10.0;
  logic lock_seen = 1'b0;
  int failures = 0;
  // kind: 0 runt_in_lock, 1 vctrl_in_span, 2 lock_with_large_e, 3 one_armed_edge
  int n_kind[0:3] = '{0, 0, 0, 0};
  function automatic string name(input int kind);
    case (kind)
      0: return "runt_in_lock";
      1: return "vctrl_in_span";
      2: return "lock_with_large_e";
      default: return "one_armed_edge";
    endcase
  endfunction
  task fail(input int kind, input string what);
    failures = failures + 1;
    n_kind[kind] = n_kind[kind] + 1;
    if (n_kind[kind] <= 5)
      $display("MODEL ASSERT %0s: %0s at %0.3f ns", name(kind), what, $realtime / 1000.0);
  endtask

  task check_e(input string half, input real e);
    if (lock_seen && (e >= LOCK_E_PS || e <= -LOCK_E_PS))
      fail(2, $sformatf("half %s e = %0.2f ps while lock is flagged", half, e));
  endtask

  // a run of a half ends at its next gi rise: one armed edge at most, and with lock flagged
  // a compared run (one started with the loops released) must have given its phase error
  int na_u0 = 0, na_l0 = 0;
  bit run_u = 0, run_l = 0;
  always @(posedge gi_u) begin
    if (u_pfu.n_armed - na_u0 > 1 && !rstp && !cal)
      fail(3, $sformatf("upper half: %0d armed edges in one run", u_pfu.n_armed - na_u0));
    if (lock_seen && run_u && !(h8_u && ho_u)) fail(2, "upper half: no phase error in a run while lock is flagged");
    run_u = !rstp && !cal && !u_ecu.hold;
    na_u0 = u_pfu.n_armed;
    ts_u = $realtime; nr_u = 0; h8_u = 0; ho_u = 0;
  end
  always @(posedge gi_l) begin
    if (u_pfl.n_armed - na_l0 > 1 && !rstp && !cal)
      fail(3, $sformatf("lower half: %0d armed edges in one run", u_pfl.n_armed - na_l0));
    if (lock_seen && run_l && !(h8_l && ho_l)) fail(2, "lower half: no phase error in a run while lock is flagged");
    run_l = !rstp && !cal && !u_ecl.hold;
    na_l0 = u_pfl.n_armed;
    ts_l = $realtime; nr_l = 0; h8_l = 0; ho_l = 0;
  end

  real t_ck = 0.0;
  always @(ckout) begin
    if (lock_seen && $realtime - t_ck < RUNT_PS)
      fail(0, $sformatf("ckout pulse of %0.2f ps", $realtime - t_ck));
    t_ck = $realtime;
  end

  always #(1000) if (cpen && !preset && vreg > 0.9 * VREG0) begin
    if (vctrl_u < vlo - 1.0e-3 || vctrl_u > vhi + 1.0e-3)
      fail(1, $sformatf("vctrl_u = %0.4f V outside %0.4f-%0.4f V", vctrl_u, vlo, vhi));
    if (vctrl_l < vlo - 1.0e-3 || vctrl_l > vhi + 1.0e-3)
      fail(1, $sformatf("vctrl_l = %0.4f V outside %0.4f-%0.4f V", vctrl_l, vlo, vhi));
  end
endmodule
