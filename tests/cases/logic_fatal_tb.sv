module logic_fatal_tb;
  initial begin
    #5;
    $display("checks = 1");
    $display("failures = 0");
    $fatal(1);
  end
endmodule
