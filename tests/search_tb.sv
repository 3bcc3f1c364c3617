// Calibration search against a behavioural comparator
`timescale 1ns / 1ps

module search_tb;

  localparam real CAL_STEP_UV = 500.0;
  localparam real LSB_UV      = 100.0;
  localparam int  MAX_CONVERSIONS = 32;
  localparam int  CAL_CONVERSIONS = 28;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       dout = 1'b0;
  logic       cal_bypass = 1'b0;
  logic [5:0] code_in = 6'd0;

  logic [3:0] stage_reset, stage_precharge, stage_release, stage_freeze;
  logic [2:0] stage_short;
  logic       strobe, input_hold, trim_step, half, cal_busy, cal_done;
  logic [5:0] trim;

  column_logic dut (.*);

  always #125 clk = !clk;

  // Count conversions from reset release, each starting with the strobe at half-tick 0
  int conversions;
  always @(posedge strobe) if (rst_n) conversions++;

  // Behavioural column
  // The trim and the step land at the rising trim step, and the latch decides at the rising strobe.
  // The trip is the least step that reads 1, so a step equal to it reads 1.
  real offset_uv;
  real trip_at_step;
  bit  decision;

  function automatic real trip_uv(input logic [5:0] code, input logic half_lsb);
    return offset_uv + (real'(code) - 32.0) * LSB_UV + (half_lsb ? LSB_UV / 2.0 : 0.0);
  endfunction

  // Votes lost to noise: conversions in [lost_first, lost_last] read 0
  int lost_first = -1;
  int lost_last  = -1;

  always @(posedge trim_step) begin
    trip_at_step = trip_uv(trim, half);
    decision = CAL_STEP_UV >= trip_at_step;
    if (conversions - 1 >= lost_first && conversions - 1 <= lost_last) decision = 1'b0;
  end

  always @(posedge strobe) dout <= decision;

  int passed = 0;
  int failed = 0;

  task automatic run_case(input real offset, input int expected = -1);
    real trip;
    offset_uv   = offset;
    decision    = 1'b0;
    conversions = 0;
    rst_n = 1'b0;
    repeat (4) @(posedge clk);
    #40 rst_n = 1'b1;

    while (!cal_done && conversions <= MAX_CONVERSIONS) @(posedge clk);
    trip = trip_uv(trim, 1'b0);
    if (cal_done && conversions == CAL_CONVERSIONS && trim > 6'd0 && trim < 6'd63
        && trip > 400.0 && trip <= 500.0 && half && (expected < 0 || trim == expected)) begin
      passed++;
      $display("search offset %7.1f uV: code %0d, trip %6.1f uV, %0d conversions: pass",
               offset, trim, trip, conversions);
    end else begin
      failed++;
      $display("search offset %7.1f uV: code %0d, trip %6.1f uV, %0d conversions, done %0b: FAIL",
               offset, trim, trip, conversions, cal_done);
    end
  endtask

  initial begin
    $display("search: behavioural comparator, trip = offset + (code - 32) x 100 uV");

    // Offsets at the specification's limits, zero, and the ends of the trim range
    run_case(-1900.0);
    run_case(0.0);
    run_case(1900.0);
    run_case(-2550.0);
    run_case(3550.0);
    run_case(-1.0);
    run_case(437.0);
    run_case(1899.5);

    // Lose the votes of the last trial, then of the trial of the final code itself
    lost_first = 20;
    lost_last  = 22;
    run_case(0.0, 37);
    lost_first = 12;
    lost_last  = 14;
    run_case(50.0, 36);
    lost_first = -1;
    lost_last  = -1;

    // Bypass loads the code without a search
    cal_bypass = 1'b1;
    code_in = 6'd17;
    rst_n = 1'b0;
    repeat (4) @(posedge clk);
    rst_n = 1'b1;
    repeat (80) @(posedge clk);
    if (trim == 6'd17 && cal_done && !cal_busy && !half) begin
      passed++;
      $display("bypass code 17: pass");
    end else begin
      failed++;
      $display("bypass code 17: trim %0d done %0b busy %0b half %0b: FAIL", trim, cal_done, cal_busy, half);
    end

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
