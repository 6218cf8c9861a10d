`timescale 1ns / 1ps

// the select register and the transistor decoder's settled outputs, of four or eight inputs
module sel_path #(
    parameter int BITS = 2
) (
    input  logic                   clk,
    input  logic                   reset,
    input  logic                   write,
    input  logic [BITS-1:0]        select,
    output logic [BITS-1:0]        sel,
    output logic [(1 << BITS)-1:0] en,
    output logic [(1 << BITS)-1:0] enb
);

  if (BITS == 3) begin : eight
    sel_register8 dut (
        .clk   (clk),
        .reset (reset),
        .write (write),
        .select(select),
        .sel   (sel)
    );
    sel_decoder8 decoder (
        .s0 (sel[0]),
        .s1 (sel[1]),
        .s2 (sel[2]),
        .en (en),
        .enb(enb)
    );
  end else begin : four
    sel_register dut (
        .clk   (clk),
        .reset (reset),
        .write (write),
        .select(select),
        .sel   (sel)
    );
    sel_decoder decoder (
        .s0 (sel[0]),
        .s1 (sel[1]),
        .en (en),
        .enb(enb)
    );
  end

endmodule
