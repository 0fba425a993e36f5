module cmu_pcount (
  input  logic       pclk,
  input  logic       rst_n,
  input  logic       req,
  output logic       ack,
  output logic [7:0] count
);
  logic req_s;

  cmu_sync u_req (.clk(pclk), .rst_n(rst_n), .d(req), .q(req_s));

  // ack is req one pclk later: when it falls the count has stopped
  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      ack   <= 1'b0;
      count <= 8'd0;
    end else begin
      ack <= req_s;
      if (req_s && !ack)
        count <= 8'd1;
      else if (req_s && count != 8'hff)
        count <= count + 8'd1;
    end
endmodule
