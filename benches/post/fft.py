"""SFDR of the stage's output samples, one taken at the end of each amplify phase."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import WaveError, high_windows, read_waves, report, value_at  # noqa: E402

POINTS = 64
SIGNAL_BIN = 7
SAMPLE_LEAD = 10e-9


def output_samples(waves):
    """Differential output just before each falling clock edge, the last POINTS of them."""
    time = waves["time"]
    vod = waves["v(outp)"] - waves["v(outn)"]
    ends = [end for start, end in high_windows(time, waves["v(clk)"]) if start > time[0]]
    if len(ends) < POINTS:
        raise WaveError(f"{len(ends)} amplify phases in the record, {POINTS} needed")
    return np.array([value_at(time, vod, end - SAMPLE_LEAD) for end in ends[-POINTS:]])


def magnitudes(samples):
    """Amplitude of each bin of a coherent record, no window, the mean taken out."""
    samples = np.asarray(samples, dtype=float)
    if len(samples) != POINTS:
        raise WaveError(f"{len(samples)} samples, {POINTS} needed")
    return np.abs(np.fft.rfft(samples - np.mean(samples))) * 2 / POINTS


def spectrum_figures(samples, signal_bin=SIGNAL_BIN):
    """SFDR in dB and output swing of a coherent record, no window."""
    magnitude = magnitudes(samples)
    tones = magnitude[1:]
    peak = int(np.argmax(tones)) + 1
    if peak != signal_bin:
        raise WaveError(f"the largest tone is in bin {peak}, not in bin {signal_bin}")
    others = magnitude.copy()
    others[[0, signal_bin]] = 0.0
    spur_bin = int(np.argmax(others))
    spur = max(others[spur_bin], 1e-15)
    return {"sfdr_db": 20 * np.log10(magnitude[signal_bin] / spur),
            "vpp_out": 2 * magnitude[signal_bin], "spur_bin": spur_bin}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", default=None)
    args = parser.parse_args()
    path = args.table or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "sfdr.dat")
    columns = ["v(clk)", "v(outp)", "v(outn)"]
    return report("fft", lambda: spectrum_figures(output_samples(read_waves(path, columns))))


if __name__ == "__main__":
    sys.exit(main())
