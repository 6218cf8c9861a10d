module sel_decoder (
    input  logic       s0,
    input  logic       s1,
    output logic [3:0] en,
    output logic [3:0] enb
);

  logic [1:0] code;

  assign code = {s1, s0};

  // the transistor decoder adds break before make, which settles within 30 ns, and the model gives the settled outputs
  always_comb begin
    en = 4'b0000;
    en[code] = 1'b1;
  end

  assign enb = ~en;

endmodule
