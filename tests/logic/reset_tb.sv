`timescale 1ns / 1ps

// Reset test of the sequencer, RTL or gate netlist: no unknown output from reset on
module reset_tb;

  localparam real PERIOD = 5000.0;
  localparam real SETTLE = 100.0;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic test_request = 1'b0;
  wire precharge, hold_reset, hold_amplify, short_inputs;
  wire mux_en, mux_sel0, mux_sel1, test_busy;
  wire [7:0] outputs = {precharge, hold_reset, hold_amplify, short_inputs,
                        mux_en, mux_sel0, mux_sel1, test_busy};

  sequencer dut (.*);

  int failures = 0;
  int checks = 0;
  bit running = 1'b0;

  task automatic check(input string when);
    checks++;
    if ($isunknown(outputs)) begin
      failures++;
      $display("FAIL %0.3f us: unknown output %s: precharge %b hold_reset %b hold_amplify %b short %b mux_en %b sel %b%b busy %b",
               $realtime / 1000.0, when, precharge, hold_reset, hold_amplify, short_inputs,
               mux_en, mux_sel1, mux_sel0, test_busy);
    end
  endtask

  task automatic check_reset_values();
    if (outputs !== 8'b1000_0000) begin
      failures++;
      $display("FAIL %0.3f us: outputs %b in reset, expected 10000000", $realtime / 1000.0,
               outputs);
    end
  endtask

  always #(PERIOD / 2.0) clk = ~clk;

  // Every clock edge once the reset has been asserted
  always @(clk) begin
    if (running) begin
      #(SETTLE);
      check(clk ? "after a rising edge" : "after a falling edge");
    end
  end

  // Reset with the flip-flops unknown, then a test, then a reset in the middle of a test
  initial begin
    #(SETTLE);
    rst_n = 1'b0;
    running = 1'b1;
    #(SETTLE);
    check("in reset");
    check_reset_values();

    #(3 * PERIOD);
    rst_n = 1'b1;
    #(10 * PERIOD);
    test_request = 1'b1;
    #(PERIOD);
    test_request = 1'b0;
    #(60 * PERIOD);

    test_request = 1'b1;
    #(PERIOD);
    test_request = 1'b0;
    #(20.3 * PERIOD);
    rst_n = 1'b0;
    #(SETTLE);
    check("reset during a test");
    check_reset_values();
    #(2 * PERIOD);
    rst_n = 1'b1;
    #(10 * PERIOD);

    running = 1'b0;
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
