`timescale 1ns / 1ps

// Self-checking testbench of the sequencer driving the stage model
module sequencer_tb;

  localparam real PERIOD = 5000.0;
  localparam real HALF = PERIOD / 2.0;
  localparam real TOLERANCE = 1e-3;

  // Model, with an offset and an input difference that the short must remove
  localparam real GAIN = 2.0;
  localparam real VOCM = 0.6;
  localparam real OFFSET = 4e-3;
  localparam real SHORT_LEFT = 0.05;
  localparam real INPUT_P = 0.7;
  localparam real INPUT_N = 0.5;
  localparam real VIN = INPUT_P - INPUT_N;

  // Power-up: the bias must be up 20 us after a 5 us supply ramp
  localparam int PRECHARGE_EDGES = 7;
  localparam real PRECHARGE_MIN = 30000.0;

  // Test program, one row a slot
  localparam int SLOTS = 8;
  localparam int TEST_PERIODS = 51;
  typedef enum int {NONE, VGP, VGN, OUTP, OUTN} node_t;

  string slot_name[SLOTS] = '{"vgp in held reset", "vgn in held reset", "settle",
                              "offset, outp", "offset, outn", "sample", "gain, outp",
                              "gain, outn"};
  int slot_periods[SLOTS] = '{8, 8, 2, 8, 8, 1, 8, 8};
  bit slot_reset[SLOTS] = '{1, 1, 0, 0, 0, 0, 0, 0};
  bit slot_amplify[SLOTS] = '{0, 0, 0, 1, 1, 0, 1, 1};
  bit slot_short[SLOTS] = '{1, 1, 1, 1, 1, 0, 0, 0};
  bit [1:0] slot_select[SLOTS] = '{2'b10, 2'b11, 2'b00, 2'b00, 2'b01, 2'b00, 2'b00, 2'b01};
  node_t slot_node[SLOTS] = '{VGP, VGN, NONE, OUTP, OUTN, NONE, OUTP, OUTN};

  logic clk = 1'b0;
  logic rst_n;
  logic test_request = 1'b0;
  logic precharge, hold_reset, hold_amplify, short_inputs;
  logic mux_en, mux_sel0, mux_sel1, test_busy;
  real inp = INPUT_P;
  real inn = INPUT_N;
  real outp, outn, vgp, vgn, atest;

  sequencer dut (.*);

  stage_model #(
    .GAIN(GAIN),
    .VOCM(VOCM),
    .OFFSET(OFFSET),
    .SHORT_LEFT(SHORT_LEFT)
  ) stage (
    .clk, .hold_reset, .hold_amplify, .short_inputs, .mux_en, .mux_sel0, .mux_sel1,
    .inp, .inn, .outp, .outn, .vgp, .vgn, .atest
  );

  int failures = 0;
  int precharge_edges = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL %0.3f us: %s", $realtime / 1000.0, what);
  endtask

  always #(HALF) clk = ~clk;

  // Stimulus: power-up, two test requests, idle between and after
  int edges = 0;
  int test_starts[2] = '{10, 64};
  localparam int LAST_EDGE = 64 + TEST_PERIODS + 5;
  realtime released;

  // Released just before a rising edge, which gives the shortest precharge
  initial begin
    #1 rst_n = 1'b0;
    #(2 * PERIOD + HALF - 101.0);
    rst_n = 1'b1;
    released = $realtime;
  end

  always @(posedge clk) begin
    if (rst_n)
      edges <= edges + 1;
  end

  always @(negedge clk) begin
    test_request <= 1'b0;
    foreach (test_starts[k])
      if (edges + 1 == test_starts[k])
        test_request <= 1'b1;
  end

  // Slot and period of the period that a rising edge starts, slot -1 outside a test
  function automatic int position(input int rising, input bit want_period);
    int offset, result;
    result = want_period ? 0 : -1;
    for (int k = 0; k < 2; k++) begin
      offset = rising - test_starts[k];
      if (offset < TEST_PERIODS)
        for (int s = 0; s < SLOTS; s++) begin
          if (offset >= 0 && offset < slot_periods[s])
            result = want_period ? offset : s;
          offset -= slot_periods[s];
        end
    end
    return result;
  endfunction

  function automatic string state();
    return $sformatf("precharge %b hold_reset %b hold_amplify %b short %b mux_en %b sel %b%b busy %b",
                     precharge, hold_reset, hold_amplify, short_inputs, mux_en, mux_sel1,
                     mux_sel0, test_busy);
  endfunction

  // hold_reset follows its slot half a period late, at the falling edge
  task automatic check_outputs(input bit amplify_half);
    int slot, period, earlier_slot;
    bit want_precharge, want_reset, want_amplify, want_short, want_enable, want_busy;
    string where;

    slot = position(edges, 1'b0);
    period = position(edges, 1'b1);
    earlier_slot = position(edges - 1, 1'b0);
    want_precharge = edges < PRECHARGE_EDGES;
    want_busy = slot >= 0;
    want_amplify = slot >= 0 && slot_amplify[slot];
    want_short = slot >= 0 && slot_short[slot];
    want_enable = slot >= 0 && slot_node[slot] != NONE
                  && period != 0 && period != slot_periods[slot] - 1;
    if (amplify_half)
      want_reset = earlier_slot >= 0 && slot_reset[earlier_slot];
    else
      want_reset = slot >= 0 && slot_reset[slot];

    where = "idle";
    if (slot >= 0)
      where = $sformatf("%s, period %0d", slot_name[slot], period);
    if (precharge !== want_precharge || hold_reset !== want_reset || hold_amplify !== want_amplify
        || short_inputs !== want_short || mux_en !== want_enable || test_busy !== want_busy
        || (slot >= 0 && slot_node[slot] != NONE
            && {mux_sel1, mux_sel0} !== slot_select[slot]))
      fail($sformatf("%s, %0s half: %s", where, amplify_half ? "amplify" : "reset", state()));
  endtask

  // Model outputs at the end of a period
  task automatic check_model();
    int slot, period;
    real vod, vocm, node, want_vod;

    slot = position(edges, 1'b0);
    period = position(edges, 1'b1);
    if (slot < 0)
      return;
    vod = outp - outn;
    vocm = (outp + outn) / 2.0;

    if (slot_amplify[slot] && period == slot_periods[slot] - 1) begin
      want_vod = OFFSET + GAIN * VIN * (slot_short[slot] ? SHORT_LEFT : 1.0);
      if (vod - want_vod > TOLERANCE || want_vod - vod > TOLERANCE)
        fail($sformatf("%s: output %0.2f mV, expected %0.2f mV", slot_name[slot],
                       vod * 1e3, want_vod * 1e3));
      if (vocm - VOCM > TOLERANCE || VOCM - vocm > TOLERANCE)
        fail($sformatf("%s: output common mode %0.2f mV", slot_name[slot], vocm * 1e3));
    end

    if (slot_node[slot] != NONE && period == slot_periods[slot] - 2) begin
      case (slot_node[slot])
        VGP: node = vgp;
        VGN: node = vgn;
        OUTP: node = outp;
        default: node = outn;
      endcase
      if (atest - node > TOLERANCE || node - atest > TOLERANCE)
        fail($sformatf("%s: atest %0.2f mV from the node at the end of the window",
                       slot_name[slot], (atest - node) * 1e3));
    end
  endtask

  initial begin
    while (edges < LAST_EDGE) begin
      @(posedge clk);
      #(1000.0);
      check_outputs(1'b1);
      @(negedge clk);
      #(1000.0);
      check_outputs(1'b0);
      #(HALF - 1020.0);
      check_model();
    end
    if (precharge_edges == 0)
      fail("precharge never fell");
    $display("failures = %0d", failures);
    $finish(0);
  end

  // Precharge: falls six whole periods after the first rising edge, never returns
  always @(negedge precharge) begin
    #1;
    precharge_edges = edges;
    if (precharge_edges != PRECHARGE_EDGES)
      fail($sformatf("precharge fell at rising edge %0d", precharge_edges));
    if ($realtime - 1.0 - released < PRECHARGE_MIN)
      fail($sformatf("precharge lasted %0.2f us after reset", ($realtime - released) / 1000.0));
  end

  always @(posedge precharge)
    if (rst_n)
      fail("precharge rose again");

  // The clock generator's amplify phase: no phase shorter than half a period
  logic amplify;
  realtime phase_start = -PERIOD;

  assign amplify = (clk || hold_amplify) && !hold_reset;

  always @(amplify) begin
    if ($realtime - phase_start < HALF - 10.0)
      fail($sformatf("%s phase of %0.3f us", amplify ? "reset" : "amplify",
                     ($realtime - phase_start) / 1000.0));
    phase_start = $realtime;
  end

  // Order of short_inputs and hold_reset
  realtime short_start = 0.0;
  bit offset_hold = 1'b0;

  always @(posedge short_inputs)
    short_start = $realtime;

  always @(negedge hold_reset) begin
    if (rst_n === 1'b1) begin
      if (!short_inputs)
        fail("hold_reset fell with the inputs open");
      else if ($realtime - short_start < HALF)
        fail($sformatf("short_inputs rose only %0.3f us before hold_reset fell",
                       ($realtime - short_start) / 1000.0));
      offset_hold = short_inputs;
    end
  end

  always @(negedge short_inputs) begin
    #1;
    if (offset_hold && hold_amplify)
      fail("short_inputs fell during the held amplify of the offset readout");
    offset_hold = 1'b0;
  end

  // Interlock: a virtual ground is read only in held reset
  initial begin
    #(50.0);
    forever begin
      if (mux_en && mux_sel1 && !hold_reset)
        fail($sformatf("mux reads a virtual ground outside held reset: %s", state()));
      #(100.0);
    end
  end

endmodule
