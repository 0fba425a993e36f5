module cmu_trim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       force_en,
  input  logic [4:0] force_u,
  input  logic [4:0] force_l,
  input  logic       cmp_u,
  input  logic       cmp_l,
  output logic [4:0] trim_u,
  output logic [4:0] trim_l,
  output logic       cal,
  output logic       cmpclk,
  output logic       pre_nxt,
  output logic       fin_nxt,
  output logic       done
);
  // 32 comparisons of each half between release and strobe; the lower half is first
  // compared one cycle after the release, the upper half one and a half
  localparam logic [5:0] N_PUMP = 6'd33;

  typedef enum logic [2:0] {T_IDLE, T_PRE, T_PUMP, T_STB, T_FIN, T_DONE} tst_t;

  tst_t       st, nxt;
  logic [2:0] bitn;
  logic [5:0] cnt;

  always_comb begin
    nxt = st;
    if (!en)
      nxt = T_IDLE;
    else
      case (st)
        T_IDLE:
          if (force_en) nxt = T_FIN;
          else          nxt = T_PRE;
        T_PRE:
          nxt = T_PUMP;
        T_PUMP:
          if (cnt == 6'd0) nxt = T_STB;
        T_STB:
          if (bitn == 3'd0) nxt = T_FIN;
          else              nxt = T_PRE;
        default:
          nxt = T_DONE;
      endcase
  end

  // the sequencer registers preset from this: held in every state but the pumping ones
  assign pre_nxt = (nxt != T_PUMP) && (nxt != T_STB);
  // the last strobe is read: the preset may move to the loop's start level
  assign fin_nxt = (nxt == T_FIN);

  // cmp_u/cmp_l were strobed by our own cmpclk a cycle before they are read
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st     <= T_IDLE;
      bitn   <= 3'd4;
      cnt    <= 6'd0;
      trim_u <= 5'd16;
      trim_l <= 5'd16;
      cal    <= 1'b0;
      cmpclk <= 1'b0;
      done   <= 1'b0;
    end else begin
      st     <= nxt;
      cmpclk <= (nxt == T_STB);
      done   <= (nxt == T_DONE);
      case (st)
        T_IDLE:
          if (en) begin
            if (force_en) begin
              trim_u <= force_u;
              trim_l <= force_l;
            end else begin
              trim_u <= 5'b10000;
              trim_l <= 5'b10000;
              bitn   <= 3'd4;
              cal    <= 1'b1;
            end
          end else
            cal <= 1'b0;
        T_PRE:
          cnt <= N_PUMP - 6'd1;
        T_PUMP:
          cnt <= cnt - 6'd1;
        T_STB: begin
          // vctrl above vmid: net up charge, the ref side is early, keep the bit
          trim_u[bitn] <= cmp_u;
          trim_l[bitn] <= cmp_l;
          if (bitn != 3'd0) begin
            trim_u[bitn - 3'd1] <= 1'b1;
            trim_l[bitn - 3'd1] <= 1'b1;
            bitn <= bitn - 3'd1;
          end
        end
        T_FIN:
          cal <= 1'b0;
        default: ;
      endcase
      if (!en)
        cal <= 1'b0;
    end
endmodule
