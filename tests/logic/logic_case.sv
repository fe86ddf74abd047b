// cesint_ctrl around the model, one offset
`timescale 1ns / 1ps

module logic_case #(
  parameter int    CODE = 32,          // code that cancels the offset, before clamping to 0..63
  parameter real   STEP_MV = 1.0,
  parameter real   SIGMA_MV = 0.0,     // comparator and kT/C noise each, with shot noise if not 0
  parameter int    SEED = 1,
  parameter real   PERIOD_NS = 50.0
) (
  input  logic clk,
  input  logic en,
  input  int   edges,                  // gated clock edges since EN rose
  input  real  iph_ua,
  input  real  iph_decided_ua,         // photocurrent of the frame that ABOVE now shows
  output int   failures,
  output int   checks,
  output int   ready_rises
);

  import frame_table::*;

  // offset that code CODE cancels, so that the search, which HALF makes
  // round, ends there with half a step to spare on either side
  localparam real OFFSET_MV = (CODE - 32) * STEP_MV;
  localparam int  EXPECTED  = CODE < 0 ? 0 : CODE > 63 ? 63 : CODE;
  localparam bit  NOISY     = SIGMA_MV > 0.0;
  localparam int  MAX_REPORTS = 8;

  string name;
  initial begin
    name = $sformatf("offset %+6.1f mV, step %0.1f mV", OFFSET_MV, STEP_MV);
    if (NOISY)
      name = {name, $sformatf(", noise %0.2f mV", SIGMA_MV)};
  end

  logic       dec, rst, sel, cond, s1, s2, inj, cmp, clr, ben, half, ready, above;
  logic [5:0] trim;

  cesint_ctrl dut (
    .clk, .en, .dec, .rst, .sel, .cond, .s1, .s2, .inj, .cmp, .clr, .ben,
    .half, .ready, .above, .trim
  );

  cesint_model #(
    .OFFSET_MV(OFFSET_MV), .STEP_MV(STEP_MV), .SIGMA_CMP_MV(SIGMA_MV), .SIGMA_KTC_MV(SIGMA_MV),
    .SHOT(NOISY), .SEED(SEED)
  ) model (
    .rst, .sel, .cond, .s1, .s2, .inj, .cmp, .clr, .ben, .half, .trim, .iph_ua, .dec
  );

  // model trip and sampled difference per uA over a window of four periods
  real trip_ua, mv_per_ua, sigma_mv;
  initial begin
    trip_ua   = model.C_SP_PF * model.VSP_V / (WINDOW_SLOTS * PERIOD_NS * 1.0e-3);
    mv_per_ua = model.GAIN * WINDOW_SLOTS * PERIOD_NS / model.C_NODE_PF;
    sigma_mv  = $sqrt(2.0) * SIGMA_MV;
  end

  initial begin
    failures    = 0;
    checks      = 0;
    ready_rises = 0;
  end

  // failure report
  task automatic fail(input string what);
    failures++;
    if (failures <= MAX_REPORTS)
      $display("  FAIL %s at %0.1f ns: %s", name, $realtime, what);
    if (failures == MAX_REPORTS)
      $display("  (%s: further failures counted, not printed)", name);
  endtask

  task automatic expect_bit(input string pin, input logic got, input logic want, input string where);
    if (got !== want)
      fail($sformatf("%s is %b, expected %b (%s)", pin, got, want, where));
  endtask

  // trip left by the residual offset of a code
  function automatic real trip_at(logic [5:0] code);
    return trip_ua - (OFFSET_MV - (code - 32.0) * STEP_MV) / mv_per_ua;
  endfunction

  // every pin against the frame table
  task automatic check(input logic second_half);
    logic [9:0] want;
    logic [5:0] want_trim;
    int         step, frame;
    real        trip, guard;
    string      where;

    checks++;
    want  = controls(en, edges, second_half);
    step  = step_of(en, edges);
    frame = step < 0 ? -1 : step / FRAME_SLOTS;
    if (en !== 1'b1)
      where = "EN low";
    else if (step < 0)
      where = "before the run";
    else
      where = $sformatf("frame %0d slot %0d, %0s half", frame, step % FRAME_SLOTS,
                        second_half ? "second" : "first");

    expect_bit("RST",  rst,  want[9], where);
    expect_bit("SEL",  sel,  want[8], where);
    expect_bit("COND", cond, want[7], where);
    expect_bit("S1",   s1,   want[6], where);
    expect_bit("S2",   s2,   want[5], where);
    expect_bit("INJ",  inj,  want[4], where);
    expect_bit("CMP",  cmp,  want[3], where);
    expect_bit("CLR",  clr,  want[2], where);
    expect_bit("BEN",  ben,  want[1], where);
    expect_bit("HALF", half, want[0], where);
    expect_bit("READY", ready, step >= READY_STEP, where);

    // trim code: each search step exactly, or within one code with noise
    want_trim = step < 0 ? 6'd0 : trim_in_frame(frame, EXPECTED);
    if (!NOISY || step < 0) begin
      if (trim !== want_trim)
        fail($sformatf("TRIM is %0d, expected %0d (%s)", trim, want_trim, where));
    end else if ($isunknown(trim))
      fail($sformatf("TRIM is %b (%s)", trim, where));
    else if (frame >= NORMAL_FRAME && (trim > EXPECTED + 1 || trim + 1 < EXPECTED))
      fail($sformatf("TRIM is %0d, expected %0d +/- 1 with noise (%s)", trim, EXPECTED, where));

    // ABOVE: the decision of the frame before, once READY is due
    // A current that lies within the guard of the trip, whose error is 30% of
    // the residual offset's shift and four sigma of noise, fails as unjudged,
    // so the schedule must stay clear of every case's trip.
    if (step < READY_STEP)
      expect_bit("ABOVE", above, 1'b0, where);
    else if ($isunknown(trim))
      fail($sformatf("ABOVE not judged, TRIM unknown (%s)", where));
    else begin
      trip  = trip_at(trim);
      guard = 0.1 + 0.3 * (trip > trip_ua ? trip - trip_ua : trip_ua - trip) + 4.0 * sigma_mv / mv_per_ua;
      if ((iph_decided_ua > trip ? iph_decided_ua - trip : trip - iph_decided_ua) < guard)
        fail($sformatf("%0.2f uA is too near the trip of %0.3f uA to judge ABOVE (%s)",
                       iph_decided_ua, trip, where));
      else
        expect_bit("ABOVE", above, iph_decided_ua > trip, $sformatf("%s, %0.2f uA", where, iph_decided_ua));
    end
  endtask

  // sample each half slot, and just after EN falls
  always @(posedge clk) begin
    #(PERIOD_NS / 4);
    check(1'b0);
  end

  always @(negedge clk) begin
    #(PERIOD_NS / 4);
    check(1'b1);
  end

  always @(negedge en) begin
    #1;
    check(1'b0);
  end

  // calibration result
  realtime enabled_at;
  always @(posedge en)
    enabled_at = $realtime;

  always @(posedge ready) begin
    ready_rises++;
    $display("  %s: READY %0.3f us after EN, trim %0d, expected %0d, trip %0.3f uA", name,
             ($realtime - enabled_at) / 1000.0, trim, EXPECTED, trip_at(trim));
  end

endmodule
