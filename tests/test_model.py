import importlib.util
import math
import os
import shutil

import numpy as np
import pytest

from waves import WaveError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("model", os.path.join(ROOT, "benches", "model.py"))
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)
CASES = os.path.join(ROOT, "tests", "cases")

DT = 2e-9
START = 32e-6
STOP = 65.1e-6


def stage_record(gain=2.0, tau=100e-9, v_reset=0.15, vocm=0.6, offset=0.0, sign=1.0,
                 cm_shift=None, dt=DT):
    """Waves of an ideal stage running the bench's sequence from START."""
    time = START + np.arange(int(round((STOP - START) / dt)) + 1) * dt
    phase = np.mod(time - 7.5e-6, model.PERIOD)
    clock = np.where(phase < model.PERIOD / 2, 1.2, 0.0)
    index = np.floor((time - model.FIRST_LEVEL) / model.PERIOD).astype(int)
    level = np.where(index >= 0, np.array(model.LEVELS + (0.0,))[np.clip(index, 0, 6)], 0.0)
    vid = sign * level * model.FULL_SCALE

    # amplify from the rising edge, with the input of the reset before it
    elapsed = np.where(clock > 0, phase, 0.0)
    settled = np.where(clock > 0, 1 - np.exp(-elapsed / tau), 0.0)
    held = np.where(clock > 0, vid, 0.0)
    vod = (gain * held + offset) * settled
    shift = np.zeros_like(time)
    if cm_shift:
        for where, size in cm_shift.items():
            shift[np.where(index == where, clock > 0, False)] = size
    common = v_reset + (vocm - v_reset) * settled + shift * settled
    return {"time": time, "v(clk)": clock, "v(outp)": common + vod / 2,
            "v(outn)": common - vod / 2, "v(inp)": 0.6 + vid / 2, "v(inn)": 0.6 - vid / 2}


def swapped(waves):
    result = dict(waves)
    result["v(outp)"], result["v(outn)"] = waves["v(outn)"], waves["v(outp)"]
    return result


# Parameters

def test_exponential_time_constant():
    time = np.arange(0, 2.5e-6, DT)
    vod = 0.125 * (1 - np.exp(-time / 137e-9))
    assert model.settling_tau(time, vod, 0.0, time[-1]) == pytest.approx(137e-9, rel=1e-3)


def test_parameters_of_an_ideal_stage():
    values, _ = model.parameters(stage_record(tau=160e-9, v_reset=0.147, vocm=0.601,
                                              offset=-0.5e-3))
    assert values["gain"] == pytest.approx(2.0, rel=1e-6)
    assert values["tau"] == pytest.approx(160e-9, rel=0.01)
    assert values["v_reset"] == pytest.approx(0.147, abs=1e-6)
    assert values["vocm"] == pytest.approx(0.601, abs=1e-6)
    assert values["offset"] == pytest.approx(-0.5e-3, abs=1e-7)


def test_gain_of_four_is_not_taken_for_two():
    values, _ = model.parameters(stage_record(gain=4.0))
    assert values["gain"] == pytest.approx(4.0, rel=1e-6)
    assert model.figures(values, [(0.6, 0.4)], [(0.6, 0.4)])["gain_error_pct"] == pytest.approx(100.0, rel=1e-6)


def test_swapped_outputs_give_a_negative_gain():
    values, _ = model.parameters(swapped(stage_record()))
    assert values["gain"] == pytest.approx(-2.0, rel=1e-6)
    assert model.figures(values, [(0.6, 0.4)], [(0.6, 0.4)])["gain_error_pct"] == pytest.approx(-200.0, rel=1e-6)


def test_swapped_inputs_fail():
    with pytest.raises(model.ModelError, match="pin difference"):
        model.parameters(stage_record(sign=-1.0))


def test_output_that_does_not_move_fails():
    with pytest.raises(model.ModelError):
        model.parameters(stage_record(gain=0.0))


def test_record_without_every_period_fails():
    waves = stage_record()
    keep = waves["time"] < 55.1e-6
    with pytest.raises(model.ModelError, match="amplify phases"):
        model.parameters({name: column[keep] for name, column in waves.items()})


# Comparison

def test_worst_error_in_either_order():
    small, large = (0.6, 0.4), (0.603, 0.4)
    model_values = [(0.6005, 0.4), (0.6, 0.4)]
    assert model.worst_error([small, large], model_values) == pytest.approx(3e-3)
    assert model.worst_error([large, small], model_values[::-1]) == pytest.approx(3e-3)
    # on outn, below the model
    assert model.worst_error([(0.6, 0.4), (0.6, 0.3985)],
                             [(0.6, 0.4005), (0.6, 0.4)]) == pytest.approx(1.5e-3)


def test_error_is_positive():
    assert model.worst_error([(0.6, 0.4)], [(0.605, 0.4)]) == pytest.approx(5e-3)
    assert model.worst_error([(0.605, 0.4)], [(0.6, 0.4)]) == pytest.approx(5e-3)


def test_differential_and_common_mode_parts():
    stage = [(0.603, 0.397), (0.605, 0.405)]
    reference = [(0.6, 0.4), (0.6, 0.4)]
    assert model.parts(stage, reference, -1) == pytest.approx(6e-3)
    assert model.parts(stage, reference, 1) == pytest.approx(5e-3)
    assert model.parts(stage[::-1], reference, -1) == pytest.approx(6e-3)


def test_nothing_to_compare_fails():
    with pytest.raises(model.ModelError):
        model.worst_error([], [])
    with pytest.raises(model.ModelError):
        model.worst_error([(0.6, 0.4)], [])


# Model in Icarus

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                                  reason="Icarus Verilog is not installed")


def compare(waves, values, folder, sign=-1):
    """Worst differential (sign -1) or common-mode (sign 1) error of the model."""
    found = model.points(waves)
    checked = [found[index] for index in model.CHECKED]
    outputs = model.simulate_model(values, waves, [point["settled"] for point in checked],
                                   str(folder))
    return model.parts([(point["outp"], point["outn"]) for point in checked], outputs, sign)


@needs_icarus
def test_model_follows_an_ideal_stage(tmp_path):
    waves = stage_record(tau=150e-9, v_reset=0.147, vocm=0.601, offset=1e-3, dt=10e-9)
    values, _ = model.parameters(waves)
    assert compare(waves, values, tmp_path) < 2e-5


@needs_icarus
def test_model_catches_a_gain_of_four(tmp_path):
    waves = stage_record(dt=10e-9)
    values, _ = model.parameters(stage_record(gain=4.0, dt=10e-9))
    # full scale: 0.5 V of differential output more
    assert compare(waves, values, tmp_path) == pytest.approx(0.5, rel=1e-3)


@needs_icarus
def test_model_catches_swapped_outputs(tmp_path):
    waves = stage_record(dt=10e-9)
    values, _ = model.parameters(swapped(waves))
    # full scale: +0.5 V against -0.5 V
    assert compare(waves, values, tmp_path) == pytest.approx(1.0, rel=1e-3)


@needs_icarus
def test_model_finds_the_worst_common_mode_shift(tmp_path):
    values, _ = model.parameters(stage_record(dt=10e-9))
    for shifts in ({4: 3e-3, 5: -1e-3}, {4: -1e-3, 5: 3e-3}):
        waves = stage_record(cm_shift=shifts, dt=10e-9)
        assert compare(waves, values, tmp_path, sign=1) == pytest.approx(3e-3, rel=1e-3)
        # a common-mode shift leaves the differential output alone
        assert compare(waves, values, tmp_path) < 2e-5


# Unreadable inputs

def log_case(tmp_path, text):
    path = tmp_path / "model.log"
    path.write_text(text)
    return str(path)


def test_clean_log_passes(tmp_path):
    model.check_log(log_case(tmp_path, f"Circuit: model\nDoing analysis\n{model.END_MARK}\n"))


def test_missing_log_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.check_log(str(tmp_path / "none.log"))


@pytest.mark.parametrize("text", [
    f"Error: unknown subckt: xh\n{model.END_MARK}\n",
    f"doAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted\n{model.END_MARK}\n",
    "Circuit: model\nDoing analysis\n",
    "",
    "\x00\x17garbage",
])
def test_garbled_or_failed_log_fails(tmp_path, text):
    with pytest.raises(model.ModelError):
        model.check_log(log_case(tmp_path, text))


def test_nonzero_exit_fails(tmp_path):
    with pytest.raises(model.ModelError, match="exited"):
        model.check_log(log_case(tmp_path, f"{model.END_MARK}\n"), returncode=1)


@pytest.mark.parametrize("name", ["step_garbled.dat", "step_empty.dat", "step_missing_column.dat"])
def test_garbled_record_fails(name):
    with pytest.raises(WaveError):
        model.read_waves(os.path.join(CASES, name), model.COLUMNS)


INSTANTS = [49.99e-6, 54.99e-6]


def test_probes_are_read():
    output = ("probe 49990.000000 0.725800000 0.476100000\n"
              "probe 54990.000000 0.475500000 0.726300000\ndone\n")
    assert model.read_probes(output, INSTANTS) == [(0.7258, 0.4761), (0.4755, 0.7263)]


@pytest.mark.parametrize("output", [
    "",
    "probe 49990.000000 0.7258 0.4761\n",
    "probe 49990.000000 0.7258 0.4761\ndone\n",
    "probe 49990.000000 0.7258 0.4761\nprobe 54990.000000 0.4755\ndone\n",
    "probe 49990.000000 0.7258 0.4761\nprobe 54990.000000 nan 0.7263\ndone\n",
    "probe 49990.000000 0.7258 0.4761\nprobe 54990.000000 0.4755 x.7263\ndone\n",
    "probe 49990.000000 0.7258 0.4761\nprobe 59990.000000 0.4755 0.7263\ndone\n",
    "error: no stimulus file\nprobe 49990.000000 0.7258 0.4761\n"
    "probe 54990.000000 0.4755 0.7263\ndone\n",
])
def test_garbled_probes_fail(output):
    with pytest.raises(model.ModelError):
        model.read_probes(output, INSTANTS)


def test_figures_never_read_zero_for_nothing():
    values = {"gain": 2.002, "tau": 91e-9, "v_reset": 0.147, "vocm": 0.601, "offset": -0.5e-3}
    result = model.figures(values, [(0.6052, 0.4)], [(0.6, 0.4)])
    assert result["error_mv"] == pytest.approx(5.2)
    assert result["cm_error_mv"] == pytest.approx(2.6)
    assert result["single_ended_error_mv"] == pytest.approx(5.2)
    assert result["gain_error_pct"] == pytest.approx(0.1)
    assert result["tau_ns"] == pytest.approx(91.0)
    assert result["offset_mv"] == pytest.approx(-0.5)
    assert all(math.isfinite(value) for value in result.values())
