module cmu_pcount (
  input  logic       pclk,
  input  logic       rst_n,
  input  logic       req,
  output logic       ack,
  output logic [7:0] count
);
  logic req_s, req_d;

  cmu_sync u_req (.clk(pclk), .rst_n(rst_n), .d(req), .q(req_s));

  // the count's last change is on the pclk edge where ack falls: the reference side's
  // two-flop synchroniser then holds it still for a reference cycle before it is read
  assign ack = req_s;

  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      req_d <= 1'b0;
      count <= 8'd0;
    end else begin
      req_d <= req_s;
      if (req_s && !req_d)
        count <= 8'd1;
      else if (req_s && count != 8'hff)
        count <= count + 8'd1;
    end
endmodule
