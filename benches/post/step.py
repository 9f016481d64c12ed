"""Gain error, settling time, output common mode and supply current of the step testbench."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import WaveError, high_windows, read_waves, report, value_at  # noqa: E402

SETTLE_BAND = 0.5e-3     # 0.1% of the 0.5 V step
TARGET_CM = 0.6
SAMPLE_LEAD = 10e-9      # converter samples just before the clock falls
FULL_SCALE_MIN = 0.1     # phases with a smaller input are small-signal ones
STRETCHED = 1.5          # an amplify phase this much longer than the median is stretched
RESET_CM_BAND = 1e-3     # the virtual grounds reach the output common mode about five times over
COLUMNS = ["v(clk)", "v(outp)", "v(outn)", "v(inp)", "v(inn)", "i(vsupply)"]


def settle_time(time, signal, start, end, band=SETTLE_BAND):
    """Time from start until signal stays within the band of its value at the window's end."""
    reference = value_at(time, signal, end - SAMPLE_LEAD)
    inside = (time >= start) & (time <= end - SAMPLE_LEAD)
    t, error = time[inside], np.abs(signal[inside] - reference)
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(t):
        raise WaveError("the output is still outside the band at the end of the window")
    e0, e1 = error[last], error[last + 1]
    crossing = t[last] + (e0 - band) * (t[last + 1] - t[last]) / (e0 - e1)
    return crossing - start


def amplify_windows(waves):
    """Amplify phases that start inside the record, and their median length."""
    time = waves["time"]
    windows = [w for w in high_windows(time, waves["v(clk)"]) if w[0] - SAMPLE_LEAD > time[0]]
    if len(windows) < 3:
        raise WaveError("fewer than three amplify phases in the record")
    return windows, np.median([end - start for start, end in windows])


def step_figures(waves):
    time = waves["time"]
    vod = waves["v(outp)"] - waves["v(outn)"]
    vocm = 0.5 * (waves["v(outp)"] + waves["v(outn)"])
    vid = waves["v(inp)"] - waves["v(inn)"]
    windows, normal_length = amplify_windows(waves)
    normal, small, stretched, plus, minus = [], [], [], [], []
    for start, end in windows:
        level = value_at(time, vid, start - SAMPLE_LEAD)
        if end - start > STRETCHED * normal_length:
            if abs(level) >= FULL_SCALE_MIN:
                stretched.append((start, end))
            continue
        normal.append((start, end))
        if abs(level) < FULL_SCALE_MIN:
            small.append((start, end))
        else:
            (plus if level > 0 else minus).append((start, end))
    if not stretched:
        raise WaveError("no stretched amplify phase to take the settling reference from")
    if not plus or not minus:
        raise WaveError("no settled plus and minus full-scale phases")
    if not small:
        raise WaveError("no small-signal phase for the output common mode")

    # Gain from the last plus and minus phases
    high, low = plus[-1], minus[-1]
    out_span = value_at(time, vod, high[1] - SAMPLE_LEAD) - value_at(time, vod, low[1] - SAMPLE_LEAD)
    in_span = value_at(time, vid, high[0] - SAMPLE_LEAD) - value_at(time, vid, low[0] - SAMPLE_LEAD)
    gain_error = 100.0 * (out_span / (2.0 * in_span) - 1.0)

    # Output common mode, signed, where it is furthest from target: every normal phase,
    # and the small-signal ones alone
    def cm_error(phases):
        errors = [value_at(time, vocm, end - SAMPLE_LEAD) - TARGET_CM for _, end in phases]
        return max(errors, key=abs)

    settle = max(settle_time(time, vod, start, end) for start, end in stretched)

    # Common-mode recovery in each reset that follows a normal amplify phase
    resets = [(end, following[0]) for (start, end), following in zip(windows, windows[1:])
              if (start, end) in normal]
    if not resets:
        raise WaveError("no reset phase after a normal amplify phase")
    reset_settle = max(settle_time(time, vocm, start, end, RESET_CM_BAND) for start, end in resets)

    # Supply current over whole periods of the normal phases
    starts = sorted(start for start, _ in normal)
    periods = int(round((starts[-1] - starts[0]) / normal_length / 2))
    if periods < 1:
        raise WaveError("less than one whole period for the supply current")
    t0, t1 = starts[0], starts[0] + periods * 2 * normal_length
    inside = (time >= t0) & (time <= t1)
    charge = np.trapezoid(waves["i(vsupply)"][inside], time[inside])
    idd = abs(charge / (time[inside][-1] - time[inside][0]))

    return {
        "gain_error_pct": gain_error,
        "t_settle_us": settle * 1e6,
        "vocm_err_mv": cm_error(normal) * 1e3,
        "vocm_small_mv": cm_error(small) * 1e3,
        "reset_cm_settle_us": reset_settle * 1e6,
        "idd_ua": idd * 1e6,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", default=None)
    args = parser.parse_args()
    path = args.table or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "step.dat")
    return report("step", lambda: step_figures(read_waves(path, COLUMNS)))


if __name__ == "__main__":
    sys.exit(main())
