module cmu_ctrl (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       pclk,
  input  logic       late_u,
  input  logic       early_u,
  input  logic       late_l,
  input  logic       early_l,
  input  logic       cmp_u,
  input  logic       cmp_l,
  output logic       frun,
  output logic       cpen,
  output logic       preset,
  output logic       prelo,
  output logic       prehi,
  output logic       cal,
  output logic       cmpclk,
  output logic       ldo_en,
  output logic [2:0] band,
  output logic [4:0] trim_u,
  output logic [4:0] trim_l,
  output logic       lock,
  output logic       lol,
  output logic       cal_fail,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata
);
  logic       rst_r_n, rst_p_n;
  logic       restart, auto_recal, band_force, trim_force;
  logic [2:0] band_val, phase;
  logic [4:0] trim_u_val, trim_l_val;
  logic       band_en, band_done, trim_en, trim_done, trim_pre_nxt, trim_fin, lock_en;
  logic       lock_r, lol_evt, lost_p, lost_evt, lol_r;
  logic [7:0] count;

  cmu_rsync u_rs_ref (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(rst_r_n));
  cmu_rsync u_rs_p   (.clk(pclk),    .rst_n(rst_n), .rst_sync_n(rst_p_n));

  cmu_seq u_seq (
    .clk(ref_clk), .rst_n(rst_r_n), .restart(restart), .auto_recal(auto_recal),
    .band_done(band_done), .band_fail(cal_fail), .trim_done(trim_done),
    .trim_pre_nxt(trim_pre_nxt), .lol_evt(lol_evt), .lost_evt(lost_evt),
    .ldo_en(ldo_en), .frun(frun), .preset(preset), .cpen(cpen),
    .band_en(band_en), .trim_en(trim_en), .lock_en(lock_en), .phase(phase));

  cmu_band u_band (
    .clk(ref_clk), .rst_n(rst_r_n), .pclk(pclk), .prst_n(rst_p_n), .en(band_en),
    .force_en(band_force), .force_band(band_val), .trim_fin(trim_fin), .band(band),
    .prelo(prelo), .prehi(prehi), .done(band_done), .fail(cal_fail), .count(count));

  cmu_trim u_trim (
    .clk(ref_clk), .rst_n(rst_r_n), .en(trim_en), .force_en(trim_force),
    .force_u(trim_u_val), .force_l(trim_l_val), .cmp_u(cmp_u), .cmp_l(cmp_l),
    .trim_u(trim_u), .trim_l(trim_l), .cal(cal), .cmpclk(cmpclk),
    .pre_nxt(trim_pre_nxt), .fin_nxt(trim_fin), .done(trim_done));

  cmu_lock u_lock (
    .clk(ref_clk), .rst_n(rst_r_n), .pclk(pclk), .prst_n(rst_p_n), .en(lock_en),
    .late_u(late_u), .early_u(early_u), .late_l(late_l), .early_l(early_l),
    .lock(lock_r), .lol_evt(lol_evt), .lost_p(lost_p), .lost_evt(lost_evt));

  cmu_regs u_regs (
    .clk(ref_clk), .rst_n(rst_r_n), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .restart(restart), .auto_recal(auto_recal), .band_force(band_force),
    .trim_force(trim_force), .band_val(band_val), .trim_u_val(trim_u_val),
    .trim_l_val(trim_l_val), .band(band), .trim_u(trim_u), .trim_l(trim_l),
    .lock(lock), .lol_evt(lol_evt), .lost_evt(lost_evt), .cal_fail(cal_fail),
    .phase(phase), .count(count), .lol(lol_r));

  // a stopped reference freezes the reference domain: the pclk-side watchdog drops lock
  // and raises lol on its own until the reference returns
  assign lock = lock_r & ~lost_p;
  assign lol  = lol_r | lost_p;
endmodule
