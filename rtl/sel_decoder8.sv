module sel_decoder8 (
    input  logic       s0,
    input  logic       s1,
    input  logic       s2,
    output logic [7:0] en,
    output logic [7:0] enb
);

  // the transistor decoder adds break before make, which settles within 30 ns, and the model gives the settled outputs
  // written as gates so that an unknown select bit gives unknown enables rather than all channels off
  assign en[0] = ~s2 & ~s1 & ~s0;
  assign en[1] = ~s2 & ~s1 & s0;
  assign en[2] = ~s2 & s1 & ~s0;
  assign en[3] = ~s2 & s1 & s0;
  assign en[4] = s2 & ~s1 & ~s0;
  assign en[5] = s2 & ~s1 & s0;
  assign en[6] = s2 & s1 & ~s0;
  assign en[7] = s2 & s1 & s0;

  assign enb = ~en;

endmodule
