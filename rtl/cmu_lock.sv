module cmu_lock (
  input  logic clk,
  input  logic rst_n,
  input  logic pclk,
  input  logic prst_n,
  input  logic en,
  input  logic late_u,
  input  logic early_u,
  input  logic late_l,
  input  logic early_l,
  output logic lock,
  output logic lol_evt,
  output logic lost_p,
  output logic lost_evt
);
  localparam logic [2:0] N_GUARD = 3'd4;
  localparam logic [5:0] N_LOCK  = 6'd32;
  localparam logic [4:0] N_LOL   = 5'd4;
  // no lock this long after the release is a loss of lock too (acquisition takes about 40)
  localparam logic [7:0] N_ACQ   = 8'd255;

  // upper flags change after ref falls: sampled at the rise; lower flags change after ref
  // rises: sampled at the fall, then brought to the rise
  logic fu1, fu2, fl1, fl2, flagged;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      fu1 <= 1'b0;
      fu2 <= 1'b0;
      fl2 <= 1'b0;
    end else begin
      fu1 <= late_u | early_u;
      fu2 <= fu1;
      fl2 <= fl1;
    end

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      fl1 <= 1'b0;
    else
      fl1 <= late_l | early_l;

  assign flagged = fu2 | fl2;

  // ---- lock: 32 clean cycles in a row; loss: 4 flagged cycles in the last 16
  logic [2:0]  guard;
  logic [5:0]  clean;
  logic [15:0] hist;
  logic [4:0]  nflag, nflag_nxt;
  logic [7:0]  acq;

  assign nflag_nxt = nflag + {4'd0, flagged} - {4'd0, hist[15]};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      guard   <= 3'd0;
      clean   <= 6'd0;
      hist    <= 16'd0;
      nflag   <= 5'd0;
      acq     <= 8'd0;
      lock    <= 1'b0;
      lol_evt <= 1'b0;
    end else begin
      lol_evt <= 1'b0;
      // a stopped reference froze the loop: acquire again
      if (!en || lost_evt) begin
        guard <= 3'd0;
        clean <= 6'd0;
        hist  <= 16'd0;
        nflag <= 5'd0;
        acq   <= 8'd0;
        lock  <= 1'b0;
      end else if (guard != N_GUARD)
        // the first compared runs have not reached the flags yet
        guard <= guard + 3'd1;
      else if (!lock) begin
        acq <= acq + 8'd1;
        if (acq == N_ACQ) begin
          clean   <= 6'd0;
          acq     <= 8'd0;
          lol_evt <= 1'b1;
        end else if (flagged)
          clean <= 6'd0;
        else if (clean == N_LOCK - 6'd1) begin
          clean <= 6'd0;
          acq   <= 8'd0;
          lock  <= 1'b1;
        end else
          clean <= clean + 6'd1;
      end else if (nflag_nxt >= N_LOL) begin
        lock    <= 1'b0;
        lol_evt <= 1'b1;
        hist    <= 16'd0;
        nflag   <= 5'd0;
      end else begin
        hist  <= {hist[14:0], flagged};
        nflag <= nflag_nxt;
      end
    end

  // ---- watchdog: a pclk-clocked check that the reference still toggles
  logic ref_tog, lost_s, lost_sd;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ref_tog <= 1'b0;
      lost_sd <= 1'b0;
      lost_evt <= 1'b0;
    end else begin
      ref_tog  <= ~ref_tog;
      lost_sd  <= lost_s;
      lost_evt <= lost_s & ~lost_sd;
    end

  cmu_sync u_lost (.clk(clk), .rst_n(rst_n), .d(lost_p), .q(lost_s));
  cmu_wdog u_wd (.pclk(pclk), .rst_n(prst_n), .ref_tog(ref_tog), .clr(lost_sd), .lost(lost_p));
endmodule
