`timescale 1ps/1fs
// Pump and loop capacitor: each comparison moves vctrl by (I_up(v) w_up - I_dn(v) w_dn) / C,
// each current linear between the levels where it was measured (vlo, vmid, vhi of vreg0) and
// beyond them, never below zero, and in proportion to the reference frequency (the
// switched-capacitor reference, Icp = C_ref V_ref fref; measured at CP_FREF). preset holds
// vctrl at vp while en = 1; en = 0 pumps nothing and leaves vctrl where it was.
module cp (input logic done, en, preset, input real w_up, w_dn, vp, tref,
           output real vctrl = 0.0);
  `include "model_params.svh"
  localparam real VLO0 = LDO_RLO * VREG0;
  localparam real VMID0 = LDO_RMID * VREG0;
  localparam real VHI0 = LDO_RHI * VREG0;

  function automatic real pwl(input real v, ilo, imid, ihi);
    real i;
    i = (v < VMID0) ? imid + (imid - ilo) * (v - VMID0) / (VMID0 - VLO0)
                    : imid + (ihi - imid) * (v - VMID0) / (VHI0 - VMID0);
    return i > 0.0 ? i : 0.0;
  endfunction

  // the last reference period; the reference's own settling (about 100 ns) is not modelled
  real fscale;
  always @(done) if (en && !preset) begin
    fscale = tref > 0.0 ? 1.0 / (CP_FREF * tref) : 1.0;
    vctrl = vctrl + fscale * (pwl(vctrl, CP_IUP_LO, CP_IUP_MID, CP_IUP_HI) * w_up
                              - pwl(vctrl, CP_IDN_LO, CP_IDN_MID, CP_IDN_HI) * w_dn) / CP_C;
    if (vctrl < 0.0) vctrl = 0.0;
    if (vctrl > VDD0) vctrl = VDD0;
  end
  always @(preset or vp or en) if (preset && en) vctrl = vp;   // the preset buffer's bias comes with en
endmodule
