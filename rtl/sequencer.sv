// Power-up and production-test sequencer of the sample-and-hold-and-gain stage.
// After its reset it holds precharge high until six whole clock periods have passed since the
// first clock edge (30 to 35 us after the reset ends) while the bias starts, then
// leaves the stage in normal clocking. A test request runs a fixed program of slots: held reset
// with the inputs shorted while the mux reads vgp and vgn, two normal periods and then held
// amplify with the inputs still shorted while it reads outp and outn, one normal period that
// samples the tester's input, and held amplify on that sample while it reads them again.

module sequencer #(
  parameter int PRECHARGE_PERIODS = 6,
  parameter int SLOT_PERIODS = 8
) (
  input  logic clk,
  input  logic rst_n,
  input  logic test_request,
  output logic precharge,
  output logic hold_reset,
  output logic hold_amplify,
  output logic short_inputs,
  output logic mux_en,
  output logic mux_sel0,
  output logic mux_sel1,
  output logic test_busy
);

  // A held reset leaves the virtual grounds a few mV off vg_ref, and a held amplify straight
  // after it shows that five times over in its common mode. Two normal periods (SETTLE) come
  // first, so the offset is read at the normal output common mode.
  typedef enum logic [3:0] {
    IDLE,
    READ_VGP,
    READ_VGN,
    SETTLE,
    OFFSET_OUTP,
    OFFSET_OUTN,
    SAMPLE,
    GAIN_OUTP,
    GAIN_OUTN
  } slot_t;

  localparam int WIDTH = $clog2(SLOT_PERIODS > PRECHARGE_PERIODS + 1 ? SLOT_PERIODS : PRECHARGE_PERIODS + 1);
  localparam logic [WIDTH-1:0] LAST_PRECHARGE = WIDTH'(PRECHARGE_PERIODS);
  localparam logic [WIDTH-1:0] LAST_PERIOD = WIDTH'(SLOT_PERIODS - 1);

  slot_t slot, slot_next;
  logic [WIDTH-1:0] count, count_next;
  logic powering_up, powering_up_next;

  // Next slot and period
  always_comb begin
    slot_next = slot;
    count_next = count + 1'b1;
    powering_up_next = powering_up;

    if (powering_up) begin
      if (count == LAST_PRECHARGE) begin
        powering_up_next = 1'b0;
        count_next = '0;
      end
    end else if (slot == IDLE) begin
      count_next = '0;
      if (test_request)
        slot_next = READ_VGP;
    end else if (slot == SAMPLE || (slot == SETTLE && count == 1) || count == LAST_PERIOD) begin
      count_next = '0;
      if (slot == GAIN_OUTN)
        slot_next = IDLE;
      else
        slot_next = slot_t'(slot + 4'd1);
    end
  end

  // Outputs of the next slot
  logic hold_reset_next, hold_amplify_next, short_next, select_next, sel0_next, sel1_next;
  logic hold_reset_slot;

  always_comb begin
    hold_reset_next = 1'b0;
    hold_amplify_next = 1'b0;
    short_next = 1'b0;
    select_next = 1'b1;
    sel0_next = 1'b0;
    sel1_next = 1'b0;
    case (slot_next)
      READ_VGP:    begin hold_reset_next = 1'b1; short_next = 1'b1; sel1_next = 1'b1; end
      READ_VGN:    begin hold_reset_next = 1'b1; short_next = 1'b1; sel1_next = 1'b1; sel0_next = 1'b1; end
      SETTLE:      begin short_next = 1'b1; select_next = 1'b0; end
      OFFSET_OUTP: begin hold_amplify_next = 1'b1; short_next = 1'b1; end
      OFFSET_OUTN: begin hold_amplify_next = 1'b1; short_next = 1'b1; sel0_next = 1'b1; end
      GAIN_OUTP:   hold_amplify_next = 1'b1;
      GAIN_OUTN:   begin hold_amplify_next = 1'b1; sel0_next = 1'b1; end
      default:     select_next = 1'b0;
    endcase
  end

  // Outputs are registers, so none of them glitches. The mux stays off in the first and
  // last period of a slot: a selection or phase change never meets an open channel, and
  // vgp or vgn is only selected while the reset is held.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      slot <= IDLE;
      count <= '0;
      powering_up <= 1'b1;
      precharge <= 1'b1;
      hold_reset_slot <= 1'b0;
      hold_amplify <= 1'b0;
      short_inputs <= 1'b0;
      mux_en <= 1'b0;
      mux_sel0 <= 1'b0;
      mux_sel1 <= 1'b0;
      test_busy <= 1'b0;
    end else begin
      slot <= slot_next;
      count <= count_next;
      powering_up <= powering_up_next;
      precharge <= powering_up_next;
      hold_reset_slot <= hold_reset_next;
      hold_amplify <= hold_amplify_next;
      short_inputs <= short_next;
      mux_en <= select_next && count_next != '0 && count_next != LAST_PERIOD;
      mux_sel0 <= sel0_next;
      mux_sel1 <= sel1_next;
      test_busy <= slot_next != IDLE;
    end
  end

  // The clock generator forms amplify as (clk or hold_amplify) and not hold_reset. Raised on
  // the rising edge, hold_reset would follow clk by a clock-to-output delay and leave a runt
  // amplify phase at the start of every held reset, so it moves half a period later, while
  // clk is low. Its fall then meets hold_amplify already high and starts one clean amplify.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      hold_reset <= 1'b0;
    else
      hold_reset <= hold_reset_slot;
  end

endmodule
