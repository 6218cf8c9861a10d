module sel_register (
    input  logic       clk,
    input  logic       reset,
    input  logic       write,
    input  logic [1:0] select,
    output logic [3:0] en,
    output logic [3:0] enb
);

  logic [1:0] code;

  always_ff @(posedge clk) begin
    if (reset)
      code <= 2'd0;
    else if (write)
      code <= select;
  end

  sel_decoder decoder (
      .s0 (code[0]),
      .s1 (code[1]),
      .en (en),
      .enb(enb)
  );

endmodule
