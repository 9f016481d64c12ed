import importlib.util
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from waves import WaveError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "doc", "plots.py")
CASES = os.path.join(ROOT, "tests", "cases")
spec = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

DT = 5e-9
NAMES = ["time", "v(clk)", "v(outp)", "v(outn)", "v(inp)", "v(inn)", "i(vsupply)"]


def clocked(phases, vdd=1.2):
    """Table of NAMES: phases is a list of (amplify length, vod in amplify as a function of
    the time from the edge); reset lasts 2.5 us with the outputs at 0.15 V."""
    pieces = []
    t = 0.0
    for length, vod in phases:
        for high, span in ((False, 2.5e-6), (True, length)):
            time = t + np.arange(int(round(span / DT))) * DT
            clock = np.full_like(time, vdd if high else 0.0)
            clock[0] = 0.0 if high else vdd
            level = vod(time - t) if high else np.zeros_like(time)
            common = 0.6 if high else 0.15
            pieces.append(np.column_stack([time, clock, common + level / 2, common - level / 2,
                                           np.full_like(time, 0.6), np.full_like(time, 0.6),
                                           np.full_like(time, -20e-6)]))
            t += span
    time = t + np.arange(20) * DT
    pieces.append(np.column_stack([time, np.where(time > t, 0.0, vdd), np.full_like(time, 0.15),
                                   np.full_like(time, 0.15), np.full_like(time, 0.6),
                                   np.full_like(time, 0.6), np.full_like(time, -20e-6)]))
    return np.vstack(pieces)


def settling(tau, target=0.5):
    return lambda elapsed: target * (1 - np.exp(-elapsed / tau))


def waves_of(table):
    return {name: table[:, k] for k, name in enumerate(NAMES)}


def settle_of(tau, target=0.5):
    """Settling time from the clock edge, which lies half a step before the output moves."""
    return tau * math.log(target / 0.5e-3) - DT / 2


# Step response

def test_settling_time_of_an_exponential():
    table = clocked([(2.5e-6, settling(0.1e-6))] * 2 + [(10e-6, settling(0.2e-6))])
    trace = plots.settling_trace(waves_of(table))
    assert trace["settle"] == pytest.approx(settle_of(0.2e-6), abs=0.5e-9)
    assert trace["reference"] == pytest.approx(0.5, rel=1e-6)
    assert trace["time"][0] == pytest.approx(plots.STEP_SPAN[0], abs=DT)
    assert trace["error"][-1] == pytest.approx(0.0, abs=1e-9)


def test_slower_stretched_phase_in_both_orders():
    fast, slow = (10e-6, settling(0.15e-6)), (10e-6, settling(0.25e-6, target=-0.5))
    normal = [(2.5e-6, settling(0.1e-6))] * 2
    for phases in (normal + [fast, slow], normal + [slow, fast]):
        trace = plots.settling_trace(waves_of(clocked(phases)))
        assert trace["settle"] == pytest.approx(settle_of(0.25e-6), abs=0.5e-9)
        assert trace["reference"] == pytest.approx(-0.5, rel=1e-6)


def test_record_without_stretched_phase_fails():
    with pytest.raises(WaveError, match="no stretched"):
        plots.settling_trace(waves_of(clocked([(2.5e-6, settling(0.1e-6))] * 4)))


# Output spectrum

def test_spectrum_against_the_signal():
    magnitude = np.zeros(33)
    magnitude[7], magnitude[21], magnitude[3] = 0.45, 0.45e-3, 0.45e-4
    level = plots.spectrum_db(magnitude, 7)
    assert level[7] == pytest.approx(0.0)
    assert level[21] == pytest.approx(-60.0)
    assert level[3] == pytest.approx(-80.0)
    assert level[0] == plots.FLOOR_DB


def test_spectrum_with_no_signal_fails():
    with pytest.raises(WaveError, match="no signal"):
        plots.spectrum_db(np.zeros(33), 7)


def test_sample_rate_from_the_clock():
    table = clocked([(2.5e-6, settling(0.1e-6))] * 5)
    assert plots.sample_rate(waves_of(table)) == pytest.approx(200e3, rel=1e-6)


# Noise density

def test_white_noise_over_a_band():
    frequency = np.linspace(0, 1e6, 1001)
    assert plots.band_rms(frequency, np.full_like(frequency, 10e-9)) == pytest.approx(10e-6)


def test_first_order_noise_is_kt_over_c():
    # 1 kOhm into 1 pF at 300 K: 64.4 uV rms
    frequency = np.logspace(0, 12, 2401)
    corner = 1 / (2 * math.pi * 1e3 * 1e-12)
    density = math.sqrt(4 * 1.380649e-23 * 300 * 1e3) / np.sqrt(1 + (frequency / corner) ** 2)
    rms = plots.band_rms(frequency, density)
    assert rms == pytest.approx(math.sqrt(1.380649e-23 * 300 / 1e-12), rel=2e-3)
    assert rms * 1e6 == pytest.approx(64.4, abs=0.1)


def test_garbled_density_fails():
    with pytest.raises(WaveError, match="not finite"):
        plots.read_density(os.path.join(CASES, "noise_density_garbled.dat"))


def test_density_that_is_not_positive_fails(tmp_path):
    path = tmp_path / "noise_reset.dat"
    frequency = np.logspace(0, 9, 20)
    density = np.full_like(frequency, 1e-8)
    density[5] = 0.0
    np.savetxt(path, np.column_stack([frequency, density]), header="frequency onoise_spectrum",
               comments="")
    with pytest.raises(WaveError, match="not positive"):
        plots.read_density(str(path))


def test_printed_figure_once_and_a_number(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("vn_input_uv = 212.5\nvn_input_uv_extra = 1\n")
    assert plots.printed_figure(str(path), "vn_input_uv") == 212.5
    path.write_text("vn_input_uv = 212.5\nvn_input_uv = 200\n")
    with pytest.raises(plots.PlotError, match="2 lines"):
        plots.printed_figure(str(path), "vn_input_uv")
    path.write_text("vn_input_uv = nan\n")
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.printed_figure(str(path), "vn_input_uv")
    path.write_text("vn_input_uv = nan?\n")
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.printed_figure(str(path), "vn_input_uv")
    with pytest.raises(plots.PlotError, match="No such file"):
        plots.printed_figure(str(tmp_path / "absent.log"), "vn_input_uv")


def test_missing_density_fails(tmp_path):
    with pytest.raises(WaveError):
        plots.read_density(str(tmp_path / "noise_reset.dat"))


# Loop gain

def test_bode_of_one_pole_and_unwrapped_phase():
    frequency = np.logspace(0, 9, 901)
    one_pole = 1e3 / (1 + 1j * frequency / 1e3)
    magnitude, phase = plots.bode(one_pole)
    k = np.argmin(np.abs(frequency - 1e3))
    assert magnitude[k] == pytest.approx(60 - 10 * math.log10(2), abs=1e-6)
    assert phase[k] == pytest.approx(-45.0, abs=1e-6)
    three_poles = 1e3 / (1 + 1j * frequency / 1e3) ** 3
    assert plots.bode(three_poles)[1][-1] == pytest.approx(-270.0, abs=0.1)


# Whole runs

def write_run(root, bench, corner, files, core="* core, extracted by Magic"):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    supply, temperature = {"tt": (1.2, 27), "ss_cold": (1.1, 0), "ss_hot": (1.1, 70)}[corner]
    (folder / "run.sp").write_text(f"* run at {corner}\n.temp {temperature}\n"
                                   f".param vdd={supply}\n.end\n")
    (folder / "cells.spice").write_text(f"{core}\n.subckt core vdd vss\n.ends core\n")
    for name, (header, table) in files.items():
        np.savetxt(folder / name, table, header=header, comments="")
    return folder


def step_table(tau):
    normal = (2.5e-6, settling(0.1e-6))
    return " ".join(NAMES), clocked([normal] * 3 + [(10e-6, settling(tau))])


def sfdr_table():
    n = np.arange(64)
    samples = 0.45 * np.sin(2 * np.pi * 7 * n / 64) + 0.45e-4 * np.sin(2 * np.pi * 21 * n / 64)
    phases = [(2.5e-6, lambda elapsed, value=value: np.full_like(elapsed, value))
              for value in np.concatenate([np.zeros(2), samples])]
    return "time v(clk) v(outp) v(outn)", clocked(phases)[:, :4]


def density_table(level):
    frequency = np.logspace(0, 9, 181)
    return "frequency onoise_spectrum", np.column_stack([frequency,
                                                         np.full_like(frequency, level)])


def loop_table():
    """Probe data whose loop gain is a two-pole amplifier, through the inverse of
    loopgain.loop_gain with the voltage ratio taken as twice the loop gain."""
    frequency = np.logspace(1, 9, 161)
    gain = 1e4 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 5e6))
    voltage_ratio = 2 * gain
    current_ratio = (gain * voltage_ratio + 2 * gain + 1) / (voltage_ratio - gain)
    va, vb = -voltage_ratio, np.ones_like(gain)
    ia = -current_ratio / (1 + current_ratio)
    columns = [frequency, va.real, va.imag, vb.real, vb.imag, ia.real, ia.imag]
    return "frequency va_re va_im vb_re vb_im ia_re ia_im", np.column_stack(columns), gain


def whole_run(root):
    write_run(root, "step", "tt", {"step.dat": step_table(0.15e-6)})
    write_run(root, "step", "ss_cold", {"step.dat": step_table(0.2e-6)})
    write_run(root, "sfdr", "tt", {"sfdr.dat": sfdr_table()})
    folder = write_run(root, "noise", "ss_hot", {"noise_reset.dat": density_table(20e-9),
                                                 "noise_amplify.dat": density_table(10e-9)})
    (folder / "command.log").write_text("note: estimate\nvn_reset_uv = 150\nvn_input_uv = 212.5\n")
    header, table, _ = loop_table()
    write_run(root, "stability", "tt", {"loop_amplify_dm.dat": (header, table)})


def run_script(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *map(str, arguments)], capture_output=True,
                          text=True)


def test_probe_data_of_the_whole_run_give_the_loop_gain():
    header, table, gain = loop_table()
    va = table[:, 1] + 1j * table[:, 2]
    vb = table[:, 3] + 1j * table[:, 4]
    ia = table[:, 5] + 1j * table[:, 6]
    assert plots.loopgain.loop_gain(va, vb, ia) == pytest.approx(gain, rel=1e-9)


def test_whole_run_draws_four_small_plots(tmp_path):
    whole_run(tmp_path / "run")
    out = tmp_path / "plots"
    result = run_script(tmp_path / "run", "--out", out)
    assert result.returncode == 0, result.stderr
    assert sorted(os.listdir(out)) == ["loopgain.png", "noise.png", "spectrum.png", "step.png"]
    for name in os.listdir(out):
        assert 0 < os.path.getsize(out / name) < 60e3
    assert "step at tt, 1.2 V, 27 C; step at ss_cold, 1.1 V, 0 C, extracted core" \
        in result.stdout


def test_whole_run_loads_the_marked_figures(tmp_path):
    whole_run(tmp_path / "run")
    loaded = plots.load([str(tmp_path / "run")])
    steps = loaded["step.png"][1]
    assert steps["tt"]["settle"] == pytest.approx(settle_of(0.15e-6), abs=0.5e-9)
    assert steps["ss_cold"]["settle"] == pytest.approx(settle_of(0.2e-6), abs=0.5e-9)
    spectrum = loaded["spectrum.png"][1]
    assert spectrum["figures"]["sfdr_db"] == pytest.approx(80.0, abs=0.1)
    assert spectrum["figures"]["spur_bin"] == 21
    assert spectrum["rate"] == pytest.approx(200e3, rel=1e-6)
    noise = loaded["noise.png"][1]
    assert noise["input"] == 212.5
    reset = plots.band_rms(*noise["densities"]["reset"])
    assert reset == pytest.approx(20e-9 * math.sqrt(1e9 - 1), rel=1e-6)
    # 1e4 with poles at 1 kHz and 5 MHz crosses unity at 6.25 MHz with 38.7 deg left
    loop = loaded["loopgain.png"][1]
    assert loop["margin"] == pytest.approx(38.68, abs=0.1)
    assert loop["unity"] == pytest.approx(6.248e6, rel=1e-3)
    assert "stability at tt, 1.2 V, 27 C" in loaded["loopgain.png"][2]


def test_command_bench_corner_from_its_header(tmp_path):
    folder = write_run(tmp_path, "noise", "ss_hot", {})
    (folder / "run.sp").unlink()
    (folder / "header.spice").write_text("* ss_hot\n.option seed=1\n.temp 70\n.param vdd=1.1\n")
    assert plots.corner_label(str(folder)) == "ss_hot, 1.1 V, 70 C"
    (folder / "header.spice").write_text("* ss_hot\n.temp 70\n")
    with pytest.raises(plots.PlotError, match="not one value"):
        plots.corner_label(str(folder))
    (folder / "header.spice").write_text("* ss_hot\n.temp 70\n.param vdd=1.1\n.param vdd=1.2\n")
    with pytest.raises(plots.PlotError, match="not one value"):
        plots.corner_label(str(folder))


def test_schematic_core_is_named(tmp_path):
    folder = write_run(tmp_path, "sfdr", "tt", {}, core="* core")
    assert plots.core_label(str(folder)) == "core schematic"
    (folder / "cells.spice").write_text("* bias\n.subckt bias vdd vss\n.ends\n")
    with pytest.raises(plots.PlotError, match="no core"):
        plots.core_label(str(folder))


def test_missing_bench_fails_and_draws_nothing(tmp_path):
    whole_run(tmp_path / "run")
    for name in ("noise_amplify.dat",):
        os.remove(tmp_path / "run" / "spec" / "noise" / "ss_hot" / name)
    out = tmp_path / "plots"
    result = run_script(tmp_path / "run", "--out", out)
    assert result.returncode != 0
    assert "noise_amplify.dat" in result.stderr
    assert not out.exists() or os.listdir(out) == []


def test_missing_run_folder_fails(tmp_path):
    result = run_script(tmp_path / "absent", "--out", tmp_path / "plots")
    assert result.returncode != 0
    assert "no run of step at tt" in result.stderr


def test_garbled_step_table_fails(tmp_path):
    whole_run(tmp_path / "run")
    target = tmp_path / "run" / "spec" / "step" / "ss_cold" / "step.dat"
    with open(os.path.join(CASES, "step_garbled.dat")) as source:
        target.write_text(source.read())
    result = run_script(tmp_path / "run", "--out", tmp_path / "plots")
    assert result.returncode != 0
    assert result.stderr.startswith("plots:")
    assert not (tmp_path / "plots").exists()


def test_same_run_in_two_folders_fails(tmp_path):
    whole_run(tmp_path / "one")
    write_run(tmp_path / "two", "sfdr", "tt", {"sfdr.dat": sfdr_table()})
    with pytest.raises(plots.PlotError, match="two runs of sfdr at tt"):
        plots.load([str(tmp_path / "one"), str(tmp_path / "two")])
