"""Parameters of the real-number model from the stage at one corner, and the model against it."""

import math
import os
import re
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
from logs import first_failure  # noqa: E402
from waves import WaveError, high_windows, read_waves, value_at  # noqa: E402

MODEL = os.path.join(ROOT, "model", "stage.sv")

VICM = 0.6
FULL_SCALE = 0.25        # differential at the pins, +/-
PERIOD = 5e-6
FIRST_LEVEL = 35e-6      # start of the reset phase that takes the first level
SAMPLE_LEAD = 10e-9      # pins and outputs are read just before the clock edges

# Share of full scale a period: zero and quarter scale for the parameters, then the checks
LEVELS = (0.0, 0.25, 0.5, -0.5, 1.0, -1.0)
ZERO, QUARTER = 0, 1
CHECKED = (2, 3, 4, 5)
LEVEL_TOLERANCE = 0.1    # share of full scale that a pin difference may stray from its level

# The settling fit keeps the part of the quarter-scale step between these shares of the step
FIT_HIGH = 0.5
FIT_LOW = 0.02
FIT_POINTS = 5

COLUMNS = ["v(clk)", "v(outp)", "v(outn)", "v(inp)", "v(inn)"]
END_MARK = "model record written"


class ModelError(Exception):
    pass


# Stage deck

def source(name, sign):
    """PWL of one input source: each level from the start of its reset phase."""
    points = [f"0 {VICM}"]
    previous = VICM
    for index, level in enumerate(LEVELS):
        value = VICM + sign * level * FULL_SCALE / 2
        start = (FIRST_LEVEL + index * PERIOD) * 1e6
        points.append(f"{start:g}u {previous:.6g} {start + 0.002:g}u {value:.6g}")
        previous = value
    lines = [f"{name} sig{name[-1]} 0 pwl({points[0]}"]
    lines += [f"+ {point}" for point in points[1:]]
    lines[-1] += ")"
    return lines


def stage_deck(header, netlist):
    stop = (FIRST_LEVEL + len(LEVELS) * PERIOD) * 1e6 + 0.1
    save_from = (FIRST_LEVEL - PERIOD / 2) * 1e6 - 0.5
    return "\n".join([
        "* model: stage at the corner, zero and quarter scale, then mid and full scale",
        f".include {header}",
        f".include {netlist}",
        f".include {os.path.join(ROOT, 'cells', 'stage.spice')}",
        f".include {os.path.join(ROOT, 'benches', 'harness.spice')}",
        "",
        "* Supply ramp and power-up precharge",
        "vsupply vdd 0 pwl(0 0 5u {vdd})",
        "vpre pre 0 pwl(0 0 5u {vdd} 15u {vdd} 15.002u 0)",
        "",
        "* Clock: amplify from 7.5 us + 5k us, reset from 10 us + 5k us",
        "vclk clk 0 pulse(0 {vdd} 7.5u 2n 2n {2.5u - 2n} 5u)",
        "",
        "* A level a period, changed at the start of reset so that it is steady when sampled",
        *source("vsigp", 1),
        *source("vsign", -1),
        f"vvcm vcmsrc 0 {VICM}",
        "",
        "xh vdd 0 sigp sign vcmsrc clk 0 0 pre 0 0 0 0 outp outn atest inp inn harness",
        "",
        ".save v(clk) v(outp) v(outn) v(inp) v(inn)",
        "",
        ".control",
        "set num_threads=1",
        # the step testbench's time steps, whose figures moved little against 2 ns steps
        f"tran 2n {stop:g}u {save_from:g}u 10n",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata model.dat v(clk) v(outp) v(outn) v(inp) v(inn)",
        f"echo {END_MARK}",
        ".endc",
        "",
        ".end",
    ]) + "\n"


def check_log(path, returncode=0):
    """Raise unless the ngspice log is there, clean and complete."""
    try:
        with open(path) as handle:
            log = handle.read()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    if returncode != 0:
        raise ModelError(f"ngspice exited with {returncode}, see {path}")
    line = first_failure(log, (r"timestep too small",))
    if line is not None:
        raise ModelError(f"ngspice: {line} (see {path})")
    if not re.search(rf"^{END_MARK}\s*$", log, re.M):
        raise ModelError(f"ngspice log {path} ends before the record was written")


def simulate_stage(header, netlist, folder):
    deck = os.path.join(folder, "model.sp")
    with open(deck, "w") as handle:
        handle.write(stage_deck(header, netlist))
    log = os.path.join(folder, "model.log")
    try:
        with open(log, "w") as handle:
            run = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                 stderr=subprocess.STDOUT, timeout=3600)
    except FileNotFoundError:
        raise ModelError("ngspice not found") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"ngspice timed out on {deck}") from None
    check_log(log, run.returncode)
    return os.path.join(folder, "model.dat")


# Parameters from the transistors

def periods(waves):
    """(reset end, amplify end) of each level's period, in the order of LEVELS."""
    time = waves["time"]
    windows = [window for window in high_windows(time, waves["v(clk)"])
               if window[0] > FIRST_LEVEL]
    if len(windows) < len(LEVELS):
        raise ModelError(f"{len(windows)} amplify phases after the first level, "
                         f"not {len(LEVELS)}")
    return [(start - SAMPLE_LEAD, end - SAMPLE_LEAD) for start, end in windows[:len(LEVELS)]]


def points(waves):
    """Pin difference at the end of reset, outputs at both ends, for each period."""
    time = waves["time"]
    result = []
    for index, (sampled, settled) in enumerate(periods(waves)):
        point = {
            "sampled": sampled,
            "settled": settled,
            "vid": value_at(time, waves["v(inp)"] - waves["v(inn)"], sampled),
            "reset_cm": value_at(time, waves["v(outp)"] + waves["v(outn)"], sampled) / 2,
            "outp": value_at(time, waves["v(outp)"], settled),
            "outn": value_at(time, waves["v(outn)"], settled),
        }
        level = LEVELS[index] * FULL_SCALE
        if abs(point["vid"] - level) > LEVEL_TOLERANCE * FULL_SCALE:
            raise ModelError(f"pin difference {point['vid']:.4g} V in period {index}, "
                             f"not near {level:.4g} V")
        result.append(point)
    return result


def settling_tau(time, vod, start, end):
    """Time constant of an exponential fitted to vod between start and end."""
    inside = (time >= start) & (time <= end)
    t, v = time[inside], vod[inside]
    if len(t) < 2:
        raise ModelError("no amplify phase to fit the time constant to")
    step = v[-1] - v[0]
    if abs(step) < 1e-3:
        raise ModelError("the quarter-scale output does not move")
    share = (v[-1] - v) / step
    kept = (share > FIT_LOW) & (share < FIT_HIGH)
    if np.count_nonzero(kept) < FIT_POINTS:
        raise ModelError("too few points to fit the time constant to")
    slope = np.polyfit(t[kept], np.log(share[kept]), 1)[0]
    if not slope < 0:
        raise ModelError("the quarter-scale output does not settle")
    return -1.0 / slope


def parameters(waves):
    """Model parameters from the zero and quarter-scale periods."""
    found = points(waves)
    zero, quarter = found[ZERO], found[QUARTER]

    def vod(point):
        return point["outp"] - point["outn"]

    def vocm(point):
        return (point["outp"] + point["outn"]) / 2

    span = quarter["vid"] - zero["vid"]
    if abs(span) < 1e-3:
        raise ModelError("zero and quarter scale have the same pin difference")
    gain = (vod(quarter) - vod(zero)) / span

    time = waves["time"]
    amplify_start = quarter["sampled"] + SAMPLE_LEAD
    tau = settling_tau(time, waves["v(outp)"] - waves["v(outn)"], amplify_start,
                       quarter["settled"])
    return {
        "gain": gain,
        "tau": tau,
        "v_reset": (zero["reset_cm"] + quarter["reset_cm"]) / 2,
        "vocm": (vocm(zero) + vocm(quarter)) / 2,
        # the line through both points, at zero pin difference
        "offset": vod(zero) - gain * zero["vid"],
    }, found


# Model in Icarus

BENCH = """`timescale 1ns / 1ps

module model_bench;
  logic clk = 1'b0;
  real inp = {vicm}, inn = {vicm};
  real outp, outn, vgp, vgn, atest;

  stage_model #(
    .GAIN({gain:.12g}), .TAU({tau:.12g}), .V_RESET({v_reset:.12g}), .VOCM({vocm:.12g}),
    .OFFSET({offset:.12g})
  ) stage (
    .clk(clk), .hold_reset(1'b0), .hold_amplify(1'b0), .short_inputs(1'b0), .mux_en(1'b0),
    .mux_sel0(1'b0), .mux_sel1(1'b0), .inp(inp), .inn(inn), .outp(outp), .outn(outn),
    .vgp(vgp), .vgn(vgn), .atest(atest)
  );

  // Clock and pins as the transistor run saw them
  integer stimulus, count, level;
  real at, pin_p, pin_n;
  initial begin
    stimulus = $fopen("{stimulus}", "r");
    if (stimulus == 0) begin
      $display("error: no stimulus file");
      $finish;
    end
    count = $fscanf(stimulus, "%f %d %f %f\\n", at, level, pin_p, pin_n);
    while (count == 4) begin
      if (at > $realtime) #(at - $realtime);
      clk = level;
      inp = pin_p;
      inn = pin_n;
      count = $fscanf(stimulus, "%f %d %f %f\\n", at, level, pin_p, pin_n);
    end
  end

  // Outputs at the probe instants
  integer probes, found;
  real instant;
  initial begin
    probes = $fopen("{probes}", "r");
    if (probes == 0) begin
      $display("error: no probe file");
      $finish;
    end
    found = $fscanf(probes, "%f\\n", instant);
    while (found == 1) begin
      #(instant - $realtime);
      $display("probe %.6f %.9f %.9f", $realtime, outp, outn);
      found = $fscanf(probes, "%f\\n", instant);
    end
    $display("done");
    $finish;
  end
endmodule
"""


def model_bench(values, stimulus, probes):
    return BENCH.format(vicm=VICM, stimulus=stimulus, probes=probes, **values)


def write_stimulus(waves, path):
    """Clock as a logic level and both pins, at every point of the record, times in ns."""
    clock = waves["v(clk)"]
    high = clock > (np.max(clock) + np.min(clock)) / 2
    with open(path, "w") as handle:
        for at, level, pin_p, pin_n in zip(waves["time"], high, waves["v(inp)"], waves["v(inn)"]):
            handle.write(f"{at * 1e9:.6f} {int(level)} {pin_p:.9f} {pin_n:.9f}\n")


def read_probes(output, instants):
    """(outp, outn) at each instant from the bench's output; raises on anything else."""
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    probes = [line for line in lines if line.startswith("probe")]
    if "done" not in lines:
        raise ModelError("the model bench did not finish")
    if any(line.lower().startswith("error") for line in lines):
        raise ModelError("the model bench reported an error")
    if len(probes) != len(instants):
        raise ModelError(f"{len(probes)} model probes, not {len(instants)}")
    values = []
    for line, instant in zip(probes, instants):
        fields = line.split()
        try:
            if len(fields) != 4:
                raise ValueError
            at, outp, outn = (float(field) for field in fields[1:])
        except ValueError:
            raise ModelError(f"unreadable model probe: {line}") from None
        if abs(at - instant * 1e9) > 1e-3 or not (math.isfinite(outp) and math.isfinite(outn)):
            raise ModelError(f"model probe out of place or not a number: {line}")
        values.append((outp, outn))
    return values


def simulate_model(values, waves, instants, folder):
    stimulus = os.path.join(folder, "model_stimulus.txt")
    probes = os.path.join(folder, "model_probes.txt")
    bench = os.path.join(folder, "model_bench.sv")
    compiled = os.path.join(folder, "model_bench.vvp")
    write_stimulus(waves, stimulus)
    with open(probes, "w") as handle:
        handle.writelines(f"{instant * 1e9:.6f}\n" for instant in instants)
    with open(bench, "w") as handle:
        handle.write(model_bench(values, stimulus, probes))
    try:
        build = subprocess.run(["iverilog", "-g2012", "-o", compiled, bench, MODEL],
                               capture_output=True, text=True, timeout=300)
        if build.returncode != 0:
            raise ModelError(f"iverilog: {(build.stdout + build.stderr).strip()}")
        run = subprocess.run(["vvp", "-n", compiled], cwd=folder, capture_output=True,
                             text=True, timeout=600)
    except FileNotFoundError as error:
        raise ModelError(f"{error.filename} not found") from None
    except subprocess.TimeoutExpired:
        raise ModelError("the model bench timed out") from None
    with open(os.path.join(folder, "model_bench.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ModelError(f"vvp exited with {run.returncode}")
    return read_probes(run.stdout, instants)


# Comparison. The row reads the differential output, which is what the converter takes. The
# common mode at the end of amplify still moves with the signal by a few mV (the O-CMEC
# residue), which a model of one time constant does not carry, so it is printed apart.

def worst_error(stage, model):
    """Largest absolute difference over pairs of (outp, outn), in volts."""
    if not stage or len(stage) != len(model):
        raise ModelError("nothing to compare")
    return max(abs(a - b) for pair, other in zip(stage, model) for a, b in zip(pair, other))


def parts(stage, model, sign):
    """Worst difference of outp + sign * outn, halved for the common mode."""
    if not stage or len(stage) != len(model):
        raise ModelError("nothing to compare")
    scale = 0.5 if sign > 0 else 1.0
    return max(abs(scale * ((a[0] + sign * a[1]) - (b[0] + sign * b[1])))
               for a, b in zip(stage, model))


def figures(values, stage, model):
    return {
        "error_mv": parts(stage, model, -1) * 1e3,
        "cm_error_mv": parts(stage, model, 1) * 1e3,
        "single_ended_error_mv": worst_error(stage, model) * 1e3,
        "gain_error_pct": 100.0 * (values["gain"] / 2.0 - 1.0),
        "gain": values["gain"],
        "tau_ns": values["tau"] * 1e9,
        "v_reset_v": values["v_reset"],
        "vocm_v": values["vocm"],
        "offset_mv": values["offset"] * 1e3,
    }


def run(header, netlist, folder):
    record = simulate_stage(header, netlist, folder)
    waves = read_waves(record, COLUMNS)
    values, found = parameters(waves)
    checked = [found[index] for index in CHECKED]
    model = simulate_model(values, waves, [point["settled"] for point in checked], folder)
    stage = [(point["outp"], point["outn"]) for point in checked]
    return figures(values, stage, model)


def main():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if name not in os.environ]
    if missing:
        print(f"model: {', '.join(missing)} not set", file=sys.stderr)
        return 1
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="model.")
    try:
        results = run(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                      os.path.abspath(folder))
    except (OSError, ModelError, WaveError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        if not math.isfinite(value):
            print(f"model: {name} is not a number", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
