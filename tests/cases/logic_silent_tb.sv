// Bench that prints no count
module logic_silent_tb;
  initial begin
    $display("bench ran");
    $finish;
  end
endmodule
