`timescale 1ps/1fs
// One gated-oscillator half. gi = g buffered into vreg. gi rising restarts the half: a falls
// L = T/2 + dL later, then toggles every T/2, each half period timed at its start by
//   T = T_band * exp(-g_band x - h_band x^2 + s_vreg (vreg - vreg0)),  x = vctrl - vc0,
// along its tangent beyond the fitted span xl..xh; the restarted law for a run's first eight
// periods, the free-running law (h = 0) after them.
// gi falling ends the half period under way (a late rise still comes) and a stops at 1.
// If gi falls while a is high, the line holds a pulse of d = AND(gi, a) as wide as the time
// since d rose: one wider than a quarter of T/2 comes out of the line as a runt on a, a
// narrower one dies.
module ghalf (input logic g, input real vctrl, vreg, vdd, input logic [2:0] band,
              output logic gi = 1'b0, a = 1'b1);
  `include "model_params.svh"
  localparam real RUNT_PASS = 0.25;   // share of T/2 that a pulse needs to pass the line (estimate)
  localparam real VREG_RUN = 0.5;     // share of vreg0 below which the line does not run (estimate)

  // period (s) at the present vctrl and vreg
  function automatic real period(input bit restarted);
    real t0, gb, hb, xl, xh, x, xc;
    case (band)
      3'd0: begin t0 = restarted ? TR_B0 : TF_B0; gb = restarted ? GR_B0 : GF_B0; hb = restarted ? HR_B0 : 0.0; xl = restarted ? XL_B0 : 0.0; xh = restarted ? XH_B0 : 0.0; end
      3'd1: begin t0 = restarted ? TR_B1 : TF_B1; gb = restarted ? GR_B1 : GF_B1; hb = restarted ? HR_B1 : 0.0; xl = restarted ? XL_B1 : 0.0; xh = restarted ? XH_B1 : 0.0; end
      3'd2: begin t0 = restarted ? TR_B2 : TF_B2; gb = restarted ? GR_B2 : GF_B2; hb = restarted ? HR_B2 : 0.0; xl = restarted ? XL_B2 : 0.0; xh = restarted ? XH_B2 : 0.0; end
      3'd3: begin t0 = restarted ? TR_B3 : TF_B3; gb = restarted ? GR_B3 : GF_B3; hb = restarted ? HR_B3 : 0.0; xl = restarted ? XL_B3 : 0.0; xh = restarted ? XH_B3 : 0.0; end
      3'd4: begin t0 = restarted ? TR_B4 : TF_B4; gb = restarted ? GR_B4 : GF_B4; hb = restarted ? HR_B4 : 0.0; xl = restarted ? XL_B4 : 0.0; xh = restarted ? XH_B4 : 0.0; end
      3'd5: begin t0 = restarted ? TR_B5 : TF_B5; gb = restarted ? GR_B5 : GF_B5; hb = restarted ? HR_B5 : 0.0; xl = restarted ? XL_B5 : 0.0; xh = restarted ? XH_B5 : 0.0; end
      3'd6: begin t0 = restarted ? TR_B6 : TF_B6; gb = restarted ? GR_B6 : GF_B6; hb = restarted ? HR_B6 : 0.0; xl = restarted ? XL_B6 : 0.0; xh = restarted ? XH_B6 : 0.0; end
      default: begin t0 = restarted ? TR_B7 : TF_B7; gb = restarted ? GR_B7 : GF_B7; hb = restarted ? HR_B7 : 0.0; xl = restarted ? XL_B7 : 0.0; xh = restarted ? XH_B7 : 0.0; end
    endcase
    x = vctrl - VC0;
    xc = (x < xl) ? xl : (x > xh) ? xh : x;
    return t0 * $exp(-gb * xc - hb * xc * xc - (gb + 2.0 * hb * xc) * (x - xc) + HALF_SVREG * (vreg - VREG0));
  endfunction

  // gi: g through the flip-flop's buffer into vreg
  real dg;
  always @(g) begin
    dg = (GI_T0 + GI_DVREG * (vreg - VREG0) + GI_DVDD * (vdd - VDD0)) * 1.0e12;
    gi <= #(dg) g;
  end

  real t_next;    // ps: a's next toggle; negative: none
  real t_d;       // ps: d's last rise (gi rising with a high, or a rising with gi high)
  real runt;      // ps: width of the pulse left in the line when gi fell; 0: none
  int nh;         // half periods of this run
  logic gi_seen = 1'b0;
  initial begin
    t_next = -1.0; t_d = 0.0; runt = 0.0; nh = 0;
  end

  task start;
    nh = 0;
    runt = 0.0;
    if (vreg < VREG_RUN * VREG0) t_next = -1.0;
    else if (a) begin
      t_d = $realtime;
      t_next = $realtime + (0.5 * period(1) + HALF_DL) * 1.0e12;
    end
    // a still low: its rise is due, and the run goes on from it
  endtask

  task stop;
    if (a && t_next >= 0.0) begin
      runt = $realtime - t_d;
      if (runt < RUNT_PASS * (t_next - t_d)) begin
        t_next = -1.0;
        runt = 0.0;
      end
    end
  endtask

  task toggle;
    nh = nh + 1;
    if (a) begin
      a = 1'b0;
      if (gi) t_next = $realtime + 0.5 * period(nh < 16) * 1.0e12;
      else begin
        t_next = $realtime + runt;
        runt = 0.0;
      end
    end else begin
      a = 1'b1;
      t_d = $realtime;
      t_next = gi ? $realtime + 0.5 * period(nh < 16) * 1.0e12 : -1.0;
    end
  endtask

  always begin
    if (gi === gi_seen) begin
      if (t_next >= 0.0) begin
        fork
          #(t_next > $realtime ? t_next - $realtime : 0.0);
          @(gi);
        join_any
        disable fork;
      end else @(gi);
    end
    if (t_next >= 0.0 && $realtime >= t_next - 1.0e-3) toggle();
    else if (gi !== gi_seen) begin
      gi_seen = gi;
      if (gi === 1'b1) start();
      else stop();
    end
  end
endmodule
