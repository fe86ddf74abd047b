// cesint frame table
`timescale 1ns / 1ps

package frame_table;

  localparam int FRAME_SLOTS = 8;
  localparam int NORMAL_FRAME = 7;
  localparam int WINDOW_SLOTS = 4;

  // EN synchroniser and run flag: the run starts on the third gated edge
  localparam int START_EDGE = 3;

  // READY rises with the decision of the first normal frame
  localparam int READY_STEP = (NORMAL_FRAME + 1) * FRAME_SLOTS;

  // slots since the run started, or -1 before it
  function automatic int step_of(logic en, int edges);
    return (en === 1'b1 && edges >= START_EDGE) ? edges - START_EDGE : -1;
  endfunction

  // slot whose falling edge holds A, closes S2 and raises INJ
  localparam int HOLD_SLOT = 1;

  // controls {rst, sel, cond, s1, s2, inj, cmp, clr, ben, half}
  // S1, S2 and INJ's rise change on the falling edge, so the first half of a
  // slot shows what the slot before set, which is nothing in the run's first
  // slot.
  function automatic logic [9:0] controls(logic en, int edges, logic second_half);
    int   step, frame, slot;
    logic calibrating, next_calibrating, rst, cond, s1, s2, inj, cmp;
    if (en !== 1'b1)
      return 10'b0000000_10_0;
    step = step_of(en, edges);
    if (step < 0)
      return 10'b0000000_01_0;

    frame = step / FRAME_SLOTS;
    slot  = step % FRAME_SLOTS;
    calibrating      = frame < NORMAL_FRAME;
    next_calibrating = frame + 1 < NORMAL_FRAME;

    rst  = slot == 0 || slot == 7;
    cond = (slot == 0 && calibrating) || (slot == 7 && next_calibrating);
    cmp  = slot == 6;
    if (second_half) begin
      s1  = slot == 7 || slot == 0;
      s2  = slot >= HOLD_SLOT && slot <= 4;
      inj = !calibrating && slot >= HOLD_SLOT && slot <= 6;
    end else begin
      s1  = step > 0 && (slot == 0 || slot == 1);
      s2  = slot > HOLD_SLOT && slot <= 5;
      inj = !calibrating && slot > HOLD_SLOT && slot <= 6;
    end
    return {rst, 1'b1, cond, s1, s2, inj, cmp, 1'b0, 1'b1, calibrating};
  endfunction

  // trim code in each frame of a search that ends at code
  function automatic logic [5:0] trim_in_frame(int frame, logic [5:0] code);
    int tried;
    if (frame <= 0)
      return 6'd0;
    if (frame >= NORMAL_FRAME)
      return code;
    tried = NORMAL_FRAME - 1 - frame;
    return ((code >> (tried + 1)) << (tried + 1)) | (6'd1 << tried);
  endfunction

endpackage
