`timescale 1ns / 1ps

module vref_ctrl_reset_tb;

  localparam real SETTLE_NS = 10.0;

  logic       pd = 1'b1;
  logic [4:0] trim = 5'bx;
  wire        seg1, seg2, seg4, seg8a, seg8b, seg8c, pd_n;

  // Each port of vref_ctrl has a signal of its own name here.
  vref_ctrl dut (.*);

  int unknown_outputs = 0;
  int checks = 0;

  // CHECKS
  task automatic check_output(input string name, input logic value);
    checks++;
    if ($isunknown(value)) begin
      unknown_outputs++;
      $display("UNKNOWN pd %b, trim %b: %s is %b", pd, trim, name, value);
    end
  endtask

  task automatic check_outputs;
    check_output("seg1", seg1);
    check_output("seg2", seg2);
    check_output("seg4", seg4);
    check_output("seg8a", seg8a);
    check_output("seg8b", seg8b);
    check_output("seg8c", seg8c);
    check_output("pd_n", pd_n);
  endtask

  // RESET AND EVERY CODE
  initial begin
    #(SETTLE_NS);
    check_outputs;

    for (int code = 0; code < 32; code++) begin
      trim = code;
      pd = 1'b0;
      #(SETTLE_NS);
      check_outputs;
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
