module cmu_regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  output logic       restart,
  output logic       auto_recal,
  output logic       band_force,
  output logic       trim_force,
  output logic [2:0] band_val,
  output logic [4:0] trim_u_val,
  output logic [4:0] trim_l_val,
  input  logic [2:0] band,
  input  logic [4:0] trim_u,
  input  logic [4:0] trim_l,
  input  logic       lock,
  input  logic       lol_evt,
  input  logic       lost_evt,
  input  logic       cal_fail,
  input  logic [2:0] phase,
  input  logic [7:0] count,
  output logic       lol
);
  localparam logic [3:0] A_CTRL   = 4'h0;
  localparam logic [3:0] A_BAND   = 4'h1;
  localparam logic [3:0] A_TRIM_U = 4'h2;
  localparam logic [3:0] A_TRIM_L = 4'h3;
  localparam logic [3:0] A_STATUS = 4'h4;
  localparam logic [3:0] A_COUNT  = 4'h5;
  localparam logic [3:0] A_ID     = 4'h6;
  localparam logic [7:0] ID       = 8'h16;

  logic       lol_sticky, lost_sticky;
  logic [7:0] rd_nxt;

  assign lol = lol_sticky;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      restart    <= 1'b0;
      auto_recal <= 1'b1;
      band_force <= 1'b0;
      trim_force <= 1'b0;
      band_val   <= 3'd4;
      trim_u_val <= 5'd16;
      trim_l_val <= 5'd16;
      lol_sticky  <= 1'b0;
      lost_sticky <= 1'b0;
      rdata       <= 8'd0;
    end else begin
      restart <= we && addr == A_CTRL && wdata[0];
      if (we && addr == A_CTRL) begin
        auto_recal <= wdata[1];
        band_force <= wdata[2];
        trim_force <= wdata[3];
      end
      if (we && addr == A_BAND)
        band_val <= wdata[2:0];
      if (we && addr == A_TRIM_U)
        trim_u_val <= wdata[4:0];
      if (we && addr == A_TRIM_L)
        trim_l_val <= wdata[4:0];
      // sticky until written 1; a new event wins over the clear
      if (lol_evt || lost_evt)
        lol_sticky <= 1'b1;
      else if (we && addr == A_STATUS && wdata[1])
        lol_sticky <= 1'b0;
      if (lost_evt)
        lost_sticky <= 1'b1;
      else if (we && addr == A_STATUS && wdata[3])
        lost_sticky <= 1'b0;
      rdata <= rd_nxt;
    end

  always_comb
    case (addr)
      A_CTRL:   rd_nxt = {4'd0, trim_force, band_force, auto_recal, 1'b0};
      A_BAND:   rd_nxt = {5'd0, band};
      A_TRIM_U: rd_nxt = {3'd0, trim_u};
      A_TRIM_L: rd_nxt = {3'd0, trim_l};
      A_STATUS: rd_nxt = {1'b0, phase, lost_sticky, cal_fail, lol_sticky, lock};
      A_COUNT:  rd_nxt = count;
      A_ID:     rd_nxt = ID;
      default:  rd_nxt = 8'd0;
    endcase
endmodule
