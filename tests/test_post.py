import math
import re
from pathlib import Path

import numpy as np
import pytest

from zarvel import post

DECKS = Path(__file__).resolve().parent.parent / "bench"


def write_columns(path, time, *vectors):
    with open(path, "w") as handle:
        for row in zip(*[column for vector in vectors for column in (time, vector)]):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_thd(folder, tone, record):
    time = np.linspace(0.0, record, 24001)
    # a decaying offset over the first periods must not reach the figures
    start = 0.1 * np.exp(-3.0 * tone * time)
    vout = 0.3 * np.sin(2 * np.pi * tone * time) + 0.003 * np.sin(2 * np.pi * 3 * tone * time) + start
    write_columns(folder / "thd.txt", time, vout)


def test_thd_figures(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_FSEL", raising=False)
    write_thd(tmp_path, 1e6, 8e-6)
    figures = post.thd_figures(tmp_path)
    assert figures["thd_db"] == pytest.approx(-40.0, abs=0.1)
    assert figures["out_vppd"] == pytest.approx(0.6, rel=1e-3)


def test_thd_follows_fsel(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_FSEL", "1.0")
    write_thd(tmp_path, 250e3, 32e-6)
    figures = post.thd_figures(tmp_path)
    assert figures["thd_db"] == pytest.approx(-40.0, abs=0.1)
    assert figures["out_vppd"] == pytest.approx(0.6, rel=1e-3)

    # the same record read as a 1 MHz tone gives no 0.6 Vppd
    monkeypatch.setenv("SIGNOFF_FSEL", "0")
    assert post.thd_figures(tmp_path)["out_vppd"] < 0.1


@pytest.mark.parametrize("setting", ["2", "high", ""])
def test_thd_refuses_unknown_fsel(tmp_path, monkeypatch, setting):
    write_thd(tmp_path, 1e6, 8e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FSEL", setting)
    assert post.main(["thd"]) == 1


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


INPUT_CM_GAINS = {"mid": 0.98, "low": 1.1, "high": 0.9, "low_100": 1.25, "high_100": 0.8}


def write_input_cm(folder, gains, tone=1e6, periods=post.INPUT_CM_PERIODS, other=None):
    """Write one record a side, the output at its side's gain; other = (tone, gains) adds a second tone."""
    record = periods / tone
    time = np.linspace(0.0, record, 4000 * periods + 1)
    for side in post.INPUT_CM_SIDES:
        vin = 0.1 * np.sin(2 * np.pi * tone * time)
        # a decaying offset after the start must not reach the figures
        vout = gains[side] * 0.1 * np.sin(2 * np.pi * tone * time - 0.4) + 0.05 * np.exp(-time * tone / 0.1)
        if other is not None:
            other_tone, other_gains = other
            vin = vin + 0.1 * np.sin(2 * np.pi * other_tone * time)
            vout = vout + other_gains[side] * 0.1 * np.sin(2 * np.pi * other_tone * time - 1.1)
        write_columns(folder / f"input_cm_{side}.txt", time, vin, vout)


def shifts_db(gains):
    return {side: 20 * math.log10(gains[side] / gains["mid"]) for side in post.INPUT_CM_SIDES}


@pytest.mark.parametrize("fsel, tone", [("0", 1e6), ("1", 250e3)])
def test_input_cm_figures(tmp_path, monkeypatch, fsel, tone):
    monkeypatch.setenv("SIGNOFF_FSEL", fsel)
    write_input_cm(tmp_path, INPUT_CM_GAINS, tone)
    figures = post.input_cm_figures(tmp_path)
    expected = shifts_db(INPUT_CM_GAINS)
    assert figures["gain_mid_db"] == pytest.approx(20 * math.log10(0.98), abs=0.005)
    assert figures["gain_shift_low_db"] == pytest.approx(expected["low"], abs=0.005)
    assert figures["gain_shift_high_db"] == pytest.approx(expected["high"], abs=0.005)
    assert figures["gain_shift_low_100_db"] == pytest.approx(expected["low_100"], abs=0.005)
    assert figures["gain_shift_high_100_db"] == pytest.approx(expected["high_100"], abs=0.005)


def test_input_cm_shift_is_against_mid(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_FSEL", raising=False)
    write_input_cm(tmp_path, {"mid": 0.5, "low": 0.5, "high": 1.0, "low_100": 0.25, "high_100": 0.5})
    figures = post.input_cm_figures(tmp_path)
    assert figures["gain_mid_db"] == pytest.approx(20 * math.log10(0.5), abs=0.005)
    assert figures["gain_shift_low_db"] == pytest.approx(0.0, abs=0.005)
    assert figures["gain_shift_high_db"] == pytest.approx(20 * math.log10(2.0), abs=0.005)
    assert figures["gain_shift_low_100_db"] == pytest.approx(20 * math.log10(0.5), abs=0.005)
    assert figures["gain_shift_high_100_db"] == pytest.approx(0.0, abs=0.005)


@pytest.mark.parametrize("fsel, tone, other", [("0", 1e6, 250e3), ("1", 250e3, 1e6)])
def test_input_cm_tone_follows_fsel(tmp_path, monkeypatch, fsel, tone, other):
    # both tones in every record, each at gains of its own, and only the mode's tone may count
    monkeypatch.setenv("SIGNOFF_FSEL", fsel)
    other_gains = {"mid": 1.0, "low": 0.7, "high": 1.4, "low_100": 0.5, "high_100": 2.0}
    write_input_cm(tmp_path, INPUT_CM_GAINS, tone, other=(other, other_gains))
    figures = post.input_cm_figures(tmp_path)
    expected = shifts_db(INPUT_CM_GAINS)
    assert figures["gain_shift_low_db"] == pytest.approx(expected["low"], abs=0.005)
    assert figures["gain_shift_high_100_db"] == pytest.approx(expected["high_100"], abs=0.005)


def test_input_cm_short_record_fails(tmp_path, monkeypatch):
    # records long enough at 1 MHz hold too few periods of the 250 kHz tone
    write_input_cm(tmp_path, INPUT_CM_GAINS, 1e6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FSEL", "1")
    assert post.main(["input_cm"]) == 1


@pytest.mark.parametrize("side", post.INPUT_CM_SIDES)
def test_input_cm_missing_record_fails(tmp_path, monkeypatch, side):
    write_input_cm(tmp_path, INPUT_CM_GAINS)
    (tmp_path / f"input_cm_{side}.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_FSEL", raising=False)
    assert post.main(["input_cm"]) == 1


def test_input_cm_garbled_file_fails(tmp_path, monkeypatch):
    write_input_cm(tmp_path, INPUT_CM_GAINS)
    with open(tmp_path / "input_cm_low_100.txt", "a") as handle:
        handle.write("5.1e-06 0.0 5.1e-06 nan\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_FSEL", raising=False)
    assert post.main(["input_cm"]) == 1


def test_input_cm_deck_writes_each_side_at_its_common_mode():
    deck = (DECKS / "input_cm.sp").read_text()
    assert re.search(r"^\.param input_cm_delta=0\.05 input_cm_wide=0\.1$", deck, re.M)
    levels = dict(re.findall(r"^\.csparam (cm_\w+)=\{(.*)\}$", deck, re.M))
    assert levels == {
        "cm_mid": "vref_volts",
        "cm_low": "vref_volts - input_cm_delta",
        "cm_high": "vref_volts + input_cm_delta",
        "cm_low_100": "vref_volts - input_cm_wide",
        "cm_high_100": "vref_volts + input_cm_wide",
    }

    # one loop over the sides in order, each record written after the common mode of its own side is set
    loop = re.search(r"^foreach side (.+)\n((?:  .*\n)+)end$", deck, re.M)
    assert loop and loop.group(1).split() == list(post.INPUT_CM_SIDES)
    body = [line.strip() for line in loop.group(2).splitlines()]
    assert body.index("let level = cm_{$side}") < body.index("alter vcm dc = $&level") \
        < body.index("wrdata input_cm_{$side}.txt vin vout")
    assert len(re.findall(r"^\s*(?:alter vcm|wrdata)", deck, re.M)) == 2


def write_fsel_settle(folder, taus, vtune=(2.3, 2.5)):
    # the common modes step 0.3 V off VREF at the edge and return, VTUNE moves between its two values
    for edge, tau, (before, after) in zip(post.FSEL_EDGES, taus, (vtune, vtune[::-1])):
        time = np.linspace(0.0, post.FSEL_TIME + 60e-6, 12001)
        decay = np.where(time < post.FSEL_TIME, 0.0, np.exp(-(time - post.FSEL_TIME) / tau))
        moved = np.where(time < post.FSEL_TIME, 0.0, 1.0 - np.exp(-(time - post.FSEL_TIME) / tau))
        cm = 1.6 + 0.3 * decay
        write_columns(folder / f"fsel_{edge}.txt", time,
                      *([cm] * len(post.STARTUP_NODES)), before + (after - before) * moved)


@pytest.mark.parametrize("taus", [(2e-6, 5e-6), (5e-6, 2e-6)])
def test_fsel_settle_figures(tmp_path, taus):
    write_fsel_settle(tmp_path, taus)
    figures = post.fsel_settle_figures(tmp_path)

    # VTUNE's 1 % band is the slower one here, ln(0.2 / 0.025) tau rising and ln(0.2 / 0.023) tau falling
    rise = taus[0] * math.log(0.2 / (0.01 * 2.5)) * 1e6
    fall = taus[1] * math.log(0.2 / (0.01 * 2.3)) * 1e6
    assert figures["settle_rise_us"] == pytest.approx(rise, rel=0.01)
    assert figures["settle_fall_us"] == pytest.approx(fall, rel=0.01)
    assert figures["settle_us"] == pytest.approx(max(rise, fall), rel=0.01)


def test_fsel_settle_takes_the_common_mode_when_slower(tmp_path):
    write_fsel_settle(tmp_path, (3e-6, 3e-6), vtune=(2.40, 2.41))
    figures = post.fsel_settle_figures(tmp_path)
    assert figures["settle_us"] == pytest.approx(3.0 * math.log(0.3 / 0.04), rel=0.01)


def test_fsel_settle_never_settled_fails(tmp_path, monkeypatch):
    write_fsel_settle(tmp_path, (2e-6, 40e-6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["fsel_settle"]) == 1


def test_fsel_settle_missing_edge_fails(tmp_path, monkeypatch):
    write_fsel_settle(tmp_path, (2e-6, 2e-6))
    (tmp_path / "fsel_fall.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["fsel_settle"]) == 1


def write_response(path, fc):
    # fourth-order Butterworth with a gain of 0.98
    freq = np.logspace(4, np.log10(20e6), 331)
    s = 1j * freq / fc
    response = 0.98 / ((s * s + 0.7654 * s + 1) * (s * s + 1.8478 * s + 1))
    with open(path, "w") as handle:
        for point, value in zip(freq, response):
            handle.write(f"{point:.12e} {value.real:.12e} {value.imag:.12e}\n")


@pytest.mark.parametrize("fc_fsel1, error", [(1.26e6, 0.8), (1.24e6, -0.8)])
def test_fsel_ratio_figures(tmp_path, fc_fsel1, error):
    write_response(tmp_path / "response_fsel0.txt", 5.0e6)
    write_response(tmp_path / "response_fsel1.txt", fc_fsel1)
    figures = post.fsel_ratio_figures(tmp_path)
    assert figures["fc_fsel0_mhz"] == pytest.approx(5.0, rel=1e-3)
    assert figures["fc_fsel1_mhz"] == pytest.approx(fc_fsel1 / 1e6, rel=1e-3)
    assert figures["ratio_error_pct"] == pytest.approx(error, abs=0.02)


def test_fsel_ratio_missing_setting_fails(tmp_path, monkeypatch):
    write_response(tmp_path / "response_fsel0.txt", 5.0e6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["fsel_ratio"]) == 1


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["thd"]) == 1
    assert post.main(["input_cm"]) == 1


def test_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "thd.txt").write_text("0.0 1.6\n1e-9 garbage\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["thd"]) == 1


def test_unknown_command_fails():
    assert post.main(["nothing"]) == 2
