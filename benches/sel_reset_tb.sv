`timescale 1ns / 1ps

module sel_reset_tb #(
    parameter int BITS = 2
);

  localparam int CHANNELS = 1 << BITS;
  localparam int WIDTH = BITS + 2 * CHANNELS;

  logic                clk = 1'b0;
  logic                reset;
  logic                write;
  logic [BITS-1:0]     select;
  logic [BITS-1:0]     sel;
  logic [CHANNELS-1:0] en;
  logic [CHANNELS-1:0] enb;

  int unknown_outputs = 0;
  int checks = 0;

  sel_path #(
      .BITS(BITS)
  ) path (
      .clk   (clk),
      .reset (reset),
      .write (write),
      .select(select),
      .sel   (sel),
      .en    (en),
      .enb   (enb)
  );

  always #10 clk = ~clk;

  // an X or a wrong value counts once for each bit of the state, en and enb
  task automatic check(input string step);
    logic [WIDTH-1:0] seen;
    logic [WIDTH-1:0] expected;
    int bad;
    seen = {sel, en, enb};
    expected = {{BITS{1'b0}}, CHANNELS'(1), ~CHANNELS'(1)};
    bad = 0;
    for (int i = 0; i < WIDTH; i++) if (seen[i] !== expected[i]) bad++;
    checks++;
    unknown_outputs += bad;
    if (bad > 0)
      $display("FAIL %s: state %b en %b enb %b, expected state 0 en %b enb %b", step, sel, en, enb,
               CHANNELS'(1), ~CHANNELS'(1));
  endtask

  // from power-up with nothing written, then reset against a write of the last channel
  initial begin
    reset  = 1'b0;
    write  = 1'b0;
    select = 'x;
    @(posedge clk);
    #5;
    reset = 1'b1;
    @(posedge clk);
    #2;
    check("reset from unknown state");

    #3;
    reset = 1'b0;
    @(posedge clk);
    #2;
    check("reset released");

    #3;
    write  = 1'b1;
    select = '1;
    @(posedge clk);
    #5;
    reset = 1'b1;
    @(posedge clk);
    #2;
    check("reset while writing the last channel");

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    #100us;
    $display("timeout");
    $fatal(1);
  end

endmodule
