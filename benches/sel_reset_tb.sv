`timescale 1ns / 1ps

module sel_reset_tb;

  logic       clk = 1'b0;
  logic       reset;
  logic       write;
  logic [1:0] select;
  logic [1:0] sel;
  logic [3:0] en;
  logic [3:0] enb;

  int unknown_outputs = 0;
  int checks = 0;

  sel_register dut (
      .clk   (clk),
      .reset (reset),
      .write (write),
      .select(select),
      .sel   (sel)
  );

  // the transistor decoder's settled outputs
  sel_decoder decoder (
      .s0 (sel[0]),
      .s1 (sel[1]),
      .en (en),
      .enb(enb)
  );

  always #10 clk = ~clk;

  // an X or a wrong value counts once for each bit of the state, en and enb
  task automatic check(input string step);
    logic [9:0] seen;
    logic [9:0] expected;
    int bad;
    seen = {sel, en, enb};
    expected = {2'b00, 4'b0001, 4'b1110};
    bad = 0;
    for (int i = 0; i < 10; i++) if (seen[i] !== expected[i]) bad++;
    checks++;
    unknown_outputs += bad;
    if (bad > 0)
      $display("FAIL %s: state %b en %b enb %b, expected state 00 en 0001 enb 1110", step, sel,
               en, enb);
  endtask

  // from power-up with nothing written, then reset against a write of channel 3
  initial begin
    reset  = 1'b0;
    write  = 1'b0;
    select = 2'bxx;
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
    select = 2'd3;
    @(posedge clk);
    #5;
    reset = 1'b1;
    @(posedge clk);
    #2;
    check("reset while writing channel 3");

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
