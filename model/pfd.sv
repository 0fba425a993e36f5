`timescale 1ps/1fs
// Armed tri-state detector, as charge per comparison. UP opens when the ref side (the other
// half's gi) arrives, DN when an armed fb edge (this half's a) arrives; each stays set until
// the other comes, and both reset t_rst after the later. With
//   e_eff = t_fb - (t_ref + e0 + s(trim)),   s(trim) = sum of trim_i w_i - w_4 (0 at code 16),
// the pump sees w_up - w_dn = G (|e_eff| - dz) sgn(e_eff) beyond the dead zone dz, and
// w_up, w_dn >= t_rst. cal = 1: both sides take the ref edge, e_eff = e_cal - s(trim).
// rst clears both sides (a set side has pumped until then) and the flags. Window flags:
// late when e_eff > w_late, early when e_eff < -w_early, set at the reset, held until rst.
module pfd (input logic rf, fb, arm, rst, cal, input logic [4:0] trim,
            output logic late = 1'b0, early = 1'b0, output real w_up = 0.0, w_dn = 0.0,
            output logic done = 1'b0);
  `include "model_params.svh"
  logic up_on = 1'b0, dn_on = 1'b0;
  real t_up, t_dn, e_eff, w;
  int n_armed = 0;    // armed fb edges taken (the model's assertion counts them per run)

  function automatic real shift();
    return (trim[0] * PFD_W0 + trim[1] * PFD_W1 + trim[2] * PFD_W2 + trim[3] * PFD_W3
            + trim[4] * PFD_W4 - PFD_W4) * 1.0e12;
  endfunction

  task finish;
    e_eff = t_dn - t_up;
    w = (e_eff > PFD_DZ * 1.0e12) ? PFD_G * (e_eff - PFD_DZ * 1.0e12)
      : (e_eff < -PFD_DZ * 1.0e12) ? PFD_G * (e_eff + PFD_DZ * 1.0e12) : 0.0;
    up_on = 1'b0;
    dn_on = 1'b0;
    w_up <= #(PFD_TRST * 1.0e12) PFD_TRST + (w > 0.0 ? w : 0.0) * 1.0e-12;
    w_dn <= #(PFD_TRST * 1.0e12) PFD_TRST + (w < 0.0 ? -w : 0.0) * 1.0e-12;
    late <= #(PFD_TRST * 1.0e12) e_eff > PFD_WL * 1.0e12;
    early <= #(PFD_TRST * 1.0e12) e_eff < -PFD_WE * 1.0e12;
    done <= #(PFD_TRST * 1.0e12) ~done;
  endtask

  always @(posedge rf) if (!rst) begin
    if (cal) begin
      t_up = $realtime + shift();
      t_dn = $realtime + PFD_ECAL * 1.0e12;
      finish();
    end else if (!up_on) begin
      up_on = 1'b1;
      t_up = $realtime + PFD_E0 * 1.0e12 + shift();
      if (dn_on) finish();
    end
  end

  always @(posedge fb) if (!rst && !cal && arm && !dn_on) begin
    dn_on = 1'b1;
    t_dn = $realtime;
    n_armed = n_armed + 1;
    if (up_on) finish();
  end

  always @(posedge rst) begin
    if (up_on || dn_on) begin
      w_up = up_on && $realtime > t_up ? ($realtime - t_up) * 1.0e-12 : 0.0;
      w_dn = dn_on && $realtime > t_dn ? ($realtime - t_dn) * 1.0e-12 : 0.0;
      done = ~done;
    end
    up_on = 1'b0;
    dn_on = 1'b0;
    late = 1'b0;
    early = 1'b0;
  end
endmodule
