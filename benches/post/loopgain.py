"""Phase margins and low-frequency loop gains from double-injection probe data."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import WaveError, read_table, report  # noqa: E402

COLUMNS = ["frequency", "va_re", "va_im", "vb_re", "vb_im", "ia_re", "ia_im"]
LOOPS = {"amplify_dm": "loop_amplify_dm.dat", "amplify_cm": "loop_amplify_cm.dat",
         "reset_dm": "loop_reset_dm.dat", "reset_cm": "loop_reset_cm.dat"}


def read_probe(path):
    """Frequency and complex probe quantities of one loop."""
    header, table = read_table(path, "frequency", 10)
    if header != COLUMNS:
        raise WaveError(f"{path}: columns {header}, expected {COLUMNS}")
    frequency = table[:, 0]
    va = table[:, 1] + 1j * table[:, 2]
    vb = table[:, 3] + 1j * table[:, 4]
    ia = table[:, 5] + 1j * table[:, 6]
    return frequency, va, vb, ia


def loop_gain(va, vb, ia):
    """Loop gain from a series voltage injection and a 1 A shunt current injection.

    va and vb are the driving and driven sides of the probe with the voltage injected,
    ia the current from the driving side through the probe with the current injected.
    """
    voltage_ratio = -va / vb
    current_ratio = -ia / (ia + 1.0)
    return (voltage_ratio * current_ratio - 1.0) / (voltage_ratio + current_ratio + 2.0)


def margin(frequency, gain):
    """Phase margin in degrees and unity-gain frequency of a negative-feedback loop gain."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise WaveError("the loop gain is not positive at the lowest frequency")
    if magnitude[0] <= 1:
        raise WaveError("the loop gain is below one at the lowest frequency")
    below = np.nonzero(magnitude <= 1)[0]
    if len(below) == 0:
        raise WaveError("the loop gain never falls below one")
    k = below[0]
    x0, x1 = np.log10(frequency[k - 1]), np.log10(frequency[k])
    y0, y1 = np.log10(magnitude[k - 1]), np.log10(magnitude[k])
    x = x0 + (0 - y0) * (x1 - x0) / (y1 - y0)
    crossing_phase = np.interp(x, [x0, x1], [phase[k - 1], phase[k]])
    return 180.0 + crossing_phase, 10 ** x


def figures(folder, dc_feedback):
    """Margins of the four loops; open-loop gains from the amplify loops at the lowest
    frequency, where the feedback factor is dc_feedback."""
    if not 0 < dc_feedback <= 1:
        raise WaveError(f"feedback factor {dc_feedback} is not in (0, 1]")
    gains = {}
    for name, filename in LOOPS.items():
        frequency, va, vb, ia = read_probe(os.path.join(folder, filename))
        gains[name] = (frequency, loop_gain(va, vb, ia))
    pm = {name: margin(*gains[name]) for name in gains}
    return {
        "pm_amplify_deg": pm["amplify_dm"][0],
        "pm_reset_deg": pm["reset_dm"][0],
        "pm_cm_deg": min(pm["amplify_cm"][0], pm["reset_cm"][0]),
        "ugf_amplify_mhz": pm["amplify_dm"][1] / 1e6,
        "ugf_reset_mhz": pm["reset_dm"][1] / 1e6,
        "dc_gain_db": 20 * np.log10(np.abs(gains["amplify_dm"][1][0]) / dc_feedback),
        "cm_gain_db": 20 * np.log10(np.abs(gains["amplify_cm"][1][0]) / dc_feedback),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--dc-feedback", type=float, required=True,
                        help="feedback factor of the DC paths across the sampling capacitors")
    args = parser.parse_args()
    return report("loopgain", lambda: figures(args.folder, args.dc_feedback))


if __name__ == "__main__":
    sys.exit(main())
