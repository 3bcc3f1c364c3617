// Lodix column model
`timescale 1ns / 1ps

module column_model #(
  parameter real division  = 0.9,
  parameter real transfer1 = 0.45,
  parameter real transfer2 = 0.67,
  parameter real transfer3 = 0.67,
  parameter real transfer4 = 0.67,
  parameter real ratio1    = 12.0,
  parameter real ratio2    = 5.0,
  parameter real ratio3    = 5.0,
  parameter real ratio4    = 5.0,
  parameter real voff_v    = 0.0,
  parameter real lsb_v     = 100e-6,
  parameter real half_v    = 50e-6,
  parameter real noise_v   = 0.0,
  parameter int  seed      = 1
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cal_bypass,
  input  logic [5:0] code_in,
  input  real        column_fall_v,
  output logic       dout,
  output logic [5:0] trim,
  output logic       cal_busy,
  output logic       cal_done
);

  // The comparator takes up to 300 ns to decide (290 ns at ss_cold and the lowest common mode), so
  // its output is unknown for that long after every strobe. A logic that reads it sooner sees X.
  localparam realtime DECISION_TIME = 300ns;

  // Column logic, the same RTL as on the transistors
  logic [3:0] stage_reset, stage_precharge, stage_release, stage_freeze;
  logic [2:0] stage_short;
  logic       strobe, input_hold, trim_step, half;

  column_logic control (
    .clk, .rst_n, .dout, .cal_bypass, .code_in,
    .stage_reset, .stage_precharge, .stage_release, .stage_freeze, .stage_short,
    .strobe, .input_hold, .trim_step, .trim, .half, .cal_busy, .cal_done
  );

  // Parameters in use, each overridable by a plusarg of its own name
  real input_division;
  real stage_transfer [1:4];
  real stage_ratio [1:4];
  real offset_v, trim_lsb_v, half_unit_v, noise_rms_v;
  int  noise_seed;

  function automatic real real_plusarg(input string name, input real value);
    real given;
    if ($value$plusargs({name, "=%f"}, given)) return given;
    return value;
  endfunction

  function automatic real cascade_gain();
    cascade_gain = input_division;
    for (int stage = 1; stage <= 4; stage++)
      cascade_gain *= stage_transfer[stage] * stage_ratio[stage];
  endfunction

  initial begin
    input_division    = real_plusarg("division", division);
    stage_transfer[1] = real_plusarg("transfer1", transfer1);
    stage_transfer[2] = real_plusarg("transfer2", transfer2);
    stage_transfer[3] = real_plusarg("transfer3", transfer3);
    stage_transfer[4] = real_plusarg("transfer4", transfer4);
    stage_ratio[1]    = real_plusarg("ratio1", ratio1);
    stage_ratio[2]    = real_plusarg("ratio2", ratio2);
    stage_ratio[3]    = real_plusarg("ratio3", ratio3);
    stage_ratio[4]    = real_plusarg("ratio4", ratio4);
    offset_v          = real_plusarg("voff_v", voff_v);
    trim_lsb_v        = real_plusarg("lsb_v", lsb_v);
    half_unit_v       = real_plusarg("half_v", half_v);
    noise_rms_v       = real_plusarg("noise_v", noise_v);
    noise_seed        = seed;
    void'($value$plusargs("seed=%d", noise_seed));
    $display("column model: cascade gain %.1f V/V, offset %.1f uV, LSB %.1f uV, half unit %.1f uV, noise %.1f uV rms, seed %0d",
             cascade_gain(), 1e6 * offset_v, 1e6 * trim_lsb_v, 1e6 * half_unit_v, 1e6 * noise_rms_v, noise_seed);
  end

  // Input-referred trip point of a code
  function automatic real trip_point(input logic [5:0] code, input logic half_on);
    return offset_v + (real'(code) - 32.0) * trim_lsb_v + (half_on ? half_unit_v : 0.0);
  endfunction

  // Signal path, differential volts
  real trip_v;
  real noise_sample_v;
  real stage_out [1:4] = '{0.0, 0.0, 0.0, 0.0};

  // Step the trim array with the pixel
  always @(posedge trim_step) trip_v = trip_point(trim, half);

  // Freeze each stage on the output of the one before
  always @(posedge stage_freeze[0]) begin
    noise_sample_v = noise_rms_v * 1e-6 * $dist_normal(noise_seed, 0, 1_000_000);
    stage_out[1] = input_division * stage_transfer[1] * stage_ratio[1] * (column_fall_v + noise_sample_v - trip_v);
  end

  always @(posedge stage_freeze[1]) stage_out[2] = stage_transfer[2] * stage_ratio[2] * stage_out[1];
  always @(posedge stage_freeze[2]) stage_out[3] = stage_transfer[3] * stage_ratio[3] * stage_out[2];
  always @(posedge stage_freeze[3]) stage_out[4] = stage_transfer[4] * stage_ratio[4] * stage_out[3];

  // Reset each stage's outputs to vpre
  always @(posedge stage_reset[0]) stage_out[1] = 0.0;
  always @(posedge stage_reset[1]) stage_out[2] = 0.0;
  always @(posedge stage_reset[2]) stage_out[3] = 0.0;
  always @(posedge stage_reset[3]) stage_out[4] = 0.0;

  // Decide at the strobe and hold until the next one
  // Stage 4 freezes on the same half-tick, so the latch reads its output only once it is held.
  always @(posedge strobe) begin
    dout = 1'bx;
    #(DECISION_TIME);
    dout = stage_out[4] >= 0.0;
  end

  // Report every calibration's result
  always @(negedge cal_busy)
    if (rst_n && !cal_bypass) begin
      #1;
      $display("code = %0d", trim);
      $display("trip_uv = %.3f", 1e6 * trip_point(trim, half));
    end

endmodule
