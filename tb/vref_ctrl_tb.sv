`timescale 1ns / 1ps

module vref_ctrl_tb;

  `include "vref_model_tt.svh"

  localparam real STEP_NS = 10.0;                  // model update step
  localparam real WAKE_NS = FIT_WAKE_S * 1e9;
  localparam real MARGIN_NS = 3.0 * STEP_NS;       // VREF is held between model steps
  localparam real SETTLE_NS = 10.0 * WAKE_NS;      // leaves exp(-46) of the step
  localparam real LINES_NS = 5.0 * STEP_NS;
  localparam real BAND = 0.01;

  logic       pd = 1'b1;
  logic [4:0] trim = 5'd0;
  logic       seg1, seg2, seg4, seg8a, seg8b, seg8c, pd_n;
  real        temp_c = 27.0;
  real        vref;

  // Each port of vref_ctrl and of vref_model has a signal of its own name here.
  vref_ctrl dut (.*);

  vref_model #(
      .A0_V(FIT_A0_V),
      .A31_V(FIT_A31_V),
      .B0_V_PER_K(FIT_B0_V_PER_K),
      .B31_V_PER_K(FIT_B31_V_PER_K),
      .C0_V_PER_K(FIT_C0_V_PER_K),
      .C31_V_PER_K(FIT_C31_V_PER_K),
      .WAKE_S(FIT_WAKE_S),
      .STEP_NS(STEP_NS)
  ) reference (.*);

  int failures = 0;
  int checks = 0;

  // CHECKS
  task automatic check(input bit passed, input string what);
    checks++;
    if (!passed) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  task automatic check_line(input string name, input logic actual, input logic expected, input int code);
    check(actual === expected,
          $sformatf("code %0d, pd %b: %s is %b, expected %b", code, pd, name, actual, expected));
  endtask

  // Expected values come from the code as a number, not from trim[4:3].
  task automatic check_lines(input int code);
    logic on;
    on = !pd;
    check_line("seg1", seg1, on && code % 2 == 1, code);
    check_line("seg2", seg2, on && (code / 2) % 2 == 1, code);
    check_line("seg4", seg4, on && (code / 4) % 2 == 1, code);
    check_line("seg8a", seg8a, on && code >= 8, code);
    check_line("seg8b", seg8b, on && code >= 16, code);
    check_line("seg8c", seg8c, on && code >= 24, code);
    check_line("pd_n", pd_n, !pd, code);
  endtask

  // SWEEP
  real early, woken, settled, previous;

  initial begin
    previous = 0.0;
    for (int code = 0; code < 32; code++) begin
      pd = 1'b1;
      trim = code;
      #(LINES_NS);
      check_lines(code);
      check(vref == 0.0, $sformatf("code %0d, pd 1: VREF is %g V, expected 0 V", code, vref));

      pd = 1'b0;
      #(WAKE_NS / 2.0);
      early = vref;
      #(WAKE_NS / 2.0 + MARGIN_NS);
      woken = vref;
      #(SETTLE_NS);
      settled = vref;
      check_lines(code);
      check(settled > 0.0, $sformatf("code %0d, pd 0: settled VREF is %g V", code, settled));
      check(settled - early > BAND * settled,
            $sformatf("code %0d: VREF is %g V at half the wake time, already within 1 %% of %g V",
                      code, early, settled));
      check(settled - woken <= BAND * settled && woken - settled <= BAND * settled,
            $sformatf("code %0d: VREF is %g V at the wake time, not within 1 %% of %g V",
                      code, woken, settled));
      if (code > 0)
        check(settled > previous,
              $sformatf("code %0d: settled VREF %.6f V is not above %.6f V at code %0d",
                        code, settled, previous, code - 1));
      previous = settled;
    end

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
