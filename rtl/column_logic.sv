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

  // Reset release, synchronized to the rising edge of the search clock
  // The search clock runs on every edge while run_n is low, so the two registers see the same
  // edges as on clk and stay unclocked once the search is done.
  logic [1:0] reset_sync;
  logic       run_n;
  logic       search_clock;

  always_ff @(posedge search_clock or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign run_n = reset_sync[1];

  // Half-tick counter on both clock edges
  // The count is a cycle of 16 states of four registers that changes one register a half-tick.
  // Rising edges step the pair rise and falling edges the pair fall. Rising edges move only from
  // odd half-ticks and falling edges only from even ones, so half-tick 0 always starts on a
  // rising edge. In reset the count holds at half-tick 11, where every register is clear, so the
  // first conversion after release runs the whole stage 1 precharge.
  logic [1:0] rise, fall;
  logic [3:0] half_tick, state_next;

  // State {fall, rise} of each half-tick
  function automatic logic [3:0] state_of(input logic [3:0] tick);
    case (tick)
      4'd0:  state_of = 4'b0010;
      4'd1:  state_of = 4'b1010;
      4'd2:  state_of = 4'b1011;
      4'd3:  state_of = 4'b1111;
      4'd4:  state_of = 4'b1101;
      4'd5:  state_of = 4'b1001;
      4'd6:  state_of = 4'b1000;
      4'd7:  state_of = 4'b1100;
      4'd8:  state_of = 4'b1110;
      4'd9:  state_of = 4'b0110;
      4'd10: state_of = 4'b0100;
      4'd11: state_of = 4'b0000;
      4'd12: state_of = 4'b0001;
      4'd13: state_of = 4'b0101;
      4'd14: state_of = 4'b0111;
      4'd15: state_of = 4'b0011;
    endcase
  endfunction

  function automatic logic [3:0] tick_of(input logic [3:0] state);
    tick_of = 4'd0;
    for (int i = 0; i < 16; i++) if (state_of(4'(i)) == state) tick_of = 4'(i);
  endfunction

  assign half_tick  = tick_of({fall, rise});
  assign state_next = state_of(half_tick + 4'd1);

  always_ff @(posedge clk or negedge run_n)
    if (!run_n)            rise <= 2'b00;
    else if (half_tick[0]) rise <= state_next[1:0];

  always_ff @(negedge clk or negedge run_n)
    if (!run_n)             fall <= 2'b00;
    else if (!half_tick[0]) fall <= state_next[3:2];

  // Phase decode, with the half-ticks of each phase
  // The cycle above is the one in which every phase can be written with each register at most
  // once, so a phase never glitches while one register changes. Keep each phase in that form.
  always_comb begin
    stage_reset[0]     = !fall[1] & !fall[0] & !rise[1] & !rise[0];       // 11
    stage_precharge[0] = !fall[1] & !fall[0] & !rise[1] &  rise[0];       // 12
    stage_release[0]   =  fall[1] | (fall[0] & !rise[0]);                 // 1 to 10
    stage_freeze[0]    = ((!fall[1] & !rise[1]) | fall[0]) & !rise[0];    // 7 to 11
    stage_short[0]     = (!fall[1] | rise[1]) & fall[0] & !rise[0];       // 8 to 10

    stage_reset[1]     =  fall[1] & !fall[0] & !rise[1] & !rise[0];       // 6
    stage_precharge[1] =  fall[1] &  fall[0] & !rise[1] & !rise[0];       // 7
    stage_release[1]   = !fall[1] | rise[1] | rise[0];                    // 8 to 5
    stage_freeze[1]    = (!fall[1] & !rise[1]) | !fall[0] | rise[0];      // 10 to 6
    stage_short[1]     = ((!fall[1] | rise[1]) & !fall[0]) | rise[0];     // 11 to 5

    stage_reset[2]     = !fall[1] &  fall[0] &  rise[1] & !rise[0];       // 9
    stage_precharge[2] = !fall[1] &  fall[0] & !rise[1] & !rise[0];       // 10
    stage_release[2]   =  fall[1] | !fall[0] | rise[0];                   // 11 to 8
    stage_freeze[2]    =  fall[1] | (fall[0] & rise[0]) | rise[1];        // 13 to 9
    stage_short[2]     =  fall[1] | ((!fall[0] | rise[0]) & rise[1]);     // 14 to 8

    stage_reset[3]     = !fall[1] & !fall[0] & !rise[1] &  rise[0];       // 12
    stage_precharge[3] = !fall[1] &  fall[0] & !rise[1] &  rise[0];       // 13
    stage_release[3]   =  fall[1] | rise[1] | !rise[0];                   // 14 to 11
    stage_freeze[3]    =  fall[1] | (!fall[0] & !rise[1]) | !rise[0];     // 0 to 12

    strobe             =  fall[1] | !rise[0];                             // 0 to 11
    input_hold         = !fall[1] & !fall[0] & !rise[1] & !rise[0];       // 11
    trim_step          =  fall[1];                                        // 1 to 8
  end

  // Search clock, once a conversion while searching
  // The gate opens during half-tick 13, so the search registers see the rising edge that starts
  // half-tick 14. The comparator has held its decision since half-tick 0, stage 1 is frozen, and
  // a new code reaches the trim plates while no stage that sees the input is amplifying. The
  // enable spans half-ticks 13 and 14, so it changes only on falling edges and is steady at every
  // rising edge, where the gate latches it. Once the search is done the gate stays shut,
  // because nothing in the search changes before the next reset. The gate stays open in reset, so
  // a simulator that starts in reset still clocks the reset in.
  logic search_enable;
  logic searching;

  assign search_enable = (!fall[1] & fall[0] & rise[0] & searching) | !run_n;   // 13 and 14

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
  logic       majority;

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
