// Column logic for d_cosim

module column_logic_cosim (
  input  logic [9:0]  inputs,
  output logic [30:0] outputs
);

  logic [3:0] stage_reset, stage_precharge, stage_release, stage_freeze;
  logic [2:0] stage_short;
  logic [5:0] trim;
  logic       strobe, input_hold, trim_step, half, cal_busy, cal_done;

  // One vector each way, because vlnggen reorders single-bit ports
  column_logic core (
    .clk            (inputs[0]),
    .rst_n          (inputs[1]),
    .dout           (inputs[2]),
    .cal_bypass     (inputs[3]),
    .code_in        (inputs[9:4]),
    .stage_reset    (stage_reset),
    .stage_precharge(stage_precharge),
    .stage_release  (stage_release),
    .stage_freeze   (stage_freeze),
    .stage_short    (stage_short),
    .strobe         (strobe),
    .input_hold     (input_hold),
    .trim_step      (trim_step),
    .trim           (trim),
    .half           (half),
    .cal_busy       (cal_busy),
    .cal_done       (cal_done)
  );

  assign outputs = {cal_done, cal_busy, half, trim, trim_step, input_hold, strobe, stage_short,
                    stage_freeze, stage_release, stage_precharge, stage_reset};

endmodule
