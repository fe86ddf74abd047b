// cesint_ctrl reset test
`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD = 50.0;
  localparam int  OUTPUTS = 18;
  localparam int  MIN_CHECKS = 500;
  localparam int  CALIBRATIONS = 2;

  // every input starts unknown
  logic clk = 1'bx;
  logic en  = 1'bx;
  logic dec = 1'bx;

  logic       rst, sel, cond, s1, s2, inj, cmp, clr, ben, half, ready, above;
  logic [5:0] trim;

  cesint_ctrl dut (
    .clk, .en, .dec, .rst, .sel, .cond, .s1, .s2, .inj, .cmp, .clr, .ben,
    .half, .ready, .above, .trim
  );

  wire [OUTPUTS-1:0] outputs = {rst, sel, cond, s1, s2, inj, cmp, clr, ben, half, ready, above, trim};

  function automatic string output_name(int i);
    case (i)
      17: return "RST";
      16: return "SEL";
      15: return "COND";
      14: return "S1";
      13: return "S2";
      12: return "INJ";
      11: return "CMP";
      10: return "CLR";
      9: return "BEN";
      8: return "HALF";
      7: return "READY";
      6: return "ABOVE";
      default: return $sformatf("TRIM[%0d]", i);
    endcase
  endfunction

  // 20 MHz clock after an unknown start
  initial begin
    #5 clk = 1'b0;
    forever #(PERIOD / 2) clk = ~clk;
  end

  // comparator latch: unknown until its first strobe after enable, then a
  // seeded sequence
  integer seed = 7;
  logic   strobed = 1'b0;
  always @(posedge cmp) begin
    strobed = 1'b1;
    dec = $random(seed);
  end

  always @(negedge en) begin
    strobed = 1'b0;
    dec = 1'bx;
  end

  // unknown outputs once EN has been driven low
  logic                armed = 1'b0;
  logic [OUTPUTS-1:0]  unknown = '0;
  int                  checks = 0;
  int                  ready_rises = 0;

  task automatic check(input string when);
    checks++;
    for (int i = 0; i < OUTPUTS; i++)
      if ($isunknown(outputs[i]) && !unknown[i]) begin
        unknown[i] = 1'b1;
        $display("  FAIL %s is %b at %0.1f ns (%s)", output_name(i), outputs[i], $realtime, when);
      end
  endtask

  always @(outputs) begin
    #0.01;
    if (armed)
      check("after a change");
  end

  always @(clk) begin
    #(PERIOD / 4);
    if (armed)
      check("mid half period");
  end

  always @(posedge ready)
    ready_rises++;

  // EN sequence
  task automatic wait_until(input real t);
    #(t - $realtime);
  endtask

  task automatic set_en(input logic level, input string what);
    en = level;
    $display("%8.3f us  EN %s: %s", $realtime / 1000.0, level ? "rises" : "falls", what);
  endtask

  initial begin
    $display("reset test of cesint_ctrl: inputs unknown at power-up, DEC unknown until its first strobe");
    wait_until(20);     set_en(1'b0, "first driven, low");
    #1 armed = 1'b1;
    check("EN low");
    wait_until(1010);   set_en(1'b1, "with CLK low");
    wait_until(8620);   set_en(1'b0, "in a decision frame");
    wait_until(9040);   set_en(1'b1, "with CLK high");
    wait_until(12990);  set_en(1'b0, "after READY");
    wait_until(13110);  set_en(1'b1, "pulse over one clock edge");
    wait_until(13140);  set_en(1'b0, "end of pulse");
    wait_until(13500);
    report();
    $finish;
  end

  // a test that did not run its sequence prints no figure
  task automatic report();
    $display("checks %0d, READY rose %0d times", checks, ready_rises);
    if (checks < MIN_CHECKS || ready_rises != CALIBRATIONS)
      $fatal(1, "reset test incomplete: %0d checks (at least %0d), READY rose %0d times (expected %0d)",
             checks, MIN_CHECKS, ready_rises, CALIBRATIONS);
    $display("unknown_outputs = %0d", $countones(unknown));
  endtask

endmodule
