import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from zarvel import post, records
from zarvel.records import (RecordError, dynamic_range_db, figure_of_merit, harmonic_distortion, interpolate_db,
                            level_crossing, line_amplitudes, read_corner, read_fit, read_header, two_tone,
                            two_tone_figures)

CASES = Path(__file__).parent / "cases"
F1, F2 = 0.9e6, 1.1e6


def sines(time, *lines):
    return sum(amplitude * np.sin(2 * np.pi * frequency * time + phase) for frequency, amplitude, phase in lines)


def write_columns(path, time, signal):
    np.savetxt(path, np.column_stack([time, signal]), fmt="%.12e")


# spectra

def test_line_amplitudes_of_known_lines():
    time = np.arange(0, 18e-6 + 1e-15, 2e-9)
    signal = 1.6 + sines(time, (F1, 0.15, 0.3), (F2, 0.12, 1.0), (0.7e6, 1e-3, 2.0))
    found = line_amplitudes(time, signal, (F1, F2, 0.7e6, 1.3e6), 8e-6)
    assert found == pytest.approx([0.15, 0.12, 1e-3, 0.0], abs=1e-9)


def test_line_amplitudes_needs_a_common_period():
    time = np.arange(0, 18e-6, 2e-9)
    signal = sines(time, (F1, 0.1, 0.0))
    with pytest.raises(ValueError, match="whole number of Hz"):
        line_amplitudes(time, signal, (F1, 1.0e6 + 0.5), 0.0)
    with pytest.raises(ValueError, match="shorter than one common period"):
        line_amplitudes(time, signal, (F1, F2), 8.5e-6)


def test_harmonic_distortion():
    time = np.arange(0, 48e-6 + 1e-15, 1e-9)
    signal = sines(time, (1e6, 0.3, 0.0), (2e6, 0.003, 0.4), (3e6, 0.0015, 1.1), (11e6, 0.03, 0.0))
    amplitude, thd = harmonic_distortion(time, signal, 1e6, 8e-6)
    assert amplitude == pytest.approx(0.3, rel=1e-9)
    # the 11th harmonic is past the ninth, so it does not count
    assert thd == pytest.approx(20 * math.log10(math.hypot(0.003, 0.0015) / 0.3), abs=1e-6)


def test_harmonic_distortion_needs_a_fundamental():
    time = np.arange(0, 12e-6 + 1e-15, 1e-9)
    with pytest.raises(ValueError, match="no fundamental"):
        harmonic_distortion(time, np.full(time.size, 1.6), 1e6, 8e-6)


@pytest.mark.parametrize("tones, products", [((0.15, 0.14), (1e-3, 2e-3)), ((0.14, 0.15), (2e-3, 1e-3))])
def test_sim3_takes_the_weaker_tone_and_the_larger_product(tones, products):
    time = np.arange(0, 28e-6 + 1e-15, 1e-9)
    signal = sines(time, (F1, tones[0], 0.0), (F2, tones[1], 0.5), (2 * F1 - F2, products[0], 1.0),
                   (2 * F2 - F1, products[1], 1.5), (2 * F1 + F2, 0.01, 0.0))
    tone, product, low, high = two_tone(time, signal, F1, F2, 8e-6)
    assert (tone, product, low, high) == pytest.approx((0.14, 2e-3, products[0], products[1]), abs=1e-9)
    figures = two_tone_figures(time, signal)
    assert figures["sim3_db"] == pytest.approx(20 * math.log10(0.14 / 2e-3), abs=1e-6)
    assert figures["tone_vppd"] == pytest.approx(0.28, abs=1e-9)
    assert figures["im3_low_dbc"] == pytest.approx(20 * math.log10(products[0] / 0.14), abs=1e-6)


def test_two_tone_refuses_swapped_tones():
    time = np.arange(0, 28e-6, 1e-9)
    with pytest.raises(ValueError, match="f1 < f2"):
        two_tone(time, sines(time, (F1, 0.1, 0.0)), F2, F1, 8e-6)


# amplitude sweeps

AMPLITUDE = np.array([0.1, 0.2, 0.4, 0.8, 1.6, 3.2])


def test_thd_crossing_on_a_cubic_law():
    # THD grows 2 dB per dB and is -60 dB at 0.2, so it reaches -42 dB at 0.2 x 10^(18/40)
    thd = -60 + 40 * np.log10(AMPLITUDE / 0.2)
    assert level_crossing(AMPLITUDE, thd, -42, rising=True) == pytest.approx(0.2 * 10 ** (18 / 40), rel=1e-12)


def test_sim3_crossing_on_a_cubic_law():
    sim3 = 60 - 40 * np.log10(AMPLITUDE / 0.1)
    assert level_crossing(AMPLITUDE, sim3, 33, rising=False) == pytest.approx(0.1 * 10 ** (27 / 40), rel=1e-12)


def test_crossing_takes_the_first_reach():
    thd = np.array([-60, -41, -50, -30, -20, -10])
    # between 0.1 and 0.2: -60 to -41 reaches -42 at 18/19 of the way in log amplitude
    assert level_crossing(AMPLITUDE, thd, -42, rising=True) == pytest.approx(0.1 * 2 ** (18 / 19), rel=1e-12)


@pytest.mark.parametrize("figure, rising, message", [
    ([-40, -38, -36, -34, -32, -30], True, "already"),
    ([-60, -58, -56, -54, -52, -50], True, "never reaches"),
    ([60, 58, 56, 54, 52, 50], False, "never reaches"),
    ([60, 58, 56, 54, 52, 50], True, "already"),
])
def test_crossing_outside_the_sweep_fails(figure, rising, message):
    level = -42 if figure[0] < 0 else 33
    with pytest.raises(ValueError, match=message):
        level_crossing(AMPLITUDE, figure, level, rising)


def test_crossing_needs_rising_amplitudes():
    with pytest.raises(ValueError, match="rising"):
        level_crossing(AMPLITUDE[::-1], np.linspace(-60, -30, 6), -42, rising=True)


def test_interpolate_db():
    figure = -60 + 40 * np.log10(AMPLITUDE / 0.2)
    assert interpolate_db(AMPLITUDE, figure, 0.3) == pytest.approx(-60 + 40 * math.log10(1.5), abs=1e-9)
    assert interpolate_db(AMPLITUDE, figure, 0.1) == pytest.approx(figure[0], abs=1e-12)
    with pytest.raises(ValueError, match="outside"):
        interpolate_db(AMPLITUDE, figure, 3.3)


# dynamic range and figure of merit

def test_dynamic_range_uses_the_rms_of_the_sine():
    assert dynamic_range_db(2 * math.sqrt(2), 1e-4) == pytest.approx(80.0, abs=1e-9)
    with pytest.raises(ValueError):
        dynamic_range_db(1.0, 0.0)


def test_figure_of_merit_takes_dr_as_a_power_ratio():
    assert figure_of_merit(1.0, 1, 1.0, 10.0) == pytest.approx(0.1, rel=1e-12)
    # one filter of the comparison table of the divide-and-conquer paper: 11.6 mW, 7 poles, 1.92 MHz, 74.5 dB, 31 aJ
    assert figure_of_merit(11.6e-3, 7, 1.92e6, 74.5) * 1e18 == pytest.approx(31, abs=0.5)


# inputs

def corner_folder(tmp_path, **replaced):
    folder = tmp_path / "tt"
    shutil.copytree(CASES / "records_corner", folder)
    for name, case in replaced.items():
        shutil.copy(CASES / case, folder / name)
    return folder


def test_read_corner(tmp_path):
    corner = read_corner(corner_folder(tmp_path), "tt", 17)
    assert (corner.temp, corner.vdd, corner.gain) == (27.0, 3.3, 0.98)
    assert corner.fc == {16: 4.9e6, 17: 4.97e6, 0: 3.9e6}
    assert corner.bench_model_fc[0] == pytest.approx(3.902e6)
    assert (corner.noise_uvrms, corner.supply_ma, corner.bench_points) == (243.0, 1.76, 100)
    assert corner.model_line.startswith(".model zarvel_fit zarvel fc_mid=5.0e6 ")


def test_read_fit_and_header():
    line, parameters = read_fit(CASES / "records_corner" / "fit.model")
    assert parameters["c3"] == -0.2 and parameters["supply_current"] == 0.00176
    assert read_header(CASES / "records_corner" / "header.spice") == (27.0, 3.3)


@pytest.mark.parametrize("replaced, message", [
    ({"command.log": "records_command_no_noise.log"}, "no noise_uvrms"),
    ({"fit.model": "records_fit_garbled.model"}, "unreadable parameter 'c3=minus'"),
    ({"header.spice": "trim_codes.inc"}, "expected one .temp"),
])
def test_garbled_corner_fails(tmp_path, replaced, message):
    with pytest.raises(RecordError, match=message):
        read_corner(corner_folder(tmp_path, **replaced), "tt", 17)


def test_bench_deck_with_two_resolutions_fails(tmp_path):
    folder = corner_folder(tmp_path)
    with open(folder / "model.sp", "a") as deck:
        deck.write("ac dec 40 100k 100meg\n")
    with pytest.raises(RecordError, match="found 2"):
        read_corner(folder, "tt", 17)


def test_reading_error_shrinks_with_the_points():
    # linear interpolation between points 6 % apart reads the corner low
    assert records.reading_error(40) < -1e-3
    assert abs(records.reading_error(400)) < 1e-4


def test_missing_inputs_fail(tmp_path):
    folder = corner_folder(tmp_path)
    with pytest.raises(RecordError, match="no fc_code4_mhz"):
        read_corner(folder, "tt", 4)
    (folder / "fit.model").unlink()
    with pytest.raises(RecordError, match="no model fit"):
        read_corner(folder, "tt", 17)
    with pytest.raises(RecordError, match="no model bench run"):
        read_corner(tmp_path / "slow", "slow", 27)


def test_run_writes_nothing_without_its_inputs(tmp_path):
    shutil.copytree(CASES.parent.parent / "bench", tmp_path / "bench")
    with pytest.raises(RecordError, match="no model bench run for corner tt"):
        records.run(tmp_path)
    assert not (tmp_path / "doc").exists() and not (tmp_path / "build").exists()


# post of the transistor run

def test_two_tone_post(tmp_path, capsys, monkeypatch):
    time = np.arange(0, 18e-6 + 1e-15, 2e-9)
    write_columns(tmp_path / "two_tone.txt", time,
                  sines(time, (F1, 0.15, 0.0), (F2, 0.15, 0.2), (0.7e6, 1.5e-4, 0.0), (1.3e6, 3e-4, 0.0)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["two_tone"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["tone_vppd"]) == pytest.approx(0.3, rel=1e-5)
    assert float(printed["sim3_db"]) == pytest.approx(20 * math.log10(500), abs=1e-3)
    assert float(printed["im3_low_dbc"]) == pytest.approx(-60, abs=1e-3)


def test_two_tone_post_fails_on_a_garbled_record(tmp_path, capsys, monkeypatch):
    shutil.copy(CASES / "wrdata_garbled.wrdata", tmp_path / "two_tone.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["two_tone"]) == 1
    assert "two_tone" in capsys.readouterr().err


def test_transistor_check(tmp_path):
    with pytest.raises(RecordError, match="no transistor two-tone run"):
        records.transistor_check(tmp_path / "tt")
    time = np.arange(0, 18e-6 + 1e-15, 2e-9)
    write_columns(tmp_path / "two_tone.txt", time,
                  sines(time, (F1, 0.15, 0.0), (F2, 0.15, 0.2), (0.7e6, 1.5e-4, 0.0), (1.3e6, 3e-4, 0.0)))
    with pytest.raises(RecordError, match="no ngspice log"):
        records.transistor_check(tmp_path)
    shutil.copy(CASES / "trim_log_85.log", tmp_path / "run.log")
    with pytest.raises(RecordError, match="expected 27 C"):
        records.transistor_check(tmp_path)
    shutil.copy(CASES / "trim_log_27.log", tmp_path / "run.log")
    assert records.transistor_check(tmp_path)["sim3_db"] == pytest.approx(20 * math.log10(500), abs=1e-3)
