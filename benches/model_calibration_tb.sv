// Column model calibration
`timescale 1ns / 1ps

module model_calibration_tb;

  localparam real CAL_STEP_V      = 500e-6;
  localparam int  RESET_CYCLES    = 80;
  localparam int  MAX_CONVERSIONS = 40;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       dout, cal_busy, cal_done;
  logic [5:0] trim;
  real        column_fall_v;

  column_model model (.clk, .rst_n, .cal_bypass(1'b0), .code_in(6'd0), .column_fall_v, .dout, .trim,
                      .cal_busy, .cal_done);

  always #125 clk = !clk;

  // Apply the calibration step while the search runs
  always @* column_fall_v = cal_busy ? CAL_STEP_V : 0.0;

  // Count conversions from reset release
  int conversions = 0;
  always @(posedge model.strobe) if (rst_n) conversions++;

  // Release after 20 us and wait for the search to end
  initial begin
    repeat (RESET_CYCLES) @(posedge clk);
    #40 rst_n = 1'b1;
    fork
      @(posedge cal_done);
      wait (conversions > MAX_CONVERSIONS);
    join_any
    disable fork;
    if (cal_done !== 1'b1) $fatal(1, "calibration not done after %0d conversions", MAX_CONVERSIONS);

    // Let the model report its result, then report the bypass trip of the same code
    #10;
    $display("calibration conversions %0d", conversions);
    $display("bypass_trip_uv = %.3f", 1e6 * model.trip_point(trim, 1'b0));
    $finish;
  end

endmodule
