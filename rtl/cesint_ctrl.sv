// cesint frame control
`timescale 1ns / 1ps

module cesint_ctrl (
  input  logic       clk,
  input  logic       en,
  input  logic       dec,
  output logic       rst,
  output logic       sel,
  output logic       cond,
  output logic       s1,
  output logic       s2,
  output logic       inj,
  output logic       cmp,
  output logic       clr,
  output logic       ben,
  output logic       half,
  output logic       ready,
  output logic       above,
  output logic [5:0] trim
);

  localparam logic [2:0] NORMAL = 3'd7;

  // slot whose falling edge holds A, closes S2 and raises INJ
  localparam logic [2:0] HOLD = 3'd1;
  // slot whose falling edge holds B
  localparam logic [2:0] LAST = 3'd5;

  // clock gate and bias
  logic gclk;
  assign gclk = clk & en;
  assign ben  = en;
  assign clr  = ~en;

  // enable synchroniser
  logic sync1, sync2;
  always_ff @(posedge gclk or negedge en)
    if (!en) begin
      sync1 <= 1'b0;
      sync2 <= 1'b0;
    end else begin
      sync1 <= 1'b1;
      sync2 <= sync1;
    end

  // frame position and its next value
  logic       run, run_next, wrap, calibrating_next, calibration_follows;
  logic [2:0] slot, slot_next, frame, frame_next;

  always_comb begin
    wrap                = run && slot == 3'd7;
    run_next            = run | sync2;
    slot_next           = run ? slot + 3'd1 : 3'd0;
    frame_next          = (wrap && frame != NORMAL) ? frame + 3'd1 : frame;
    calibrating_next    = frame_next != NORMAL;
    calibration_follows = frame_next < NORMAL - 3'd1;
  end

  always_ff @(posedge gclk or negedge en)
    if (!en) begin
      run   <= 1'b0;
      slot  <= 3'd0;
      frame <= 3'd0;
    end else begin
      run   <= run_next;
      slot  <= slot_next;
      frame <= frame_next;
    end

  // rising-edge controls
  // Each control is registered from the slot that the edge starts. A
  // calibration frame is a decision frame without INJ, and COND conditions
  // the node during the resets that start calibration frames.
  logic inj_pos;
  always_ff @(posedge gclk or negedge en)
    if (!en) begin
      sel     <= 1'b0;
      rst     <= 1'b0;
      cond    <= 1'b0;
      inj_pos <= 1'b0;
      cmp     <= 1'b0;
      half    <= 1'b0;
    end else begin
      sel     <= run_next;
      rst     <= run_next && (slot_next == 3'd7 || slot_next < HOLD);
      cond    <= run_next && ((slot_next == 3'd0 && calibrating_next)
                              || (slot_next == 3'd7 && calibration_follows));
      inj_pos <= run_next && !calibrating_next && slot_next >= HOLD && slot_next <= 3'd6;
      cmp     <= run_next && slot_next == 3'd6;
      half    <= run_next && calibrating_next;
    end

  // falling-edge controls
  // S1 opens, S2 closes and INJ rises on the falling edge in slot HOLD, so A
  // is held once COL has settled to its lag behind the ramp. The switch
  // drivers put the three in that order. S2 opens on the falling edge in
  // slot LAST, four periods later.
  logic inj_neg;
  always_ff @(negedge gclk or negedge en)
    if (!en) begin
      s1      <= 1'b0;
      s2      <= 1'b0;
      inj_neg <= 1'b0;
    end else begin
      s1      <= run && (slot == 3'd7 || slot < HOLD);
      s2      <= run && slot >= HOLD && slot < LAST;
      inj_neg <= run && frame == NORMAL && slot >= HOLD && slot <= 3'd6;
    end

  // INJ rises on the falling edge and falls when the reset starts
  assign inj = inj_pos & inj_neg;

  // trim search, bit b tried in frame 6-b
  always_ff @(posedge gclk or negedge en)
    if (!en)
      trim <= 6'd0;
    else if (wrap)
      for (int b = 0; b < 6; b++) begin
        if (frame == 3'(6 - b)) trim[b] <= dec;
        if (frame == 3'(5 - b)) trim[b] <= 1'b1;
      end

  // decisions
  always_ff @(posedge gclk or negedge en)
    if (!en) begin
      above <= 1'b0;
      ready <= 1'b0;
    end else if (wrap && frame == NORMAL) begin
      above <= dec;
      ready <= 1'b1;
    end

endmodule
