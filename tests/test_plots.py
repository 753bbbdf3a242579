import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))

from plot_ac import CurveError, bandwidth, read_curve, value_at  # noqa: E402
from plot_wake import WaveError, first_figure, first_rise, read_waves  # noqa: E402

GARBLED = {
    "empty": "",
    "header only": "frequency zt_curve\n",
    "wrong header": "time v(out)\n1 2\n3 4\n",
    "text in a row": "frequency zt_curve\n10 99.1\n20 nan(ind)x\n",
    "short row": "frequency zt_curve\n10 99.1\n20\n",
    "falling scale": "frequency zt_curve\n20 99.1\n10 99.1\n",
}


def write_curve(path, frequency, transimpedance):
    rows = "".join(f" {f:.10e}  {z:.10e}\n" for f, z in zip(frequency, transimpedance))
    path.write_text(" frequency         zt_curve\n" + rows)
    return path


def single_pole(frequency, low_kohm=100.0, pole_hz=200e3):
    return low_kohm / np.sqrt(1 + (frequency / pole_hz) ** 2)


# TRANSIMPEDANCE CURVE
def test_single_pole_known_answer(tmp_path):
    sweep = 10 * 10 ** (np.arange(351) / 50)
    frequency, transimpedance = read_curve(write_curve(tmp_path / "zt.txt", sweep, single_pole(sweep)))
    assert value_at(frequency, transimpedance, 1e3) == pytest.approx(100.0, rel=1e-4)
    assert bandwidth(frequency, transimpedance) == pytest.approx(200e3, rel=5e-3)


def notch(frequency, centre_hz=100.0):
    x = frequency / centre_hz
    return np.abs(1 - x ** 2) / np.sqrt((1 - x ** 2) ** 2 + x ** 2)


def test_bandwidth_ignores_a_fall_below_1khz():
    sweep = 10 * 10 ** (np.arange(351) / 50)
    at_1khz = single_pole(1e3) / 100 * notch(1e3)
    expected = 200e3 * np.sqrt(1 / (0.70711 * at_1khz) ** 2 - 1)
    assert expected == pytest.approx(202.0e3, rel=1e-3)
    assert bandwidth(sweep, single_pole(sweep) * notch(sweep)) == pytest.approx(expected, rel=5e-3)


def test_no_minus_3db_point_fails():
    sweep = 10 * 10 ** (np.arange(101) / 50)
    with pytest.raises(CurveError, match="never falls"):
        bandwidth(sweep, single_pole(sweep, pole_hz=1e9))


def test_missing_curve_fails(tmp_path):
    with pytest.raises(CurveError, match="cannot read"):
        read_curve(tmp_path / "transimpedance_1u.txt")


@pytest.mark.parametrize("text", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_curve_fails(tmp_path, text):
    path = tmp_path / "transimpedance_1u.txt"
    path.write_text(text)
    with pytest.raises(CurveError):
        read_curve(path)


def test_ac_script_names_the_missing_file(tmp_path):
    sweep = 10 * 10 ** (np.arange(351) / 50)
    (tmp_path / "tt").mkdir()
    write_curve(tmp_path / "tt" / "transimpedance_1u.txt", sweep, single_pole(sweep))
    run = subprocess.run([sys.executable, SCRIPTS / "plot_ac.py", tmp_path, tmp_path / "ac.png", "--corners", "tt"],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "error: cannot read" in run.stderr and "transimpedance_3u.txt" in run.stderr
    assert not (tmp_path / "ac.png").exists()


# WAKE WAVEFORM
def write_wake(folder, printed_ready_us=12.2, final_values=(0.91, 0.95, 0.93)):
    ready_at = 5.0225e-6 + 12.2e-6
    edges = [5.02e-6, 5.025e-6, ready_at - 2.5e-9, ready_at + 2.5e-9]
    time = np.unique(np.concatenate([np.linspace(4e-6, 35e-6, 300), edges]))
    en = np.interp(time, edges[:2], [0.0, 1.8])
    ready = np.interp(time, edges[2:], [0.0, 1.8])
    out = 0.9 * (1 - np.exp(-(time - 5.025e-6).clip(0) / 2e-6))
    rows = "".join(f" {t:.8e}  {o:.8e}  {e:.8e}  {r:.8e}\n" for t, o, e, r in zip(time, out, en, ready))
    (folder / "wake_first.txt").write_text(" time            out             en              ready\n" + rows)
    log = "".join(f"settle_us = {9.5 + k}\nready_us = {printed_ready_us}\nfinal_v = {value}\n"
                  for k, value in enumerate(final_values))
    (folder / "run.log").write_text(log)
    return folder / "wake_first.txt"


def test_enable_edge_is_the_first_rise():
    time = np.array([0, 1e-6, 1.005e-6, 5.02e-6, 5.025e-6, 6e-6])
    en = np.array([1.8, 1.8, 0.0, 0.0, 1.8, 1.8])
    assert first_rise(time, en, 0.9) == pytest.approx(5.0225e-6, abs=1e-12)
    with pytest.raises(WaveError, match="never rises"):
        first_rise(time, np.array([1.8, 1.8, 1.8, 0.0, 0.0, 0.0]), 0.9)


@pytest.mark.parametrize("values", [(0.91, 0.95, 0.93), (0.95, 0.91, 0.93)])
def test_final_value_is_the_first_wake(tmp_path, values):
    write_wake(tmp_path, final_values=values)
    assert first_figure(tmp_path / "run.log", "final_v") == values[0]


def test_garbled_figure_fails(tmp_path):
    (tmp_path / "run.log").write_text("final_v = 0.9x1\n")
    with pytest.raises(WaveError, match="not a number"):
        first_figure(tmp_path / "run.log", "final_v")
    with pytest.raises(WaveError, match="no line 'settle_us"):
        first_figure(tmp_path / "run.log", "settle_us")


def test_missing_waves_fail(tmp_path):
    with pytest.raises(WaveError, match="cannot read"):
        read_waves(tmp_path / "wake_first.txt")


@pytest.mark.parametrize("text", ["", " time out en ready\n", " time out en\n1 2 3\n4 5 6\n",
                                  " time out en ready\n1 0 0 0\n2 0.1 0\n",
                                  " time out en ready\n1 0 0 0\n2 0.1 0 inf\n"],
                         ids=["empty", "header only", "wrong header", "short row", "not finite"])
def test_garbled_waves_fail(tmp_path, text):
    (tmp_path / "wake_first.txt").write_text(text)
    with pytest.raises(WaveError):
        read_waves(tmp_path / "wake_first.txt")


def test_wake_script_plots_a_consistent_run(tmp_path):
    waves = write_wake(tmp_path)
    run = subprocess.run([sys.executable, SCRIPTS / "plot_wake.py", waves, tmp_path / "wake.png"],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert (tmp_path / "wake.png").stat().st_size > 0


def test_wake_script_refuses_a_log_of_another_run(tmp_path):
    waves = write_wake(tmp_path, printed_ready_us=13.2)
    run = subprocess.run([sys.executable, SCRIPTS / "plot_wake.py", waves, tmp_path / "wake.png"],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "not from the same run" in run.stderr
