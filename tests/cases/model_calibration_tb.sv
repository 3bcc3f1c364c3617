// One calibration of the column model with its parameters from plusargs
`timescale 1ns / 1ps

module model_calibration_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       dout, cal_busy, cal_done;
  logic [5:0] trim;
  real        column_fall_v;

  column_model model (.clk, .rst_n, .cal_bypass(1'b0), .code_in(6'd0), .column_fall_v, .dout, .trim,
                      .cal_busy, .cal_done);

  always #125 clk = !clk;
  always @* column_fall_v = cal_busy ? 500e-6 : 0.0;

  // Release after 20 us and stop 40 conversions later
  initial begin
    repeat (80) @(posedge clk);
    #40 rst_n = 1'b1;
    repeat (40 * 8) @(posedge clk);
    $display("cal_done %b", cal_done);
    $finish;
  end

endmodule
