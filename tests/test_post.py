import math

import numpy as np
import pytest

from zarvel import post


def write_columns(path, time, *vectors):
    with open(path, "w") as handle:
        for row in zip(*[column for vector in vectors for column in (time, vector)]):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_function_figures(tmp_path):
    time = np.linspace(0.0, 10e-6, 40001)
    vin = 0.1 * np.sin(2 * np.pi * 1e6 * time) + 0.1 * np.sin(2 * np.pi * 20e6 * time)
    vout = 0.09 * np.sin(2 * np.pi * 1e6 * time + 0.3) + 0.001 * np.sin(2 * np.pi * 20e6 * time + 1.0)
    write_columns(tmp_path / "tones.txt", time, vin, vout)
    figures = post.function_figures(tmp_path)
    assert figures["passband_gain_db"] == pytest.approx(20 * math.log10(0.9), abs=0.01)
    assert figures["alias_rejection_db"] == pytest.approx(20 * math.log10(90.0), abs=0.05)


def test_thd_figures(tmp_path):
    time = np.linspace(0.0, 12e-6, 24001)
    vout = 0.3 * np.sin(2 * np.pi * 1e6 * time) + 0.003 * np.sin(2 * np.pi * 3e6 * time)
    write_columns(tmp_path / "thd.txt", time, vout)
    figures = post.thd_figures(tmp_path)
    assert figures["thd_db"] == pytest.approx(-40.0, abs=0.1)
    assert figures["out_vppd"] == pytest.approx(0.6, rel=1e-3)


def startup_record(time, ramp, tau, vtune_final):
    rising = np.where(time < ramp, 0.0, 1.0 - np.exp(-(time - ramp) / tau))
    cm = 1.6 * rising
    return [cm] * len(post.STARTUP_NODES) + [vtune_final * rising]


def test_startup_figures(tmp_path):
    # the common modes need ln(1.6 / 0.04) tau, VTUNE ln(100) tau
    tau = 2e-6
    for name, ramp in post.RAMPS.items():
        time = np.linspace(0.0, ramp + 40e-6, 40001)
        write_columns(tmp_path / f"startup_{name}.txt", time, *startup_record(time, ramp, tau, 2.3))
    figures = post.startup_figures(tmp_path)
    expected = tau * math.log(100.0) * 1e6
    assert figures["settle_fast_us"] == pytest.approx(expected, rel=0.01)
    assert figures["settle_slow_us"] == pytest.approx(expected, rel=0.01)
    assert figures["settle_us"] == pytest.approx(expected, rel=0.01)


def test_startup_takes_the_slower_ramp(tmp_path):
    for name, ramp, tau in (("fast", 1e-6, 1e-6), ("slow", 100e-6, 3e-6)):
        time = np.linspace(0.0, ramp + 40e-6, 40001)
        write_columns(tmp_path / f"startup_{name}.txt", time, *startup_record(time, ramp, tau, 2.3))
    figures = post.startup_figures(tmp_path)
    assert figures["settle_us"] == pytest.approx(3e-6 * math.log(100.0) * 1e6, rel=0.01)
    assert figures["settle_fast_us"] < figures["settle_slow_us"]


def test_startup_never_settled_fails(tmp_path, capsys, monkeypatch):
    for name, ramp in post.RAMPS.items():
        time = np.linspace(0.0, ramp + 10e-6, 2001)
        write_columns(tmp_path / f"startup_{name}.txt", time, *startup_record(time, ramp, 20e-6, 2.3))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["startup"]) == 1


def write_input_cm(folder, gains, sides=post.INPUT_CM_SIDES):
    time = np.linspace(0.0, 6e-6, 12001)
    vin = 0.1 * np.sin(2 * np.pi * 1e6 * time)
    for side in sides:
        # a decaying offset before INPUT_CM_START must not reach the figures
        start = 0.05 * np.exp(-time / 0.3e-6)
        vout = gains[side] * 0.1 * np.sin(2 * np.pi * 1e6 * time - 0.4) + start
        write_columns(folder / f"input_cm_{side}.txt", time, vin, vout)


@pytest.mark.parametrize("low, high", [(1.1, 0.9), (0.9, 1.1)])
def test_input_cm_figures(tmp_path, low, high):
    write_input_cm(tmp_path, {"low": low, "mid": 1.0, "high": high})
    figures = post.input_cm_figures(tmp_path)
    assert figures["gain_mid_db"] == pytest.approx(0.0, abs=0.005)
    assert figures["gain_shift_low_db"] == pytest.approx(20 * math.log10(low), abs=0.005)
    assert figures["gain_shift_high_db"] == pytest.approx(20 * math.log10(high), abs=0.005)


def test_input_cm_shift_is_against_mid(tmp_path):
    write_input_cm(tmp_path, {"low": 0.5, "mid": 0.5, "high": 1.0})
    figures = post.input_cm_figures(tmp_path)
    assert figures["gain_mid_db"] == pytest.approx(20 * math.log10(0.5), abs=0.005)
    assert figures["gain_shift_low_db"] == pytest.approx(0.0, abs=0.005)
    assert figures["gain_shift_high_db"] == pytest.approx(20 * math.log10(2.0), abs=0.005)


def test_input_cm_missing_side_fails(tmp_path, monkeypatch):
    write_input_cm(tmp_path, {"low": 1.0, "mid": 1.0}, sides=("low", "mid"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["input_cm"]) == 1


def test_input_cm_garbled_file_fails(tmp_path, monkeypatch):
    write_input_cm(tmp_path, {"low": 1.0, "mid": 1.0, "high": 1.0})
    with open(tmp_path / "input_cm_high.txt", "a") as handle:
        handle.write("6.1e-06 0.0 6.1e-06 nan\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["input_cm"]) == 1


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["thd"]) == 1
    assert post.main(["function"]) == 1


def test_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "thd.txt").write_text("0.0 1.6\n1e-9 garbage\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["thd"]) == 1


def test_unknown_command_fails():
    assert post.main(["nothing"]) == 2
