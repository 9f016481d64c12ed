import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("noise", os.path.join(ROOT, "benches", "noise.py"))
noise = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise)
CASES = os.path.join(ROOT, "tests", "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_sampling_noise_of_the_planned_capacitors():
    values = {"c_feedback": 0.75e-12, "c_input": 1.5e-12, "c_other": 1.5e-12,
              "vn_reset": 0.0, "vn_amplify": 0.0}
    total, ktc, reset, amplify = noise.estimate(values, 343.15)
    assert ktc * 1e6 == pytest.approx(112.4, abs=0.5)
    assert total == pytest.approx(ktc)


def test_phase_noise_is_referred_to_the_input():
    values = {"c_feedback": 0.75e-12, "c_input": 1.5e-12, "c_other": 1.5e-12,
              "vn_reset": 20e-6, "vn_amplify": 100e-6}
    total, ktc, reset, amplify = noise.estimate(values, 343.15)
    assert reset == pytest.approx(20e-6 * 4 / 2)
    assert amplify == pytest.approx(50e-6)
    assert total == pytest.approx((ktc ** 2 + 40e-6 ** 2 + 50e-6 ** 2) ** 0.5)


def test_capacitor_roles_from_a_netlist():
    roles = noise.groups(noise.sampler_capacitors(read("noise_sampler.spice")))
    assert len(roles["feedback"]) == 1
    assert len(roles["input"]) == 2
    assert len(roles["other"]) == 2
    assert roles["feedback"][0] == (19.2, 19.2, 1.0)


def test_netlist_without_sampler_fails():
    with pytest.raises(noise.NoiseError):
        noise.sampler_capacitors(".subckt opamp a b\n.ends\n")


def test_garbled_capacitor_fails():
    with pytest.raises(noise.NoiseError):
        noise.sampler_capacitors(read("noise_garbled.spice"))


def test_missing_figure_in_log_fails():
    with pytest.raises(noise.NoiseError):
        noise.parse("c_feedback = 7.5e-13\nc_input = 1.5e-12\nvn_reset = 1e-5\n")
