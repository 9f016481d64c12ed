import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

import loopgain
from waves import WaveError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "post", "loopgain.py")
CASES = os.path.join(ROOT, "tests", "cases")
FREQUENCY = np.logspace(1, 9, 161)


def amplifier(a0=1e4, p1=1e3, p2=5e6, p3=None):
    s = 1j * FREQUENCY
    gain = a0 / ((1 + s / p1) * (1 + s / p2))
    if p3:
        gain = gain / (1 + s / p3)
    return gain


def probe(gain, z_out=2e3, c_in=1e-12):
    """Probe quantities of a loop: driver of gain -A and output impedance z_out into c_in."""
    z_in = 1 / (2j * np.pi * FREQUENCY * c_in)
    ratio = z_out / z_in
    va = -(gain + ratio) / (1 + gain + ratio)
    vb = 1 / (1 + gain + ratio)
    v = z_in / (1 + (1 + gain) * z_in / z_out)
    ia = -(1 + gain) * v / z_out
    true = gain / (1 + ratio)
    return va, vb, ia, true


def reference_margin(true):
    magnitude = np.abs(true)
    fine = np.logspace(1, 9, 200001)
    s = np.interp(np.log10(fine), np.log10(FREQUENCY), np.log10(magnitude))
    k = np.nonzero(s <= 0)[0][0]
    phase = np.degrees(np.unwrap(np.angle(true)))
    return 180 + np.interp(np.log10(fine[k]), np.log10(FREQUENCY), phase)


def test_combination_recovers_the_loop_gain():
    va, vb, ia, true = probe(amplifier())
    assert np.allclose(loopgain.loop_gain(va, vb, ia), true, rtol=1e-9)


def test_two_pole_margin():
    va, vb, ia, true = probe(amplifier(p2=5e7))
    pm, ugf = loopgain.margin(FREQUENCY, loopgain.loop_gain(va, vb, ia))
    assert pm == pytest.approx(reference_margin(true), abs=0.5)
    assert 65 < pm < 80
    assert ugf == pytest.approx(9.74e6, rel=0.02)


def test_margin_halves_with_a_third_pole():
    _, _, _, wide = probe(amplifier(p2=50e6))
    _, _, _, narrow = probe(amplifier(p2=50e6, p3=4e6))
    wide_pm, _ = loopgain.margin(FREQUENCY, wide)
    narrow_pm, _ = loopgain.margin(FREQUENCY, narrow)
    assert wide_pm == pytest.approx(reference_margin(wide), abs=0.5)
    assert narrow_pm == pytest.approx(reference_margin(narrow), abs=0.5)
    assert narrow_pm < wide_pm - 20


def test_positive_feedback_fails():
    _, _, _, true = probe(amplifier())
    with pytest.raises(WaveError):
        loopgain.margin(FREQUENCY, -true)


def test_gain_that_never_crosses_fails():
    with pytest.raises(WaveError):
        loopgain.margin(FREQUENCY, np.full(len(FREQUENCY), 10.0 + 0j))


def write(folder, name, va, vb, ia):
    table = np.column_stack([FREQUENCY, va.real, va.imag, vb.real, vb.imag, ia.real, ia.imag])
    np.savetxt(os.path.join(folder, name), table, header=" ".join(loopgain.COLUMNS), comments="")


def loops(folder, cm_amplify_p2, cm_reset_p2):
    write(folder, "loop_amplify_dm.dat", *probe(amplifier(a0=2e3))[:3])
    write(folder, "loop_reset_dm.dat", *probe(amplifier(a0=1e4))[:3])
    write(folder, "loop_amplify_cm.dat", *probe(amplifier(a0=50, p2=cm_amplify_p2))[:3])
    write(folder, "loop_reset_cm.dat", *probe(amplifier(a0=50, p2=cm_reset_p2))[:3])


def run(folder, feedback="0.2"):
    result = subprocess.run([sys.executable, SCRIPT, str(folder), "--dc-feedback", feedback],
                            capture_output=True, text=True)
    return result.returncode, dict(line.split(" = ") for line in result.stdout.splitlines()), result.stderr


def test_worst_common_mode_margin_in_both_orders(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    first.mkdir()
    second.mkdir()
    loops(first, cm_amplify_p2=1e5, cm_reset_p2=1e7)
    loops(second, cm_amplify_p2=1e7, cm_reset_p2=1e5)
    code_first, fig_first, _ = run(first)
    code_second, fig_second, _ = run(second)
    assert code_first == 0 and code_second == 0
    assert float(fig_first["pm_cm_deg"]) == pytest.approx(float(fig_second["pm_cm_deg"]), abs=0.01)
    _, _, _, slow = probe(amplifier(a0=50, p2=1e5))
    assert float(fig_first["pm_cm_deg"]) == pytest.approx(reference_margin(slow), abs=0.5)


def test_open_loop_gain_from_the_amplify_loops(tmp_path):
    # loop gains of 2000 and 50 at a feedback factor of 0.2
    loops(tmp_path, 1e7, 1e7)
    _, result, _ = run(tmp_path)
    assert float(result["dc_gain_db"]) == pytest.approx(80.0, abs=0.1)
    assert float(result["cm_gain_db"]) == pytest.approx(20 * np.log10(250), abs=0.1)


def test_feedback_factor_out_of_range_fails(tmp_path):
    loops(tmp_path, 1e7, 1e7)
    code, _, error = run(tmp_path, feedback="5")
    assert code != 0
    assert "feedback factor" in error


def test_missing_loop_fails(tmp_path):
    loops(tmp_path, 1e7, 1e7)
    os.remove(tmp_path / "loop_reset_cm.dat")
    code, _, error = run(tmp_path)
    assert code != 0
    assert "loop_reset_cm.dat" in error


def test_garbled_loop_fails(tmp_path):
    loops(tmp_path, 1e7, 1e7)
    shutil.copy(os.path.join(CASES, "loop_garbled.dat"), tmp_path / "loop_amplify_dm.dat")
    code, _, error = run(tmp_path)
    assert code != 0
    assert error.startswith("loopgain:")
