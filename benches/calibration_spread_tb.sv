// Calibration spread of the column model
`timescale 1ns / 1ps

module calibration_spread_tb;

  localparam real CAL_STEP_V   = 500e-6;
  localparam int  RESET_CYCLES = 8;
  localparam int  MAX_CYCLES   = 400;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cal_bypass = 1'b0;
  logic [5:0] code_in = 6'd0;
  logic       dout, cal_busy, cal_done;
  logic [5:0] trim;
  real        column_fall_v = 0.0;

  // The model takes its corner's parameters from plusargs
  column_model model (.*);

  always #125 clk = !clk;

  // Hold the calibration step on the column while the search runs
  always @(negedge clk) column_fall_v = cal_busy ? CAL_STEP_V : 0.0;

  int runs = 1000;
  int cycles;

  initial begin
    void'($value$plusargs("runs=%d", runs));
    $display("calibration_spread: %0d calibrations", runs);
    for (int run = 0; run < runs; run++) begin
      // Reset, then wait for the search to finish
      rst_n = 1'b0;
      repeat (RESET_CYCLES) @(posedge clk);
      rst_n = 1'b1;
      cycles = 0;
      while (!cal_done && cycles < MAX_CYCLES) begin
        @(posedge clk);
        cycles++;
      end
      if (!cal_done) begin
        $display("calibration_spread: run %0d did not finish within %0d cycles", run, MAX_CYCLES);
        $fatal(1);
      end
      repeat (2) @(posedge clk);
    end
    $display("calibration_spread: done");
    $finish;
  end

endmodule
