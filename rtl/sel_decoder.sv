module sel_decoder (
    input  logic       s0,
    input  logic       s1,
    output logic [3:0] en,
    output logic [3:0] enb
);

  // the transistor decoder adds break before make, which settles within 30 ns, and the model gives the settled outputs
  // written as gates so that an unknown select bit gives unknown enables rather than all channels off
  assign en[0] = ~s1 & ~s0;
  assign en[1] = ~s1 & s0;
  assign en[2] = s1 & ~s0;
  assign en[3] = s1 & s0;

  assign enb = ~en;

endmodule
