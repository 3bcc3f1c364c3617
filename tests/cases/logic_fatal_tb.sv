// Bench that stops with a fatal error after its count
module logic_fatal_tb;
  initial begin
    $display("failures = 0");
    $fatal(1, "stopped");
  end
endmodule
