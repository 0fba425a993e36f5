`timescale 1ps/1fs
// stand-in for model/clockmult_model.sv until it lands: same ports, the same laws in brief
module clockmult_model (
  input  logic       ref_clk,
  output logic       ckout,
  input  logic       frun,
  input  logic       cpen,
  input  logic       preset,
  input  logic       prelo,
  input  logic       prehi,
  input  logic       cal,
  input  logic       cmpclk,
  input  logic [2:0] band,
  input  logic [4:0] trim_u,
  input  logic [4:0] trim_l,
  input  logic       ldo_en,
  output logic       pclk,
  output logic       late_u,
  output logic       early_u,
  output logic       late_l,
  output logic       early_l,
  output logic       cmp_u,
  output logic       cmp_l
);
  `include "model_params.svh"

  real vmid, vlo, vhi, vp, vctrl_u, vctrl_l, off_u, off_l;
  logic lock_seen = 1'b0;
  logic vreg_ok = 1'b0;
  logic a_u = 1'b1, a_l = 1'b1;
  logic hold_u = 1'b1, hold_l = 1'b1;
  real t0_u = 0.0, t0_l = 0.0, tr_u = 0.0, tr_l = 0.0;
  integer nck = 0;
  integer failures = 0;

  wire g_u  = ref_clk | frun;
  wire g_l  = !ref_clk && !frun;
  wire rstp = preset | frun;
  assign ckout = !(a_u && a_l);

  initial begin
    vmid = 0.636 * P_VREG; vlo = 0.409 * P_VREG; vhi = 0.864 * P_VREG;
    vctrl_u = vmid; vctrl_l = vmid;
    off_u = PFD_ECAL * 1.0e12; off_l = PFD_ECAL * 1.0e12;
    pclk = 1'b0; late_u = 0; early_u = 0; late_l = 0; early_l = 0; cmp_u = 0; cmp_l = 0;
  end

  // period of a half, ps: band centres step by P_S, higher vctrl is faster
  function automatic real period(input logic [2:0] b, input real v);
    return 1000.0 / (P_F0_GHZ * P_S ** b) * $exp(-P_G * (v - vmid));
  endfunction

  always @(posedge ldo_en) vreg_ok <= #(P_TLDO_PS) 1'b1;
  always @(negedge ldo_en) vreg_ok = 1'b0;

  always @* vp = prehi ? vhi : prelo ? vlo : vmid;
  always @(preset or vp) if (preset) begin vctrl_u = vp; vctrl_l = vp; end

  // each half: stopped with a = 1 while g = 0, restarted at g's rise, L = T/2
  always begin
    wait (g_u === 1'b1 && vreg_ok);
    t0_u = $realtime; tr_u = period(band, vctrl_u);
    while (g_u === 1'b1 && vreg_ok) begin
      fork #(period(band, vctrl_u) / 2.0); @(g_u or vreg_ok); join_any
      disable fork;
      if (g_u === 1'b1 && vreg_ok) a_u = !a_u;
    end
    a_u = 1'b1;
  end
  always begin
    wait (g_l === 1'b1 && vreg_ok);
    t0_l = $realtime; tr_l = period(band, vctrl_l);
    while (g_l === 1'b1 && vreg_ok) begin
      fork #(period(band, vctrl_l) / 2.0); @(g_l or vreg_ok); join_any
      disable fork;
      if (g_l === 1'b1 && vreg_ok) a_l = !a_l;
    end
    a_l = 1'b1;
  end

  // free-running prescaler
  always @(posedge ckout) begin
    nck = nck + 1;
    if (nck == 8) begin nck = 0; pclk = !pclk; end
  end

  // arming: each detector held clear from preset/frun until its own g rises
  always @* if (rstp) begin hold_u = 1'b1; hold_l = 1'b1; end
  always @(posedge g_u) if (!rstp) hold_u = 1'b0;
  always @(posedge g_l) if (!rstp) hold_l = 1'b0;
  always @(posedge rstp) begin late_u = 0; early_u = 0; late_l = 0; early_l = 0; end

  // e at the flip-flop pins: the half's 8th a rise minus the other half's g rise
  task automatic compare(input real t0, input real tr, input real off, input logic [4:0] code,
                         inout real vc, output logic late, output logic early);
    real e, em;
    e  = cal ? 0.0 : t0 + 8.0 * tr - $realtime;
    if (e > 2000.0) e = 2000.0;
    if (e < -2000.0) e = -2000.0;
    em = e + off - ($itor(code) - 16.0) * P_LSB_PS;
    if (cpen && !preset) vc = vc + P_ICP * em * 1.0e-12 / P_C;
    if (vc < 0.0) vc = 0.0;
    if (vc > P_VREG) vc = P_VREG;
    late  = em > P_W_PS;
    early = em < -P_W_PS;
    if (lock_seen && (e > 10.0 || e < -10.0)) begin
      failures = failures + 1;
      if (failures <= 3) $display("MODEL ASSERT lock_with_large_e: %0.1f ps at %0.1f ns", e, $realtime / 1000.0);
    end
    if (vc < vlo - 0.05 || vc > vhi + 0.05) begin
      failures = failures + 1;
      if (failures <= 3) $display("MODEL ASSERT vctrl_in_span: %0.3f V at %0.1f ns", vc, $realtime / 1000.0);
    end
  endtask

  logic lu, eu, ll, el;
  always @(posedge g_l) if (!hold_u && vreg_ok) begin
    compare(t0_u, tr_u, off_u, trim_u, vctrl_u, lu, eu);
    late_u <= #30 lu; early_u <= #30 eu;
  end
  always @(posedge g_u) if (!hold_l && vreg_ok) begin
    compare(t0_l, tr_l, off_l, trim_l, vctrl_l, ll, el);
    late_l <= #30 ll; early_l <= #30 el;
  end

  always @(posedge cmpclk) begin
    cmp_u <= #200 (vctrl_u > vmid + P_CMP_OFF);
    cmp_l <= #200 (vctrl_l > vmid + P_CMP_OFF);
  end
endmodule
