module cmu_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       restart,
  input  logic       auto_recal,
  input  logic       band_done,
  input  logic       band_fail,
  input  logic       trim_done,
  input  logic       trim_pre_nxt,
  input  logic       lol_evt,
  input  logic       lost_evt,
  output logic       ldo_en,
  output logic       frun,
  output logic       preset,
  output logic       cpen,
  output logic       band_en,
  output logic       trim_en,
  output logic       lock_en,
  output logic [2:0] phase
);
  localparam logic [4:0] N_LDO = 5'd31;

  typedef enum logic [2:0] {
    P_RST, P_LDO, P_BAND, P_TRIM, P_LOCK, P_RUN, P_FAIL, P_AGAIN
  } ph_t;

  ph_t        ph, nxt;
  logic [4:0] tmr;
  logic       redo_cal, redo_run;

  assign phase = ph;

  // a lost reference spoils a calibration under way; in lock it, or a loss of lock, starts
  // a new one only with auto-recalibration set. Without, a lost reference releases the loop
  // again from preset: with no reference edges the detectors held the pumps on, so vctrl
  // went to a rail
  assign redo_cal = restart || lost_evt;
  assign redo_run = restart || ((lol_evt || lost_evt) && auto_recal);

  always_comb begin
    nxt = ph;
    case (ph)
      P_RST:
        nxt = P_LDO;
      P_LDO:
        if (tmr == 5'd0) nxt = P_BAND;
      P_BAND:
        if (redo_cal)       nxt = P_AGAIN;
        else if (band_done && band_fail)
          nxt = P_FAIL;
        else if (band_done)
          nxt = P_TRIM;
      P_TRIM:
        if (redo_cal)       nxt = P_AGAIN;
        else if (trim_done) nxt = P_LOCK;
      P_LOCK, P_RUN:
        if (redo_run)      nxt = P_AGAIN;
        else if (lost_evt) nxt = P_LOCK;
        else               nxt = P_RUN;
      P_FAIL:
        if (redo_cal) nxt = P_AGAIN;
      default:
        nxt = P_BAND;
    endcase
  end

  // Every control to the analog top is a flop, so it changes just after a reference rise:
  // preset, frun and cal are released while ref is high, the lower half's first compared
  // run starts whole at the next fall, and the upper half's detector waits for its own g
  // rise (the arming block's clr). frun stays low while the regulator starts, so the halves
  // restart at reference edges: a half whose g was high since power-up might not start.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ph      <= P_RST;
      tmr     <= N_LDO;
      ldo_en  <= 1'b0;
      frun    <= 1'b0;
      preset  <= 1'b1;
      cpen    <= 1'b0;
      band_en <= 1'b0;
      trim_en <= 1'b0;
      lock_en <= 1'b0;
    end else begin
      ph      <= nxt;
      ldo_en  <= 1'b1;
      tmr     <= (ph == P_LDO && tmr != 5'd0) ? tmr - 5'd1 : tmr;
      frun    <= (nxt == P_BAND || nxt == P_FAIL || nxt == P_AGAIN);
      cpen    <= 1'b1;      // the preset buffer takes its bias from the pump's reference
      preset  <= (nxt == P_TRIM) ? trim_pre_nxt : (nxt != P_RUN);
      band_en <= (nxt == P_BAND) || (nxt == P_FAIL);
      trim_en <= (nxt == P_TRIM);
      lock_en <= (nxt == P_RUN);
    end
endmodule
