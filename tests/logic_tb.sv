// Logic bench around the column model
`timescale 1ns / 1ps

module logic_tb;

  localparam real CAL_STEP_V      = 500e-6;
  localparam real LSB_V           = 100e-6;
  localparam real HALF_V          = 50e-6;
  localparam real NOISE_V         = 100e-6;
  localparam int  CAL_CONVERSIONS = 28;
  localparam int  MAX_CONVERSIONS = 40;
  localparam int  RESET_CYCLES    = 80;
  localparam int  RELEASE_EDGES   = 3;
  localparam int  PRINTED         = 30;
  localparam int  MAX_CYCLES      = 400_000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cal_bypass = 1'b0;
  logic [5:0] code_in = 6'd0;
  logic       dout, cal_busy, cal_done;
  logic [5:0] trim;
  real        column_fall_v = 0.0;

  column_model model (.*);

  always #125 clk = !clk;

  // Failures
  int failures = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= PRINTED) $display("  FAIL at %0d ns: %s", $time, message);
    if (failures == PRINTED) $display("  further failures are counted but not printed");
  endtask

  // Phase table
  // Every stage is reset, precharged, released, frozen and shorted at one half-tick each. Reset and
  // precharge last their own half-tick, release and short last until the half-tick before the
  // stage's next reset, and the freeze lasts until that reset ends.
  int reset_at     [4] = '{11, 6, 9, 12};
  int precharge_at [4] = '{12, 7, 10, 13};
  int release_at   [4] = '{1, 8, 11, 14};
  int freeze_at    [4] = '{7, 10, 13, 0};
  int short_at     [3] = '{8, 11, 14};

  localparam int STROBE_AT       = 0;
  localparam int COMPARATOR_RESET = 12;
  localparam int TRIM_STEP_AT    = 1;
  localparam int TRIM_RETURN_AT  = 9;
  localparam int HOLD_AT         = 11;
  localparam int READ_AT         = 14;

  function automatic bit in_window(input int tick, input int first, input int last);
    if (first <= last) return tick >= first && tick <= last;
    return tick >= first || tick <= last;
  endfunction

  function automatic int previous_tick(input int tick);
    return (tick + 15) % 16;
  endfunction

  // Phase outputs as one vector: reset, precharge, release, freeze (4 each), short (3), strobe,
  // input hold, trim step
  function automatic logic [21:0] expected_phases(input int tick);
    logic [21:0] phases = '0;
    for (int stage = 0; stage < 4; stage++) begin
      phases[stage]      = tick == reset_at[stage];
      phases[4 + stage]  = tick == precharge_at[stage];
      phases[8 + stage]  = in_window(tick, release_at[stage], previous_tick(reset_at[stage]));
      phases[12 + stage] = in_window(tick, freeze_at[stage], reset_at[stage]);
      if (stage < 3) phases[16 + stage] = in_window(tick, short_at[stage], previous_tick(reset_at[stage]));
    end
    phases[19] = in_window(tick, STROBE_AT, previous_tick(COMPARATOR_RESET));
    phases[20] = tick == HOLD_AT;
    phases[21] = in_window(tick, TRIM_STEP_AT, previous_tick(TRIM_RETURN_AT));
    return phases;
  endfunction

  function automatic string phase_name(input int index);
    if (index < 4)  return $sformatf("stage_reset[%0d]", index);
    if (index < 8)  return $sformatf("stage_precharge[%0d]", index - 4);
    if (index < 12) return $sformatf("stage_release[%0d]", index - 8);
    if (index < 16) return $sformatf("stage_freeze[%0d]", index - 12);
    if (index < 19) return $sformatf("stage_short[%0d]", index - 16);
    if (index == 19) return "strobe";
    if (index == 20) return "input_hold";
    return "trim_step";
  endfunction

  logic [21:0] phases, expected;
  assign phases = {model.trim_step, model.input_hold, model.strobe, model.stage_short, model.stage_freeze,
                   model.stage_release, model.stage_precharge, model.stage_reset};

  // Half-tick tracker
  // The bench keeps its own count and checks the phases in the middle of every half-tick. In reset the
  // count must hold at 11 from the second rising edge on. After release the count may stay at 11 for
  // up to RELEASE_EDGES rising edges, and then moves on by one at every edge.
  int  tick = 11;
  bit  tracking = 1'b0;
  bit  waiting = 1'b1;
  int  reset_edges = 0;
  int  release_edges = 0;
  int  conversions = 0;
  int  half_ticks_checked = 0;
  int  phase_failures = 0;
  event half_tick_sampled;

  always @(negedge rst_n) begin
    tracking    = 1'b0;
    waiting     = 1'b1;
    tick        = 11;
    reset_edges = 0;
  end

  always @(posedge rst_n) begin
    release_edges = 0;
    conversions   = 0;
  end

  // Conversion schedule
  // A fall is applied at half-tick 1, and its decision is read at half-tick 14 of the next
  // conversion. While cal_busy is high the calibration step replaces the schedule.
  real schedule_fall_v = 0.0;
  bit  schedule_checked = 1'b0;
  bit  schedule_expected = 1'b0;
  real applied_fall_v, earlier_fall_v;
  bit  applied_checked = 1'b0, earlier_checked = 1'b0;
  bit  applied_expected, earlier_expected;
  int  applied_count = 0;
  int  decisions_checked = 0;

  // Vote flipped by the bench, counted in conversions from release
  int flip_at = -1;

  always @(posedge rst_n) begin
    applied_count   = 0;
    applied_checked = 1'b0;
    earlier_checked = 1'b0;
  end

  always @(clk) begin
    if (!rst_n) begin
      if (clk) reset_edges++;
      if (reset_edges >= 2) tracking = 1'b1;
    end else if (!waiting) begin
      tick = (tick + 1) % 16;
      if (tick == 0) conversions++;
    end else if (clk) begin
      release_edges++;
    end

    #60;
    if (rst_n && waiting && clk && release_edges > 0
        && (phases !== expected_phases(11) || release_edges > RELEASE_EDGES)) begin
      waiting = 1'b0;
      tick    = 12;
    end

    if (tracking) begin
      half_ticks_checked++;
      expected = expected_phases(tick);
      if (phases !== expected) begin
        phase_failures++;
        for (int index = 0; index < 22; index++)
          if (phases[index] !== expected[index])
            fail($sformatf("half-tick %0d, rst_n %b: %s is %b, expected %b", tick, rst_n,
                           phase_name(index), phases[index], expected[index]));
      end
    end

    if (tracking && rst_n && !waiting) begin
      if (tick == TRIM_STEP_AT) begin
        earlier_fall_v   = applied_fall_v;
        earlier_checked  = applied_checked;
        earlier_expected = applied_expected;
        applied_fall_v   = cal_busy ? CAL_STEP_V : schedule_fall_v;
        applied_checked  = !cal_busy && schedule_checked;
        applied_expected = schedule_expected;
        applied_count++;
        column_fall_v = applied_fall_v;
      end
      if (tick == READ_AT - 1 && conversions == flip_at) begin
        if (model.dout) force model.dout = 1'b0;
        else            force model.dout = 1'b1;
      end
      if (tick == READ_AT + 1 && conversions == flip_at) release model.dout;
      if (tick == READ_AT && earlier_checked) begin
        decisions_checked++;
        if (dout !== earlier_expected)
          fail($sformatf("fall of %.1f uV read %b, expected %b (code %0d, half unit %b)",
                         1e6 * earlier_fall_v, dout, earlier_expected, trim, model.half));
      end
    end

    ->half_tick_sampled;
  end

  task automatic wait_tick(input int wanted);
    do @(half_tick_sampled); while (waiting || tick != wanted);
  endtask

  // Column settings, written into the model between cases
  function automatic real trip_point(input int code, input bit half_on);
    return model.offset_v + (real'(code) - 32.0) * model.trim_lsb_v + (half_on ? model.half_unit_v : 0.0);
  endfunction

  task automatic set_column(input real offset_v, input real noise_v, input int seed);
    model.offset_v    = offset_v;
    model.trim_lsb_v  = LSB_V;
    model.half_unit_v = HALF_V;
    model.noise_rms_v = noise_v;
    model.noise_seed  = seed;
  endtask

  // Highest code whose trip the calibration step reaches, without noise
  function automatic int ideal_code();
    ideal_code = 0;
    for (int code = 0; code < 64; code++)
      if (CAL_STEP_V >= trip_point(code, 1'b0)) ideal_code = code;
  endfunction

  // Reset off the clock edges for 20 us
  task automatic reset_column();
    #17 rst_n = 1'b0;
    repeat (RESET_CYCLES) @(posedge clk);
    #40 rst_n = 1'b1;
  endtask

  // Wait for the end of the calibration, checking cal_busy at every half-tick
  task automatic finish_calibration(input string label, output bit done);
    done = 1'b0;
    while (!done && conversions <= MAX_CONVERSIONS) begin
      @(half_tick_sampled);
      if (!waiting && !cal_busy) done = 1'b1;
      else if (cal_done) fail($sformatf("%s: cal_done high while cal_busy is high", label));
    end
    if (!done) fail($sformatf("%s: calibration not done after %0d conversions", label, MAX_CONVERSIONS));
  endtask

  // Read decisions after calibration: falls of 0 and 1 mV, alternating
  task automatic check_function(input int count);
    for (int index = 0; index < count; index++) begin
      wait_tick(15);
      schedule_fall_v   = index % 2 ? 1e-3 : 0.0;
      schedule_expected = index % 2;
      schedule_checked  = 1'b1;
    end
    wait_tick(15);
    schedule_checked = 1'b0;
    schedule_fall_v  = 0.0;
    wait_tick(READ_AT);
    wait_tick(READ_AT);
  endtask

  // One calibration from reset
  // Without noise the code must be the ideal one and the trip must lie in (450, 550] uV, or at the
  // end of the trim range when the offset is out of its reach. With noise the trip must lie in
  // (350, 650] uV.
  int calibrations = 0;

  task automatic calibrate(input real offset_v, input real noise_v, input int seed);
    string label;
    bit    done;
    int    expected;
    real   trip;
    int    failed;
    int    length;

    failed = failures;
    label = $sformatf("offset %7.1f uV, noise %5.1f uV, seed %0d", 1e6 * offset_v, 1e6 * noise_v, seed);
    set_column(offset_v, noise_v, seed);
    expected = ideal_code();
    reset_column();
    finish_calibration(label, done);
    calibrations++;
    if (!done) return;

    length = conversions;
    trip = trip_point(trim, model.half);
    if (trim == 6'd63 ? length > CAL_CONVERSIONS : length != CAL_CONVERSIONS)
      fail($sformatf("%s: calibration took %0d conversions", label, length));
    if (!cal_done || model.half !== 1'b1)
      fail($sformatf("%s: cal_done %b, half unit %b after calibration", label, cal_done, model.half));

    if (noise_v == 0.0) begin
      if (trim != expected) fail($sformatf("%s: code %0d, expected %0d", label, trim, expected));
      if (expected > 0 && expected < 63 && !(trip > 450e-6 && trip <= 550e-6))
        fail($sformatf("%s: trip %.1f uV outside (450, 550]", label, 1e6 * trip));
      if (expected > 0 && expected < 63) check_function(8);
    end else if (!(trip > 350e-6 && trip <= 650e-6)) begin
      fail($sformatf("%s: trip %.1f uV outside (350, 650]", label, 1e6 * trip));
    end

    $display("calibration %s: code %0d, trip %.1f uV, %0d conversions: %s", label, trim, 1e6 * trip,
             length, failures == failed ? "pass" : "FAIL");
  endtask

  // Bypass: code_in is used as it is and the half unit stays off
  task automatic check_bypass(input int code, input int count);
    real trip;
    int  failed;

    failed = failures;
    code_in = code;
    trip = trip_point(code, 1'b0);
    for (int index = 0; index < count; index++) begin
      wait_tick(15);
      schedule_fall_v   = index % 2 ? trip + 30e-6 : trip - 30e-6;
      schedule_expected = index % 2;
      schedule_checked  = 1'b1;
    end
    wait_tick(15);
    schedule_checked = 1'b0;
    repeat (16 * 2) begin
      @(half_tick_sampled);
      if (trim !== code || model.half !== 1'b0 || cal_busy !== 1'b0 || cal_done !== 1'b1)
        fail($sformatf("bypass code %0d: trim %0d, half unit %b, cal_busy %b, cal_done %b",
                       code, trim, model.half, cal_busy, cal_done));
    end
    $display("bypass code %0d: trip %.1f uV, decisions 30 uV either side: %s", code, 1e6 * trip,
             failures == failed ? "pass" : "FAIL");
  endtask

  // Watchdog, in clock cycles
  initial begin
    repeat (MAX_CYCLES) @(posedge clk);
    fail($sformatf("bench not finished after %0d clock cycles", MAX_CYCLES));
    $display("failures = %0d", failures);
    $finish;
  end

  real offsets_v [7] = '{-1899.7e-6, -1234.5e-6, -650.3e-6, -0.4e-6, 437.1e-6, 1111.1e-6, 1899.7e-6};
  real noisy_v   [4] = '{-1899.7e-6, -0.4e-6, 650.3e-6, 1899.7e-6};

  initial begin
    $display("logic bench: column model, LSB %.0f uV, half unit %.0f uV, calibration step %.0f uV",
             1e6 * LSB_V, 1e6 * HALF_V, 1e6 * CAL_STEP_V);

    // Offsets across +-1.9 mV, off the 100 uV grid so that no code trips exactly at the step
    $display("calibration without noise");
    foreach (offsets_v[index]) calibrate(offsets_v[index], 0.0, 1);

    // Offsets beyond the trim range
    $display("ends of the trim range");
    calibrate(3900e-6, 0.0, 1);
    calibrate(-2900e-6, 0.0, 1);
    calibrate(3550.3e-6, 0.0, 1);
    calibrate(-2550.3e-6, 0.0, 1);

    // Noise of 100 uV rms with fixed seeds
    $display("calibration with %.0f uV rms noise", 1e6 * NOISE_V);
    for (int seed = 1; seed <= 3; seed++)
      foreach (noisy_v[index]) calibrate(noisy_v[index], NOISE_V, seed);

    // One vote flipped, in the first trial and in the retry
    $display("calibration with one vote flipped");
    flip_at = 2;
    calibrate(-0.4e-6, 0.0, 1);
    flip_at = 27;
    calibrate(-0.4e-6, 0.0, 1);
    flip_at = -1;

    // Bypass, with code_in changed while running
    $display("bypass");
    set_column(-123.4e-6, 0.0, 1);
    cal_bypass = 1'b1;
    code_in = 6'd17;
    reset_column();
    check_bypass(17, 6);
    check_bypass(45, 6);
    cal_bypass = 1'b0;

    // Reset in the middle of a conversion, after a calibration
    $display("reset in the middle of a conversion");
    calibrate(250.7e-6, 0.0, 1);
    wait_tick(4);
    calibrate(-777.7e-6, 0.0, 1);

    // Reset in the middle of a calibration, with a new offset
    $display("reset in the middle of a calibration");
    set_column(1234.5e-6, 0.0, 1);
    reset_column();
    while (conversions < 13) @(half_tick_sampled);
    wait_tick(10);
    if (!cal_busy) fail("cal_busy low in the middle of a calibration");
    calibrate(-345.6e-6, 0.0, 1);

    $display("phase table: %0d half-ticks checked, %0d with a wrong phase", half_ticks_checked, phase_failures);
    $display("decisions: %0d checked after calibration or in bypass", decisions_checked);
    $display("calibrations: %0d", calibrations);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
