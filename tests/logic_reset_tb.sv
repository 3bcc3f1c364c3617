// Reset test of the column logic
`timescale 1ns / 1ps

module logic_reset_tb;

  localparam int CASES         = 3;
  localparam int OUTPUTS       = 12;
  localparam int RESET_CYCLES  = 80;
  localparam int RUN_CYCLES    = 40 * 8;
  localparam int SETTLE_EDGES  = 2;
  localparam int SAMPLE_NS     = 5;

  // Cases: reset low from time 0, low after an unknown level, and falling from high with bypass set
  string case_names [CASES] = '{"reset low from time 0", "reset low after an unknown level",
                                "bypass with code_in 21"};

  logic clk = 1'b0;
  always #125 clk = !clk;

  logic [CASES-1:0] rst_n = 3'b1x0;
  logic [CASES-1:0] cal_bypass = 3'b100;
  logic [5:0]       code_in = 6'd21;

  initial #100 rst_n[2:1] = 2'b00;

  // Unknown outputs, counted once for each case and output
  bit seen [CASES][OUTPUTS];
  int unknown_outputs = 0;
  int samples = 0;

  function automatic string output_name(input int index);
    case (index)
      0: return "stage_reset";
      1: return "stage_precharge";
      2: return "stage_release";
      3: return "stage_freeze";
      4: return "stage_short";
      5: return "strobe";
      6: return "input_hold";
      7: return "trim_step";
      8: return "trim";
      9: return "half";
      10: return "cal_busy";
      default: return "cal_done";
    endcase
  endfunction

  task automatic report(input int column, input int index);
    if (seen[column][index]) return;
    seen[column][index] = 1'b1;
    unknown_outputs++;
    $display("  FAIL at %0d ns, %s: %s is unknown", $time, case_names[column], output_name(index));
  endtask

  bit armed [CASES];

  for (genvar column = 0; column < CASES; column++) begin : columns
    logic       dout, cal_busy, cal_done;
    logic [5:0] trim;
    real        column_fall_v;

    column_model #(.voff_v(123.4e-6)) model (
      .clk, .rst_n(rst_n[column]), .cal_bypass(cal_bypass[column]), .code_in,
      .column_fall_v, .dout, .trim, .cal_busy, .cal_done
    );

    // Calibration step while cal_busy is high
    always @* column_fall_v = cal_busy ? 500e-6 : 0.0;

    // Arm the check at the second rising edge in reset
    int reset_edges = 0;
    always @(posedge clk)
      if (rst_n[column] === 1'b0) begin
        reset_edges++;
        if (reset_edges == SETTLE_EDGES) armed[column] = 1'b1;
      end else begin
        reset_edges = 0;
      end

    // Check every output of the logic
    always #(SAMPLE_NS)
      if (armed[column]) begin
        if ($isunknown(model.control.stage_reset))     report(column, 0);
        if ($isunknown(model.control.stage_precharge)) report(column, 1);
        if ($isunknown(model.control.stage_release))   report(column, 2);
        if ($isunknown(model.control.stage_freeze))    report(column, 3);
        if ($isunknown(model.control.stage_short))     report(column, 4);
        if ($isunknown(model.control.strobe))          report(column, 5);
        if ($isunknown(model.control.input_hold))      report(column, 6);
        if ($isunknown(model.control.trim_step))       report(column, 7);
        if ($isunknown(model.control.trim))            report(column, 8);
        if ($isunknown(model.control.half))            report(column, 9);
        if ($isunknown(model.control.cal_busy))        report(column, 10);
        if ($isunknown(model.control.cal_done))        report(column, 11);
        samples++;
      end
  end

  // Release, run, reset off the clock edges in the middle of a conversion, and run again
  initial begin
    $display("reset test: %0d cases, every output of the logic sampled every %0d ns from the second rising edge in reset",
             CASES, SAMPLE_NS);
    repeat (RESET_CYCLES) @(posedge clk);
    #40 rst_n = '1;
    $display("released at %0d ns", $time);
    repeat (RUN_CYCLES) @(posedge clk);
    $display("codes after the first calibration: %0d, %0d, %0d", columns[0].trim, columns[1].trim, columns[2].trim);

    #87 rst_n = '0;
    $display("reset again at %0d ns", $time);
    repeat (RESET_CYCLES) @(posedge clk);
    #40 rst_n = '1;
    $display("released at %0d ns", $time);
    repeat (RUN_CYCLES) @(posedge clk);
    $display("codes after the second calibration: %0d, %0d, %0d", columns[0].trim, columns[1].trim, columns[2].trim);

    for (int column = 0; column < CASES; column++)
      if (!armed[column]) begin
        unknown_outputs += OUTPUTS;
        $display("  FAIL %s: the check never started, so every output counts as unknown", case_names[column]);
      end
    $display("samples: %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
