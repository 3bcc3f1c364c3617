// Decisions of the column model one noise rms below its trip point
`timescale 1ns / 1ps

module model_noise_tb;

  localparam int DECISIONS = 400;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       dout, cal_busy, cal_done;
  logic [5:0] trim;
  real        column_fall_v = -100e-6;

  column_model model (.clk, .rst_n, .cal_bypass(1'b1), .code_in(6'd32), .column_fall_v, .dout, .trim,
                      .cal_busy, .cal_done);

  always #125 clk = !clk;

  // Count the ones 1 us after each strobe, past the first two decisions
  int decisions = 0;
  int ones = 0;

  initial begin
    repeat (80) @(posedge clk);
    #40 rst_n = 1'b1;
    repeat (2) @(posedge model.strobe);
    while (decisions < DECISIONS) begin
      @(posedge model.strobe);
      #1000;
      decisions++;
      if (dout === 1'b1) ones++;
      else if (dout !== 1'b0) $display("unknown decision at %0d ns", $time);
    end
    $display("ones: %0d of %0d", ones, decisions);
    $finish;
  end

endmodule
