`timescale 1ns / 1ps

module sel_logic_tb #(
    parameter int BITS = 2
);

  localparam int CHANNELS = 1 << BITS;

  logic                clk = 1'b0;
  logic                reset;
  logic                write;
  logic [BITS-1:0]     select;
  logic [BITS-1:0]     sel;
  logic [CHANNELS-1:0] en;
  logic [CHANNELS-1:0] enb;

  int failures = 0;
  int checks = 0;
  logic [BITS-1:0] current = '0;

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

  task automatic check(input logic [BITS-1:0] code, input string step);
    logic [CHANNELS-1:0] expected;
    expected = 1 << code;
    checks++;
    if (en !== expected || enb !== ~expected) begin
      failures++;
      $display("FAIL %s: code %0d gives en %b enb %b, expected en %b enb %b", step, code, en, enb,
               expected, ~expected);
    end
  endtask

  // inputs move a quarter cycle after the rising edge, and the enables must hold until the next one
  task automatic load(input logic [BITS-1:0] code, input logic [BITS-1:0] previous, input string step);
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
    select = '0;
    @(posedge clk);
    #5;
    reset = 1'b0;

    for (int from = 0; from < CHANNELS; from++) begin
      for (int to = 0; to < CHANNELS; to++) begin
        load(from[BITS-1:0], current, $sformatf("load %0d", from));
        current = from[BITS-1:0];
        load(to[BITS-1:0], current, $sformatf("%0d to %0d", from, to));
        current = to[BITS-1:0];
      end
    end

    for (int code = 0; code < CHANNELS; code++) begin
      @(posedge clk);
      #5;
      select = code[BITS-1:0];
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
