import math
import os
import subprocess
import sys

import numpy as np
import pytest

import step
from waves import WaveError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "post", "step.py")
CASES = os.path.join(ROOT, "tests", "cases")
DT = 2e-9


def record(phases, gain=2.0, vdd=1.2, reset_current=20e-6, amplify_current=20e-6, sag=0.0,
           reset_taus=None):
    """Waveforms of a stage: phases is a list of (vid, amplify length, tau, cm error, tail).

    reset_taus maps a phase's index to the time constant with which the output common mode
    falls from the previous amplify level to 0.15 V in the reset before that phase.
    """
    pieces = []
    t = 0.0
    previous_cm = 0.15
    for index, (vid, length, tau, cm_error, tail) in enumerate(phases):
        for high, span in ((False, 2.5e-6), (True, length)):
            time = t + np.arange(int(round(span / DT))) * DT
            elapsed = time - t
            if high:
                target = gain * vid
                vod = target * (1 - np.exp(-elapsed / tau))
                if tail is not None:
                    size, start, slow = tail
                    late = elapsed > start
                    vod = np.where(late, target - size * np.exp(-(elapsed - start) / slow), vod)
                vocm = np.full_like(time, 0.6 + cm_error)
                current = np.full_like(time, -amplify_current)
            else:
                vod = np.zeros_like(time)
                vocm = np.full_like(time, 0.15)
                if reset_taus and index in reset_taus:
                    vocm = 0.15 + (previous_cm - 0.15) * np.exp(-elapsed / reset_taus[index])
                current = np.full_like(time, -reset_current)
            clock = np.full_like(time, vdd if high else 0.0)
            clock[0] = 0.0 if high else vdd
            vin = np.full_like(time, vid * (1 - sag) if high else vid)
            pieces.append(np.column_stack([time, clock, vocm + vod / 2, vocm - vod / 2,
                                           0.6 + vin / 2, 0.6 - vin / 2, current]))
            t += span
        previous_cm = 0.6 + cm_error
    time = t + np.arange(100) * DT
    pieces.append(np.column_stack([time, np.where(time > t, 0.0, vdd), np.full_like(time, 0.15),
                                   np.full_like(time, 0.15), np.full_like(time, 0.6),
                                   np.full_like(time, 0.6), np.full_like(time, -reset_current)]))
    return np.vstack(pieces)


def figures(table):
    names = ["time"] + step.COLUMNS
    return step.step_figures({name: table[:, k] for k, name in enumerate(names)})


def normal(vid, tau=0.2e-6, cm_error=0.0):
    return (vid, 2.5e-6, tau, cm_error, None)


def stretched(vid, tau=0.2e-6, tail=None):
    return (vid, 10e-6, tau, 0.0, tail)


def base():
    phases = [normal(0.0), normal(0.25), normal(-0.25), normal(0.25), normal(-0.25),
              stretched(0.25), stretched(-0.25)]
    return phases


def test_exponential_settling_time():
    result = figures(record(base()))
    expected = 0.2 * math.log(0.5 / 0.5e-3)
    assert result["t_settle_us"] == pytest.approx(expected, rel=0.01)


def test_pins_that_sag_in_amplify_leave_the_gain_alone():
    # S1 loads the source in amplify, so the pins sag by about 0.6%; the gain must come
    # from the pins at the end of reset
    steady = figures(record(base(), gain=2.01))
    sagging = figures(record(base(), gain=2.01, sag=0.006))
    assert steady["gain_error_pct"] == pytest.approx(0.5, abs=1e-3)
    assert sagging["gain_error_pct"] == pytest.approx(steady["gain_error_pct"], abs=1e-6)


def test_worst_settling_in_both_orders():
    slow = 0.3e-6
    phases = base()
    phases[5] = stretched(0.25, tau=slow)
    first = figures(record(phases))["t_settle_us"]
    phases = base()
    phases[6] = stretched(-0.25, tau=slow)
    second = figures(record(phases))["t_settle_us"]
    expected = 0.3 * math.log(0.5 / 0.5e-3)
    assert first == pytest.approx(expected, rel=0.01)
    assert second == pytest.approx(expected, rel=0.01)


def test_slow_tail_is_measured_against_the_stretched_output():
    # 1.9 mV left at 2.2 us with a 1 us tail: the output is within 0.5 mV only near 3.5 us
    phases = base()
    phases[5] = stretched(0.25, tail=(1.9e-3, 2.2e-6, 1e-6))
    result = figures(record(phases))
    assert result["t_settle_us"] == pytest.approx(2.2 + math.log(1.9 / 0.5), rel=0.01)


def test_gain_error_sign_and_size():
    assert figures(record(base(), gain=2.01))["gain_error_pct"] == pytest.approx(0.5, abs=0.01)
    assert figures(record(base(), gain=1.99))["gain_error_pct"] == pytest.approx(-0.5, abs=0.01)


def test_inverted_output_is_not_a_small_error():
    assert figures(record(base(), gain=-2.0))["gain_error_pct"] == pytest.approx(-200, abs=0.1)


def test_common_mode_worst_in_both_orders():
    phases = base()
    phases[1] = normal(0.25, cm_error=0.010)
    phases[2] = normal(-0.25, cm_error=-0.020)
    assert figures(record(phases))["vocm_err_mv"] == pytest.approx(-20, abs=0.01)
    phases = base()
    phases[1] = normal(0.25, cm_error=-0.020)
    phases[2] = normal(-0.25, cm_error=0.010)
    assert figures(record(phases))["vocm_err_mv"] == pytest.approx(-20, abs=0.01)


def test_common_mode_worst_in_a_small_signal_phase():
    # zero input leaves the output common mode furthest from target, full scale pulls it in
    phases = base()
    phases[0] = normal(0.0, cm_error=-0.022)
    phases[1] = normal(0.25, cm_error=-0.011)
    result = figures(record(phases))
    assert result["vocm_err_mv"] == pytest.approx(-22, abs=0.01)
    assert result["vocm_small_mv"] == pytest.approx(-22, abs=0.01)


def test_small_signal_common_mode_apart_from_full_scale():
    phases = [normal(0.0, cm_error=0.004), normal(0.025, cm_error=-0.008), normal(0.25),
              normal(-0.25, cm_error=0.015), stretched(0.25), stretched(-0.25)]
    result = figures(record(phases))
    assert result["vocm_small_mv"] == pytest.approx(-8, abs=0.01)
    assert result["vocm_err_mv"] == pytest.approx(15, abs=0.01)
    phases[0], phases[1] = normal(0.0, cm_error=-0.008), normal(0.025, cm_error=0.004)
    assert figures(record(phases))["vocm_small_mv"] == pytest.approx(-8, abs=0.01)


def test_stretched_phases_leave_the_common_mode_alone():
    phases = base()
    phases[5] = (0.25, 10e-6, 0.2e-6, 0.050, None)
    assert figures(record(phases))["vocm_err_mv"] == pytest.approx(0, abs=0.01)


def test_no_small_signal_phase_is_an_error():
    phases = [normal(0.25), normal(-0.25), stretched(0.25), stretched(-0.25)]
    with pytest.raises(WaveError):
        figures(record(phases))


def test_reset_common_mode_recovery():
    # 0.45 V to fall in reset: within 1 mV after tau ln(450)
    result = figures(record(base(), reset_taus={2: 0.2e-6}))
    assert result["reset_cm_settle_us"] == pytest.approx(0.2 * math.log(450), rel=0.01)


def test_reset_common_mode_worst_in_both_orders():
    slow = 0.3e-6
    first = figures(record(base(), reset_taus={2: 0.1e-6, 3: slow}))["reset_cm_settle_us"]
    second = figures(record(base(), reset_taus={2: slow, 3: 0.1e-6}))["reset_cm_settle_us"]
    # the band is taken about the level at the end of reset, still 0.11 mV above 0.15 V
    left = 0.45 * math.exp(-2.49 / 0.3)
    assert first == pytest.approx(-0.3 * math.log((1e-3 + left) / 0.45), rel=0.01)
    assert second == pytest.approx(first, rel=1e-6)


def test_reset_common_mode_at_rest_is_zero():
    assert figures(record(base()))["reset_cm_settle_us"] == 0.0


def test_supply_current_is_the_mean_over_whole_periods():
    result = figures(record(base(), reset_current=10e-6, amplify_current=30e-6))
    assert result["idd_ua"] == pytest.approx(20.0, rel=0.002)


def test_record_ending_in_amplify_is_an_error():
    table = record(base())
    with pytest.raises(WaveError):
        figures(table[: -200])


def test_no_stretched_phase_is_an_error():
    phases = [normal(0.0), normal(0.25), normal(-0.25), normal(0.25), normal(-0.25)]
    with pytest.raises(WaveError):
        figures(record(phases))


def run_script(path):
    return subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    table = record(base())
    path = tmp_path / "step.dat"
    header = " ".join(["time"] + step.COLUMNS)
    np.savetxt(path, table, header=header, comments="")
    result = run_script(str(path))
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["gain_error_pct", "t_settle_us", "vocm_err_mv", "vocm_small_mv",
                     "reset_cm_settle_us", "idd_ua"]


@pytest.mark.parametrize("case", ["step_garbled.dat", "step_missing_column.dat", "step_empty.dat"])
def test_bad_tables_fail(case):
    result = run_script(os.path.join(CASES, case))
    assert result.returncode != 0
    assert "step:" in result.stderr


def test_missing_table_fails(tmp_path):
    result = run_script(str(tmp_path / "absent.dat"))
    assert result.returncode != 0
    assert "No such file" in result.stderr
