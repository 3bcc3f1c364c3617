// Lodix column logic

module column_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       dout,
  input  logic       cal_bypass,
  input  logic [5:0] code_in,

  output logic [3:0] stage_reset,
  output logic [3:0] stage_precharge,
  output logic [3:0] stage_release,
  output logic [3:0] stage_freeze,
  output logic [2:0] stage_short,
  output logic       strobe,
  output logic       input_hold,
  output logic       trim_step,
  output logic [5:0] trim,
  output logic       half,
  output logic       cal_busy,
  output logic       cal_done
);

  // Reset release, synchronized to the rising edge
  logic [1:0] reset_sync;
  logic       run_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign run_n = reset_sync[1];

  // Half-tick counter on both clock edges
  // Each edge flips one register of a pair, so the Gray count is the XOR of the pair and
  // changes one bit at a time. Rising edges move only from odd half-ticks and falling edges
  // only from even ones, so half-tick 0 always starts on a rising edge.
  // Stage 1 is reset at half-tick 11 and precharged from PRECHARGE_START until its release at 1.
  // The reset half-tick must be odd, because a rising edge moves the count on from it.
  localparam logic [3:0] RESET_HALF_TICK = 4'd11;
  localparam logic [3:0] PRECHARGE_START = 4'd12;

  logic [3:0] gray_rise, gray_fall, gray, gray_next;
  logic [3:0] half_tick;

  function automatic logic [3:0] gray_to_binary(input logic [3:0] value);
    gray_to_binary[3] = value[3];
    for (int i = 2; i >= 0; i--) gray_to_binary[i] = gray_to_binary[i + 1] ^ value[i];
  endfunction

  function automatic logic [3:0] binary_to_gray(input logic [3:0] value);
    return value ^ (value >> 1);
  endfunction

  assign gray      = gray_rise ^ gray_fall;
  assign half_tick = gray_to_binary(gray);
  assign gray_next = binary_to_gray(half_tick + 4'd1);

  // Hold the count at stage 1's reset half-tick, so the first conversion after release runs the
  // whole stage 1 precharge
  always_ff @(posedge clk or negedge run_n)
    if (!run_n)            gray_rise <= binary_to_gray(RESET_HALF_TICK);
    else if (half_tick[0]) gray_rise <= gray_next ^ gray_fall;

  always_ff @(negedge clk or negedge run_n)
    if (!run_n)             gray_fall <= 4'd0;
    else if (!half_tick[0]) gray_fall <= gray_next ^ gray_rise;

  // Phase decode
  function automatic logic in_span(input logic [3:0] tick, input logic [3:0] first, input logic [3:0] last);
    if (first <= last) return tick >= first && tick <= last;
    return tick >= first || tick <= last;
  endfunction

  always_comb begin
    stage_reset[0]     = in_span(half_tick, RESET_HALF_TICK, PRECHARGE_START - 4'd1);
    stage_precharge[0] = half_tick == PRECHARGE_START;
    stage_release[0]   = in_span(half_tick, 4'd1, 4'd10);
    stage_freeze[0]    = in_span(half_tick, 4'd7, PRECHARGE_START - 4'd1);
    stage_short[0]     = in_span(half_tick, 4'd8, 4'd10);

    stage_reset[1]     = half_tick == 4'd6;
    stage_precharge[1] = half_tick == 4'd7;
    stage_release[1]   = in_span(half_tick, 4'd8, 4'd5);
    stage_freeze[1]    = in_span(half_tick, 4'd10, 4'd6);
    stage_short[1]     = in_span(half_tick, 4'd11, 4'd5);

    stage_reset[2]     = half_tick == 4'd9;
    stage_precharge[2] = half_tick == 4'd10;
    stage_release[2]   = in_span(half_tick, 4'd11, 4'd8);
    stage_freeze[2]    = in_span(half_tick, 4'd13, 4'd9);
    stage_short[2]     = in_span(half_tick, 4'd14, 4'd8);

    stage_reset[3]     = half_tick == 4'd12;
    stage_precharge[3] = half_tick == 4'd13;
    stage_release[3]   = in_span(half_tick, 4'd14, 4'd11);
    stage_freeze[3]    = in_span(half_tick, 4'd0, 4'd12);

    strobe     = in_span(half_tick, 4'd0, 4'd11);
    input_hold = in_span(half_tick, RESET_HALF_TICK, PRECHARGE_START - 4'd1);
    trim_step  = in_span(half_tick, 4'd1, 4'd8);
  end

  // Search clock, once a conversion
  // The gate opens during half-tick 13, so the search registers see the rising edge that starts
  // half-tick 14. The comparator has held its decision since half-tick 0, stage 1 is frozen, and
  // a new code reaches the trim plates while no stage that sees the input is amplifying. The gate
  // also stays open in reset, so a simulator that starts in reset still clocks the reset in.
  logic search_enable, search_clock;

  assign search_enable = half_tick == 4'd13 || !run_n;

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 search_gate (.CLK(clk), .GATE(search_enable), .GCLK(search_clock));
`else
  logic enable_latched;
  always_latch
    if (!clk) enable_latched = search_enable;
  assign search_clock = clk & enable_latched;
`endif

  // Calibration search
  // A trial code stands for four conversions: the first decision captured belongs to the code
  // before it, and the next three are its votes. After the last bit the upper neighbour of the
  // result is tried once more, so a single bit lost to noise costs no code. The search leaves reset
  // in a priming slot that absorbs the half-tick 14 ahead of the first conversion.
  localparam logic [2:0] RETRY = 3'd6;
  localparam logic [2:0] PRIME = 3'd7;

  logic [5:0] code, result, final_code;
  logic [2:0] bit_index;
  logic [1:0] slot;
  logic [1:0] votes;
  logic       searching, majority;

  assign majority   = votes == 2'd2 || (votes == 2'd1 && dout);
  assign final_code = result | {5'b0, majority};

  always_ff @(posedge search_clock or negedge run_n)
    if (!run_n) begin
      code      <= 6'b100000;
      result    <= 6'b000000;
      bit_index <= PRIME;
      slot      <= 2'd3;
      votes     <= 2'd0;
      searching <= 1'b1;
    end else if (cal_bypass) begin
      searching <= 1'b0;
    end else if (searching) begin
      slot <= slot + 2'd1;
      if (slot != 2'd0 && dout) votes <= votes + 2'd1;

      if (slot == 2'd3) begin
        votes <= 2'd0;
        if (bit_index == PRIME) begin
          bit_index <= 3'd5;
        end else if (bit_index == RETRY) begin
          if (majority) result <= code;
          else          code   <= result;
          searching <= 1'b0;
        end else if (bit_index != 3'd0) begin
          if (majority) result[bit_index] <= 1'b1;
          code            <= result | (6'b000001 << (bit_index - 3'd1));
          code[bit_index] <= majority;
          bit_index       <= bit_index - 3'd1;
        end else if (final_code == 6'd63) begin
          code      <= final_code;
          result    <= final_code;
          searching <= 1'b0;
        end else begin
          code      <= final_code + 6'd1;
          result    <= final_code;
          bit_index <= RETRY;
        end
      end
    end

  assign trim     = cal_bypass ? code_in : code;
  assign cal_busy = searching && !cal_bypass;
  assign cal_done = !cal_busy;
  assign half     = !searching && !cal_bypass;

endmodule
