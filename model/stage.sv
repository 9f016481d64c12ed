`timescale 1ns / 1ps

// Real-number model of the sample-and-hold-and-gain stage
module stage_model #(
  parameter real GAIN = 2.0,          // differential output over the sampled input difference
  parameter real TAU = 150e-9,        // amplify time constant, s
  parameter real V_RESET = 0.2,       // outputs and virtual grounds in reset, V
  parameter real VOCM = 0.6,          // output common mode in amplify, V
  parameter real OFFSET = 0.0,        // differential output at zero input, V
  parameter real SHORT_LEFT = 0.05,   // share of the input difference that short_inputs leaves
  parameter real READ_TAU = 3e-6,     // mux channel and pad, s
  parameter real STEP = 1e-9          // output update interval, s
) (
  input  logic clk,
  input  logic hold_reset,
  input  logic hold_amplify,
  input  logic short_inputs,
  input  logic mux_en,
  input  logic mux_sel0,
  input  logic mux_sel1,
  input  real  inp,
  input  real  inn,
  output real  outp,
  output real  outn,
  output real  vgp,
  output real  vgn,
  output real  atest
);

  // Phases as the clock generator makes them
  logic amplify;
  assign amplify = (clk || hold_amplify) && !hold_reset;

  // Sample at the end of reset
  real sample = 0.0;
  real amplify_start = 0.0;

  always @(posedge amplify) begin
    sample = (inp - inn) * (short_inputs ? SHORT_LEFT : 1.0);
    amplify_start = $realtime;
  end

  // One time constant from the reset level
  real settled_fraction, vod, vocm, read_target;
  logic reading;

  initial begin
    outp = V_RESET;
    outn = V_RESET;
    vgp = V_RESET;
    vgn = V_RESET;
    atest = 0.0;
  end

  always #(STEP * 1e9) begin
    if (amplify) begin
      settled_fraction = 1.0 - $exp(-($realtime - amplify_start) * 1e-9 / TAU);
      vod = (GAIN * sample + OFFSET) * settled_fraction;
      vocm = V_RESET + (VOCM - V_RESET) * settled_fraction;
    end else begin
      vod = 0.0;
      vocm = V_RESET;
    end
    outp = vocm + vod / 2.0;
    outn = vocm - vod / 2.0;

    // Test mux: virtual grounds only while ph1e is high, pad floats when off
    reading = mux_en && (!mux_sel1 || !amplify);
    case ({mux_sel1, mux_sel0})
      2'b00: read_target = outp;
      2'b01: read_target = outn;
      2'b10: read_target = vgp;
      default: read_target = vgn;
    endcase
    if (reading)
      atest = atest + (read_target - atest) * (1.0 - $exp(-STEP / READ_TAU));
  end

endmodule
