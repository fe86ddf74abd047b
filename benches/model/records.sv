// cesint model records
`timescale 1ns / 1ps

module records #(
  // model, set from the block runs
  parameter real C_NODE_PF    = 2.529,
  parameter real C_SP_PF      = 0.4189,
  parameter real VSP_V        = 0.94,
  parameter real V_RESET_V    = 1.110,
  parameter real GAIN         = 0.852,
  parameter real COL_RESET_V  = 1.007,
  parameter real COL_MIN_V    = 0.077,
  parameter real TAU_NS       = 8.38,
  parameter real I_SINK_UA    = 4.88,
  parameter real C_COL_PF     = 1.043,
  parameter real OFFSET_MV    = 0.0,
  parameter real W0_MV        = 1.099,
  parameter real W1_MV        = 2.198,
  parameter real W2_MV        = 4.396,
  parameter real W3_MV        = 8.792,
  parameter real W4_MV        = 17.584,
  parameter real W5_MV        = 35.168,
  parameter real W_HALF_MV    = -0.5495,
  parameter real SIGMA_KTC_MV = 0.201,
  parameter real SIGMA_CMP_MV = 0.299,
  parameter integer SEED      = 1,
  // decision probability against photocurrent
  parameter real SWEEP_FROM_UA = 1.92,
  parameter real SWEEP_STEP_UA = 0.002,
  parameter integer SWEEP_POINTS = 41,
  parameter integer SWEEP_FRAMES = 200,
  // bang-bang loop: monitor photocurrent of the laser above its threshold
  parameter integer LOOP_FRAMES = 4000,
  parameter real LASER_THRESHOLD_MA = 8.0,
  parameter real MONITOR_UA_PER_MA = 0.1,
  parameter real LASER_STEP_MA = 0.1,
  // noisy calibrations, one raw offset drawn for each
  parameter integer CALIBRATIONS = 1000,
  parameter real SIGMA_RAW_MV = 5.0
);

  // controller and model
  logic clk = 0, en = 1'bx;
  logic rst, sel, cond, s1, s2, inj, cmp, clr, ben, half, ready, above, dec;
  logic [5:0] trim;
  real iph_ua = 0.0;

  cesint_ctrl ctrl (
    .clk, .en, .dec, .rst, .sel, .cond, .s1, .s2, .inj, .cmp, .clr, .ben,
    .half, .ready, .above, .trim
  );

  cesint_model #(
    .C_NODE_PF(C_NODE_PF), .C_SP_PF(C_SP_PF), .VSP_V(VSP_V), .V_RESET_V(V_RESET_V),
    .GAIN(GAIN), .COL_RESET_V(COL_RESET_V), .COL_MIN_V(COL_MIN_V), .TAU_NS(TAU_NS),
    .I_SINK_UA(I_SINK_UA), .C_COL_PF(C_COL_PF), .OFFSET_MV(OFFSET_MV),
    .W0_MV(W0_MV), .W1_MV(W1_MV), .W2_MV(W2_MV), .W3_MV(W3_MV), .W4_MV(W4_MV), .W5_MV(W5_MV),
    .W_HALF_MV(W_HALF_MV),
    .SIGMA_KTC_MV(SIGMA_KTC_MV), .SIGMA_CMP_MV(SIGMA_CMP_MV), .SEED(SEED)
  ) model (
    .rst, .sel, .cond, .s1, .s2, .inj, .cmp, .clr, .ben, .half, .trim, .iph_ua, .dec
  );

  // 20 MHz clock
  always #25 clk = ~clk;

  integer out, seed = SEED + 7919;
  string  record, path;

  // enable, calibrate, and wait for READY within 10 us
  task automatic wake(output real ready_us);
    real t_en;
    en = 1'b0;
    repeat (10) @(posedge clk);
    #($dist_uniform(seed, 1, 49));
    en = 1'b1;
    t_en = $realtime;
    fork
      @(posedge ready);
      #10000;
    join_any
    disable fork;
    ready_us = ready ? ($realtime - t_en) / 1000.0 : -1.0;
  endtask

  task automatic wake_or_stop();
    real ready_us;
    wake(ready_us);
    if (ready_us < 0.0) begin
      $display("records: READY never rose");
      $fatal(1);
    end
  endtask

  // decision probability: one current a frame, ABOVE read in the frame after
  task automatic probability();
    integer point, frame, ones;
    wake_or_stop();
    $fdisplay(out, "iph_ua,frames,above");
    @(negedge rst);
    for (point = 0; point < SWEEP_POINTS; point++) begin
      ones = 0;
      for (frame = 0; frame < SWEEP_FRAMES; frame++) begin
        iph_ua = SWEEP_FROM_UA + point * SWEEP_STEP_UA;
        @(negedge rst);
        ones += above;
      end
      $fdisplay(out, "%.6f,%0d,%0d", SWEEP_FROM_UA + point * SWEEP_STEP_UA, SWEEP_FRAMES, ones);
    end
  endtask

  // bang-bang loop from a dark laser at its threshold
  task automatic loop();
    integer frame;
    real    laser_ma;
    laser_ma = LASER_THRESHOLD_MA;
    wake_or_stop();
    $fdisplay(out, "frame,laser_ma,iph_ua,above");
    @(negedge rst);
    for (frame = 0; frame < LOOP_FRAMES; frame++) begin
      iph_ua = laser_ma > LASER_THRESHOLD_MA ? MONITOR_UA_PER_MA * (laser_ma - LASER_THRESHOLD_MA) : 0.0;
      @(negedge rst);
      $fdisplay(out, "%0d,%.4f,%.6f,%0d", frame, laser_ma, iph_ua, above);
      laser_ma = above ? laser_ma - LASER_STEP_MA : laser_ma + LASER_STEP_MA;
    end
  endtask

  // noisy calibrations in the dark
  task automatic calibrations();
    integer run;
    real    raw_mv, ready_us;
    iph_ua = 0.0;
    $fdisplay(out, "run,raw_offset_mv,code,residual_mv,ready_us");
    for (run = 0; run < CALIBRATIONS; run++) begin
      raw_mv = OFFSET_MV + SIGMA_RAW_MV * $dist_normal(seed, 0, 1000000) / 1.0e6;
      en = 1'b0;
      @(posedge clk);
      model.offset_mv = raw_mv;
      wake(ready_us);
      $fdisplay(out, "%0d,%.5f,%0d,%.5f,%.5f", run, raw_mv, trim, -model.threshold_mv(trim, 1'b0), ready_us);
    end
  endtask

  initial begin
    // EN from unknown to low resets the controller, as at power-up
    #1 en = 1'b0;
    if (!$value$plusargs("record=%s", record) || !$value$plusargs("out=%s", path)) begin
      $display("records: give +record=probability|loop|calibration and +out=FILE");
      $fatal(1);
    end
    out = $fopen(path, "w");
    if (out == 0) begin
      $display("records: cannot write %s", path);
      $fatal(1);
    end
    if (record == "probability")
      probability();
    else if (record == "loop")
      loop();
    else if (record == "calibration")
      calibrations();
    else begin
      $display("records: unknown record %s", record);
      $fatal(1);
    end
    $fclose(out);
    $display("records: %s done at %.1f us, window %.2f ns", record, $realtime / 1000.0, model.window_ns);
    $finish;
  end

endmodule
