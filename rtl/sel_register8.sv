module sel_register8 (
    input  logic       clk,
    input  logic       reset,
    input  logic       write,
    input  logic [2:0] select,
    output logic [2:0] sel
);

  // sel leaves straight from the flip-flops for the codec's level shifters
  always_ff @(posedge clk) begin
    if (reset)
      sel <= 3'd0;
    else if (write)
      sel <= select;
  end

endmodule
