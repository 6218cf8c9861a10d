`timescale 1ns / 1ps

module sel_logic_tb;

  logic       clk = 1'b0;
  logic       reset;
  logic       write;
  logic [1:0] select;
  logic [1:0] sel;
  logic [3:0] en;
  logic [3:0] enb;

  int failures = 0;
  int checks = 0;
  logic [1:0] current = 2'd0;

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

  task automatic check(input logic [1:0] code, input string step);
    logic [3:0] expected;
    expected = 4'b0001 << code;
    checks++;
    if (en !== expected || enb !== ~expected) begin
      failures++;
      $display("FAIL %s: code %0d gives en %b enb %b, expected en %b enb %b", step, code, en, enb,
               expected, ~expected);
    end
  endtask

  // inputs move a quarter cycle after the rising edge, and the enables must hold until the next one
  task automatic load(input logic [1:0] code, input logic [1:0] previous, input string step);
    @(posedge clk);
    #5;
    write  = 1'b1;
    select = code;
    @(negedge clk);
    #2;
    check(previous, {step, ", before the edge"});
    @(posedge clk);
    #2;
    check(code, step);
    #3;
    write  = 1'b0;
    select = ~code;
  endtask

  // every from-to pair, then a held code against a changing select
  initial begin
    reset  = 1'b1;
    write  = 1'b0;
    select = 2'd0;
    @(posedge clk);
    #5;
    reset = 1'b0;

    for (int from = 0; from < 4; from++) begin
      for (int to = 0; to < 4; to++) begin
        load(from[1:0], current, $sformatf("load %0d", from));
        current = from[1:0];
        load(to[1:0], current, $sformatf("%0d to %0d", from, to));
        current = to[1:0];
      end
    end

    for (int code = 0; code < 4; code++) begin
      @(posedge clk);
      #5;
      select = code[1:0];
      @(posedge clk);
      #2;
      check(current, $sformatf("hold with select %0d", code));
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #100us;
    $display("timeout");
    $fatal(1);
  end

endmodule
