`timescale 1ps/1fs
// preset level: vhi if prehi, else vlo if prelo, else vmid
module vpsel (input real vlo, vmid, vhi, input logic prelo, prehi, output real vp);
  always @* vp = prehi ? vhi : (prelo ? vlo : vmid);
endmodule
