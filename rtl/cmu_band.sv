module cmu_band (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pclk,
  input  logic       prst_n,
  input  logic       en,
  input  logic       force_en,
  input  logic [2:0] force_band,
  input  logic       trim_fin,
  output logic [2:0] band,
  output logic       prelo,
  output logic       prehi,
  output logic       done,
  output logic       fail,
  output logic [7:0] count
);
  // target counts: pclk = ckout / 16 equals the reference at 16x
  localparam logic [7:0] N_SAR = 8'd16;
  localparam logic [7:0] N_BR  = 8'd32;

  typedef enum logic [2:0] {B_IDLE, B_SET, B_CNT, B_DONE} bst_t;
  typedef enum logic [1:0] {K_SAR, K_LO, K_HI, K_END} kind_t;

  bst_t       st;
  kind_t      kind;
  logic [1:0] bitn;
  logic [1:0] settle;
  logic [7:0] n_lo;
  logic       top_start;

  // ---- count engine: req high for N reference cycles, pclk edges counted in pclk's domain
  logic       req, ack, ack_s, seen, c_wait, go, got, cdone;
  logic [4:0] win, wt;
  logic [7:0] pcount, val;

  cmu_pcount u_pc  (.pclk(pclk), .rst_n(prst_n), .req(req), .ack(ack), .count(pcount));
  cmu_sync   u_ack (.clk(clk), .rst_n(rst_n), .d(ack), .q(ack_s));

  assign go    = (st == B_SET) && (settle == 2'd0) && !req && !c_wait;
  // pcount is used only once ack has come back low: it has then been still for a cycle;
  // no ack, or one that never falls, reads as no pclk edges
  assign got   = c_wait && seen && !ack_s;
  assign cdone = got || (c_wait && wt == 5'd0);
  assign val   = got ? pcount : 8'd0;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      req    <= 1'b0;
      seen   <= 1'b0;
      c_wait <= 1'b0;
      win    <= 5'd0;
      wt     <= 5'd0;
      count  <= 8'd0;
    end else if (req) begin
      seen <= seen | ack_s;
      if (win == 5'd0) begin
        req    <= 1'b0;
        c_wait <= 1'b1;
        wt     <= 5'd31;
      end else
        win <= win - 5'd1;
    end else if (c_wait) begin
      seen <= seen | ack_s;
      wt   <= wt - 5'd1;
      if (cdone) begin
        c_wait <= 1'b0;
        count  <= val;
      end
    end else if (go) begin
      req  <= 1'b1;
      seen <= 1'b0;
      win  <= (kind == K_SAR) ? N_SAR[4:0] - 5'd1 : N_BR[4:0] - 5'd1;
    end

  // ---- decisions
  logic [2:0] sar_dec, sar_lo;
  logic       hi_nearer;
  logic [2:0] ch;
  logic [7:0] n_ch;

  // nearer in frequency ratio, as the loop tunes ln T: with n_lo < 32 < n_hi the upper band
  // is nearer when n_hi / 32 < 32 / n_lo
  assign hi_nearer = (n_lo < N_BR) && (13'(n_lo[4:0]) * 13'(val) <= 13'd1024);

  always_comb begin
    sar_dec = band;
    if (val >= N_SAR)
      sar_dec[bitn] = 1'b0;
    sar_lo    = (sar_dec == 3'd7) ? 3'd6 : sar_dec;
    ch        = hi_nearer ? band : band - 3'd1;
    n_ch      = hi_nearer ? val : n_lo;
  end

  // ---- search: 3-step SAR at vmid, both brackets, end band at the end of its span
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st     <= B_IDLE;
      kind   <= K_SAR;
      bitn   <= 2'd2;
      settle <= 2'd0;
      n_lo   <= 8'd0;
      band      <= 3'd4;
      prelo     <= 1'b0;
      prehi     <= 1'b0;
      top_start <= 1'b0;
      done      <= 1'b0;
      fail      <= 1'b0;
    end else if (!en) begin
      st   <= B_IDLE;
      done <= 1'b0;
      // A half started over 1/16 slow loses its 8th edge and the detector holds UP to the
      // next start, a kick of C_ref V_ref / 2C (0.2 V): from vmid, past vhi. The top band
      // starts at vhi, on its fast side, where the error stays linear.
      if (trim_fin)
        prehi <= top_start;
    end else
      case (st)
        B_IDLE: begin
          fail      <= 1'b0;
          prelo     <= 1'b0;
          prehi     <= 1'b0;
          top_start <= 1'b0;
          if (force_en) begin
            band <= force_band;
            done <= 1'b1;
            st   <= B_DONE;
          end else begin
            band   <= 3'd4;
            bitn   <= 2'd2;
            kind   <= K_SAR;
            settle <= 2'd0;
            st     <= B_SET;
          end
        end
        B_SET:
          if (settle != 2'd0)
            settle <= settle - 2'd1;
          else if (go)
            st <= B_CNT;
        B_CNT:
          if (cdone)
            case (kind)
              K_SAR:
                if (bitn != 2'd0) begin
                  band <= sar_dec | (3'd1 << (bitn - 2'd1));
                  bitn <= bitn - 2'd1;
                  st   <= B_SET;
                end else begin
                  band <= sar_lo;
                  kind <= K_LO;
                  st   <= B_SET;
                end
              K_LO: begin
                n_lo <= val;
                band <= band + 3'd1;
                kind <= K_HI;
                st   <= B_SET;
              end
              K_HI:
                if (ch == 3'd7 && n_ch < N_BR) begin
                  band   <= 3'd7;
                  prehi  <= 1'b1;
                  kind   <= K_END;
                  settle <= 2'd3;
                  st     <= B_SET;
                end else if (ch == 3'd0 && n_ch > N_BR) begin
                  band   <= 3'd0;
                  prelo  <= 1'b1;
                  kind   <= K_END;
                  settle <= 2'd3;
                  st     <= B_SET;
                end else begin
                  band <= ch;
                  done <= 1'b1;
                  st   <= B_DONE;
                end
              default: begin
                // end band at the end of its span: still on the wrong side is out of reach
                if (prehi ? (val < N_BR) : (val > N_BR))
                  fail <= 1'b1;
                else begin
                  prelo     <= 1'b0;
                  prehi     <= 1'b0;
                  top_start <= prehi;
                end
                done <= 1'b1;
                st   <= B_DONE;
              end
            endcase
        default: ;
      endcase
endmodule
