`timescale 1ps/1fs
// Regulator: vreg = vreg0 + k (vdd - vdd0) at dc; a supply ripple of frequency f reaches vreg
// through |H(f)| at phase arg H(f) (measured at five frequencies, interpolated on log f);
// after en rises vreg settles as 1 - exp(-t/tau), tau = t_1% / ln 100.
module ldo #(parameter real VDD_DC = 0.7, RIP_PP = 0.0, RIP_F = 10.0e6)
  (input logic en, output real vreg = 0.0, vmid = 0.0, vlo = 0.0, vhi = 0.0);
  `include "model_params.svh"
  localparam real PI = 3.141592653589793;
  localparam real TICK = 20.0;            // ps between updates of the outputs
  localparam real TAU = LDO_TSU / 4.605170186;

  // |H| in dB and its phase, linear in log10 f between the measured points
  function automatic real lerp(input real x, x0, x1, y0, y1);
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
  endfunction
  function automatic real h_db(input real f);
    real lf;
    lf = $log10(f);
    if (lf <= $log10(LDO_F1)) return lerp(lf, $log10(LDO_F0), $log10(LDO_F1), 20.0*$log10(LDO_M0), 20.0*$log10(LDO_M1));
    if (lf <= $log10(LDO_F2)) return lerp(lf, $log10(LDO_F1), $log10(LDO_F2), 20.0*$log10(LDO_M1), 20.0*$log10(LDO_M2));
    if (lf <= $log10(LDO_F3)) return lerp(lf, $log10(LDO_F2), $log10(LDO_F3), 20.0*$log10(LDO_M2), 20.0*$log10(LDO_M3));
    return lerp(lf, $log10(LDO_F3), $log10(LDO_F4), 20.0*$log10(LDO_M3), 20.0*$log10(LDO_M4));
  endfunction
  function automatic real h_ph(input real f);
    real lf;
    lf = $log10(f);
    if (lf <= $log10(LDO_F1)) return lerp(lf, $log10(LDO_F0), $log10(LDO_F1), LDO_P0, LDO_P1);
    if (lf <= $log10(LDO_F2)) return lerp(lf, $log10(LDO_F1), $log10(LDO_F2), LDO_P1, LDO_P2);
    if (lf <= $log10(LDO_F3)) return lerp(lf, $log10(LDO_F2), $log10(LDO_F3), LDO_P2, LDO_P3);
    return lerp(lf, $log10(LDO_F3), $log10(LDO_F4), LDO_P3, LDO_P4);
  endfunction

  real vdc, hm, hp, t_en, env;
  initial begin
    vdc = VREG0 + LDO_K * (VDD_DC - VDD0);
    hm = (RIP_PP > 0.0) ? 10.0 ** (h_db(RIP_F) / 20.0) : 0.0;
    hp = (RIP_PP > 0.0) ? h_ph(RIP_F) : 0.0;
    t_en = 0.0;
  end
  always @(posedge en) t_en = $realtime;

  // the discharge after en falls is not modelled: vreg drops at once
  always #(TICK) begin
    env = en ? 1.0 - $exp(-($realtime - t_en) * 1.0e-12 / TAU) : 0.0;
    vreg = env * (vdc + 0.5 * RIP_PP * hm * $sin(2.0 * PI * RIP_F * $realtime * 1.0e-12 + hp));
    vmid = LDO_RMID * vreg;
    vlo = LDO_RLO * vreg;
    vhi = LDO_RHI * vreg;
  end
endmodule
