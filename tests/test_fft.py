import os
import subprocess
import sys

import numpy as np
import pytest

import fft
from waves import WaveError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "post", "fft.py")
CASES = os.path.join(ROOT, "tests", "cases")
N = np.arange(64)


def tone(bin_, amplitude, phase=0.3):
    return amplitude * np.sin(2 * np.pi * bin_ * N / 64 + phase)


def test_planted_spur_level():
    samples = tone(7, 0.45) + tone(21, 0.45 * 10 ** (-70 / 20), phase=1.1)
    result = fft.spectrum_figures(samples)
    assert result["sfdr_db"] == pytest.approx(70.0, abs=0.5)
    assert result["spur_bin"] == 21


def test_swing_is_peak_to_peak():
    result = fft.spectrum_figures(tone(7, 0.45) + 0.6)
    assert result["vpp_out"] == pytest.approx(0.9, rel=1e-6)


def test_worst_spur_in_both_orders():
    small, large = 0.45 * 10 ** (-75 / 20), 0.45 * 10 ** (-65 / 20)
    first = fft.spectrum_figures(tone(7, 0.45) + tone(14, small) + tone(21, large))
    second = fft.spectrum_figures(tone(7, 0.45) + tone(14, large) + tone(21, small))
    assert first["sfdr_db"] == pytest.approx(65.0, abs=0.5)
    assert second["sfdr_db"] == pytest.approx(65.0, abs=0.5)


def test_signal_in_another_bin_fails():
    with pytest.raises(WaveError):
        fft.spectrum_figures(tone(9, 0.45))


def test_short_record_fails():
    with pytest.raises(WaveError):
        fft.spectrum_figures(tone(7, 0.45)[:63])


def waveform(samples, vdd=1.2, dt=5e-9):
    """Clocked record: amplify phases carry the samples, reset phases sit at 0.15 V."""
    rows = []
    t = 0.0
    for value in samples:
        for high, level in ((False, 0.0), (True, value)):
            time = t + np.arange(500) * dt
            clock = np.full_like(time, vdd if high else 0.0)
            clock[0] = 0.0 if high else vdd
            plus = 0.6 + level / 2 if high else 0.15
            minus = 0.6 - level / 2 if high else 0.15
            rows.append(np.column_stack([time, clock, np.full_like(time, plus),
                                         np.full_like(time, minus)]))
            t += 2.5e-6
    time = t + np.arange(20) * dt
    rows.append(np.column_stack([time, np.where(time > t, 0.0, vdd), np.full_like(time, 0.15),
                                 np.full_like(time, 0.15)]))
    return np.vstack(rows)


def test_samples_are_taken_in_amplify(tmp_path):
    samples = tone(7, 0.45) + tone(21, 0.45 * 10 ** (-70 / 20), phase=1.1)
    path = tmp_path / "sfdr.dat"
    np.savetxt(path, waveform(np.concatenate([np.zeros(3), samples])),
               header="time v(clk) v(outp) v(outn)", comments="")
    result = subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["sfdr_db"]) == pytest.approx(70.0, abs=0.5)
    assert float(figures["vpp_out"]) == pytest.approx(0.9, rel=1e-3)


def test_swapped_outputs_keep_the_figure(tmp_path):
    samples = tone(7, 0.45) + tone(21, 0.45 * 10 ** (-70 / 20), phase=1.1)
    table = waveform(samples)
    table[:, [2, 3]] = table[:, [3, 2]]
    path = tmp_path / "sfdr.dat"
    np.savetxt(path, table, header="time v(clk) v(outp) v(outn)", comments="")
    result = subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["sfdr_db"]) == pytest.approx(70.0, abs=0.5)


def test_time_reversed_record_fails(tmp_path):
    table = waveform(tone(7, 0.45))[::-1]
    path = tmp_path / "sfdr.dat"
    np.savetxt(path, table, header="time v(clk) v(outp) v(outn)", comments="")
    result = subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "time does not increase" in result.stderr


@pytest.mark.parametrize("case", ["sfdr_garbled.dat", "sfdr_short.dat"])
def test_bad_tables_fail(case):
    result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, case)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stderr.startswith("fft:")


def test_missing_table_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "absent.dat")],
                            capture_output=True, text=True)
    assert result.returncode != 0
