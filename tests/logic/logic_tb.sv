// cesint_ctrl logic bench
`timescale 1ns / 1ps

module logic_tb;

  localparam real PERIOD = 50.0;
  localparam int  CASES = 12;
  localparam int  MIN_CHECKS = 800;
  localparam int  CALIBRATIONS = 2;

  // offset cases: the code that cancels each offset, its trim step and noise
  function automatic int case_code(int i);
    case (i)
      0: return 32;        // no offset
      1: return 31;
      2: return 42;        // alternating bits
      3: return 0;         // ends of the range
      4: return 63;
      5: return -5;        // beyond the range
      6: return 67;
      7: return 13;
      8: return 45;
      9: return 21;
      10: return 50;
      default: return 40;
    endcase
  endfunction

  function automatic real case_step_mv(int i);
    case (i)
      7, 8: return 0.8;
      9, 10: return 1.4;
      default: return 1.0;
    endcase
  endfunction

  function automatic real case_sigma_mv(int i);
    return i == 11 ? 0.25 : 0.0;
  endfunction

  // photocurrent of successive decision frames
  function automatic real schedule_ua(int frame);
    case (frame % 16)
      0: return 1.7;
      1: return 2.3;
      2: return 1.6;
      3: return 2.4;
      4: return 0.0;
      5: return 3.0;
      6: return 2.3;
      7: return 1.7;
      8: return 10.0;
      9: return 50.0;
      10: return 1.6;
      11: return 2.4;
      12: return 0.5;
      13: return 2.3;
      14: return 2.3;
      default: return 1.7;
    endcase
  endfunction

  logic clk = 1'b0;
  logic en  = 1'bx;
  real  iph_ua = 0.0;
  real  iph_decided_ua = 0.0;

  // 20 MHz clock
  always #(PERIOD / 2) clk = ~clk;

  // reference position: edges of CLK gated by EN
  wire clk_gated = clk & en;
  int  edges = 0;
  always @(posedge clk_gated or negedge en)
    if (!en)
      edges <= 0;
    else
      edges <= edges + 1;

  // photocurrent: dark in calibration, from the schedule in decision frames
  int decision_frames = 0;
  always @(posedge clk) begin
    #1;
    if (en === 1'b1 && edges >= frame_table::START_EDGE
        && (edges - frame_table::START_EDGE) % frame_table::FRAME_SLOTS == 0) begin
      iph_decided_ua = iph_ua;
      if ((edges - frame_table::START_EDGE) / frame_table::FRAME_SLOTS >= frame_table::NORMAL_FRAME) begin
        iph_ua = schedule_ua(decision_frames);
        decision_frames++;
      end else
        iph_ua = 0.0;
    end
  end

  // cases
  int failures [CASES];
  int checks [CASES];
  int ready_rises [CASES];

  for (genvar i = 0; i < CASES; i++) begin : cases
    logic_case #(
      .CODE(case_code(i)), .STEP_MV(case_step_mv(i)),
      .SIGMA_MV(case_sigma_mv(i)), .SEED(11 + i), .PERIOD_NS(PERIOD)
    ) bench (
      .clk, .en, .edges, .iph_ua, .iph_decided_ua,
      .failures(failures[i]), .checks(checks[i]), .ready_rises(ready_rises[i])
    );
  end

  // EN sequence
  task automatic wait_until(input real t);
    #(t - $realtime);
  endtask

  task automatic set_en(input logic level, input string what);
    en = level;
    iph_ua = 0.0;
    $display("%8.3f us  EN %s: %s", $realtime / 1000.0, level ? "rises" : "falls", what);
  endtask

  initial begin
    $display("logic bench: %0d cases of cesint_ctrl around cesint_model", CASES);
    wait_until(10);     set_en(1'b0, "held low from power-up");
    wait_until(1010);   set_en(1'b1, "pulse over one clock edge");
    wait_until(1030);   set_en(1'b0, "end of pulse");
    wait_until(1210);   set_en(1'b1, "pulse over two clock edges");
    wait_until(1290);   set_en(1'b0, "end of pulse");
    wait_until(1410);   set_en(1'b1, "pulse over three clock edges");
    wait_until(1560);   set_en(1'b0, "in the first slot of the run");
    wait_until(2010);   set_en(1'b1, "with CLK low");
    wait_until(3640);   set_en(1'b0, "in frame 3 while CMP is high");
    wait_until(4040);   set_en(1'b1, "with CLK high");
    wait_until(14290);  set_en(1'b0, "in a decision frame while INJ is high");
    wait_until(15010);  set_en(1'b1, "with CLK low");
    wait_until(20440);  set_en(1'b0, "in a decision frame");
    wait_until(21000);
    report();
    $finish;
  end

  // totals, and a bench that did not run its cases fails
  task automatic report();
    int total;
    total = 0;
    for (int i = 0; i < CASES; i++) begin
      if (checks[i] < MIN_CHECKS) begin
        $display("  FAIL case %0d: %0d checks, at least %0d expected", i, checks[i], MIN_CHECKS);
        total++;
      end
      if (ready_rises[i] != CALIBRATIONS) begin
        $display("  FAIL case %0d: READY rose %0d times, expected %0d", i, ready_rises[i], CALIBRATIONS);
        total++;
      end
      total += failures[i];
    end
    $display("decision frames %0d, checks %0d per case", decision_frames, checks[0]);
    $display("failures = %0d", total);
  endtask

endmodule
