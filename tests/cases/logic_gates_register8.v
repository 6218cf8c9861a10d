// a hand-written gate netlist of the eight-input select register in the kit's cells, with the ports that the flow writes
module sel_register8 (clk,
    reset,
    write,
    sel,
    select);
 input clk;
 input reset;
 input write;
 output [2:0] sel;
 input [2:0] select;
 wire held0;
 wire held1;
 wire held2;
 wire next0;
 wire next1;
 wire next2;

 sg13g2_mux2_1 hold0 (.X(held0), .A0(sel[0]), .A1(select[0]), .S(write));
 sg13g2_mux2_1 hold1 (.X(held1), .A0(sel[1]), .A1(select[1]), .S(write));
 sg13g2_mux2_1 hold2 (.X(held2), .A0(sel[2]), .A1(select[2]), .S(write));
 sg13g2_nor2b_1 clear0 (.Y(next0), .A(reset), .B_N(held0));
 sg13g2_nor2b_1 clear1 (.Y(next1), .A(reset), .B_N(held1));
 sg13g2_nor2b_1 clear2 (.Y(next2), .A(reset), .B_N(held2));
 sg13g2_dfrbpq_1 state0 (.Q(sel[0]), .CLK(clk), .D(next0), .RESET_B(1'b1));
 sg13g2_dfrbpq_1 state1 (.Q(sel[1]), .CLK(clk), .D(next1), .RESET_B(1'b1));
 sg13g2_dfrbpq_1 state2 (.Q(sel[2]), .CLK(clk), .D(next2), .RESET_B(1'b1));
endmodule
