import math

import numpy as np
import pytest

from zarvel.measure import f3db, integrated_noise, psrr_db, settle_time, thd_db, tone_amplitude, worst

BUTTERWORTH_Q = 1.0 / math.sqrt(2.0)


def second_order(freq, f0, q):
    s = 1j * freq / f0
    return 1.0 / (1.0 + s / q + s ** 2)


def peaked_corner(f0, q):
    # |H|^2 = 1/2 solved for (f/f0)^2
    b = 2.0 - 1.0 / q ** 2
    return f0 * math.sqrt((b + math.sqrt(b * b + 4.0)) / 2.0)


# f3db

def test_f3db_second_order_butterworth():
    freq = np.geomspace(1e4, 1e9, 251)
    gain = second_order(freq, 5.00e6, BUTTERWORTH_Q)
    assert f3db(freq, gain) == pytest.approx(5.00e6, rel=0.005)
    assert f3db(freq, np.abs(gain)) == pytest.approx(5.00e6, rel=0.005)


def test_f3db_fourth_order_butterworth():
    freq = np.geomspace(1e4, 1e9, 251)
    gain = second_order(freq, 5.00e6, 0.541196100146197) * second_order(freq, 5.00e6, 1.306562964876377)
    assert f3db(freq, gain) == pytest.approx(5.00e6, rel=0.005)


def test_f3db_first_order():
    freq = np.geomspace(1e3, 1e9, 121)
    gain = 1.0 / (1.0 + 1j * freq / 1.30e6)
    assert f3db(freq, gain) == pytest.approx(1.30e6, rel=0.005)


def test_f3db_peaked_response_uses_low_frequency_reference():
    freq = np.geomspace(1e4, 1e9, 401)
    gain = 3.0 * second_order(freq, 5.00e6, 2.0)
    assert f3db(freq, gain) == pytest.approx(peaked_corner(5.00e6, 2.0), rel=0.005)


def test_f3db_no_crossing():
    freq = np.geomspace(1e3, 1e6, 61)
    with pytest.raises(ValueError):
        f3db(freq, second_order(freq, 5.00e6, BUTTERWORTH_Q))


@pytest.mark.parametrize("freq, gain", [
    ([], []),
    ([1e3, 1e6, 1e9], [1.0, 0.5]),
    ([1e3, 1e6, 1e9], [1.0, math.nan, 0.1]),
    ([1e3, 1e9, 1e6], [1.0, 0.5, 0.1]),
    ([1e3, 1e3, 1e6], [1.0, 0.9, 0.1]),
])
def test_f3db_bad_input(freq, gain):
    with pytest.raises(ValueError):
        f3db(freq, gain)


# thd_db

def jittered_time(f0, periods, per_period, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, int(periods * per_period))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time * (periods / f0) / time[-1]


def test_thd_known_harmonics():
    f0 = 1.0e6
    time = jittered_time(f0, 5.3, 1000)
    phase = 2.0 * np.pi * f0 * time
    amplitude = 0.5
    second = amplitude * 10 ** (-50 / 20)
    third = amplitude * 10 ** (-40 / 20)
    signal = 0.9 + amplitude * np.sin(phase) + second * np.sin(2 * phase + 0.4) + third * np.sin(3 * phase - 1.1)

    # heavy clipping before t_start must not reach the result
    t_start = 1.7 / f0
    signal = np.where(time < t_start, np.clip(signal, 0.8, 1.0), signal)

    expected = 10.0 * math.log10(10 ** (-50 / 10) + 10 ** (-40 / 10))
    assert thd_db(time, signal, f0, t_start=t_start) == pytest.approx(expected, abs=0.2)


def test_thd_counts_only_requested_harmonics():
    f0 = 2.0e6
    time = jittered_time(f0, 4.0, 800)
    phase = 2.0 * np.pi * f0 * time
    signal = np.sin(phase) + 1e-2 * np.sin(3 * phase) + 1e-2 * np.sin(5 * phase)
    assert thd_db(time, signal, f0, harmonics=3) == pytest.approx(-40.0, abs=0.2)
    assert thd_db(time, signal, f0, harmonics=5) == pytest.approx(-40.0 + 10 * math.log10(2), abs=0.2)


def test_thd_pure_sine():
    f0 = 1.0e6
    time = jittered_time(f0, 5.3, 1000)
    assert thd_db(time, 0.9 + 0.5 * np.sin(2 * np.pi * f0 * time + 0.3), f0) < -100.0


def test_thd_too_short():
    f0 = 1.0e6
    time = np.linspace(0.0, 1.9 / f0, 400)
    with pytest.raises(ValueError):
        thd_db(time, np.sin(2 * np.pi * f0 * time), f0)

    time = np.linspace(0.0, 5.0 / f0, 1000)
    with pytest.raises(ValueError):
        thd_db(time, np.sin(2 * np.pi * f0 * time), f0, t_start=3.5 / f0)


def test_thd_bad_input():
    f0 = 1.0e6
    time = np.linspace(0.0, 4.0 / f0, 1000)
    signal = np.sin(2 * np.pi * f0 * time)
    with pytest.raises(ValueError):
        thd_db(time[::-1], signal, f0)
    signal[10] = math.nan
    with pytest.raises(ValueError):
        thd_db(time, signal, f0)


# integrated_noise

NOISE_FREQ = np.geomspace(1.0, 1.0e9, 9 * 37 + 1)


def test_noise_white():
    density = np.full(NOISE_FREQ.size, 12e-9)
    f_lo, f_hi = 13e3, 21e6
    assert not np.isin([f_lo, f_hi], NOISE_FREQ).any()
    expected = 12e-9 * math.sqrt(f_hi - f_lo)
    assert integrated_noise(NOISE_FREQ, density, f_lo, f_hi) == pytest.approx(expected, rel=0.005)


def test_noise_flicker_and_white():
    white, corner = 8e-9, 200e3
    density = white * np.sqrt(1.0 + corner / NOISE_FREQ)
    f_lo, f_hi = 1.5e3, 12e6
    expected = white * math.sqrt((f_hi - f_lo) + corner * math.log(f_hi / f_lo))
    assert integrated_noise(NOISE_FREQ, density, f_lo, f_hi) == pytest.approx(expected, rel=0.005)


def test_noise_band_on_grid_edges():
    density = np.full(NOISE_FREQ.size, 5e-9)
    f_lo, f_hi = NOISE_FREQ[100], NOISE_FREQ[300]
    expected = 5e-9 * math.sqrt(f_hi - f_lo)
    assert integrated_noise(NOISE_FREQ, density, f_lo, f_hi) == pytest.approx(expected, rel=1e-9)


def test_noise_band_inside_one_interval():
    # a power law is exact under log interpolation, so only the trapezoid remains
    freq = [1e3, 1e6]
    density = [1e-8, 1e-8 * 1e-3 ** 0.5]
    f_lo, f_hi = 2e3, 5e3
    power_lo, power_hi = 1e-16 * 1e3 / f_lo, 1e-16 * 1e3 / f_hi
    expected = math.sqrt(0.5 * (power_lo + power_hi) * (f_hi - f_lo))
    assert integrated_noise(freq, density, f_lo, f_hi) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("f_lo, f_hi", [(0.5, 1e6), (1e3, 2e9), (1e6, 1e3), (1e3, 1e3)])
def test_noise_band_outside_data(f_lo, f_hi):
    with pytest.raises(ValueError):
        integrated_noise(NOISE_FREQ, np.full(NOISE_FREQ.size, 1e-9), f_lo, f_hi)


def test_noise_bad_density():
    density = np.full(NOISE_FREQ.size, 1e-9)
    density[50] = -1e-9
    with pytest.raises(ValueError):
        integrated_noise(NOISE_FREQ, density, 1e3, 1e6)
    density[50] = math.nan
    with pytest.raises(ValueError):
        integrated_noise(NOISE_FREQ, density, 1e3, 1e6)


# psrr_db

def test_psrr():
    assert psrr_db(0.1, 1e-4) == pytest.approx(60.0, abs=1e-9)
    assert psrr_db(1e-4, 0.1) == pytest.approx(-60.0, abs=1e-9)
    assert psrr_db(0.2, 1e-3) == pytest.approx(20 * math.log10(200), abs=1e-9)


@pytest.mark.parametrize("supply, output", [(0.0, 1e-3), (0.1, 0.0), (-0.1, 1e-3), (0.1, -1e-3)])
def test_psrr_bad_amplitude(supply, output):
    with pytest.raises(ValueError):
        psrr_db(supply, output)


# settle_time

TAU = 20e-9
T_STEP = 100e-9
SETTLE_TIME = np.linspace(0.0, 1e-6, 10001)


def step_response(final):
    rising = final * (1.0 - np.exp(-(SETTLE_TIME - T_STEP) / TAU))
    return np.where(SETTLE_TIME < T_STEP, 0.0, rising)


@pytest.mark.parametrize("final", [1.0, -1.0])
def test_settle_exponential(final):
    result = settle_time(SETTLE_TIME, step_response(final), final, 0.01, t_start=T_STEP)
    assert result == pytest.approx(TAU * math.log(100.0), rel=0.002)


def test_settle_looser_band():
    result = settle_time(SETTLE_TIME, step_response(1.0), 1.0, 0.05, t_start=T_STEP)
    assert result == pytest.approx(TAU * math.log(20.0), rel=0.002)


def test_settle_already_inside():
    signal = 1.0 + 0.001 * np.sin(2 * np.pi * 10e6 * SETTLE_TIME)
    assert settle_time(SETTLE_TIME, signal, 1.0, 0.01) == 0.0


def test_settle_never_settles():
    slow = 1.0 - np.exp(-SETTLE_TIME / 400e-9)
    with pytest.raises(ValueError):
        settle_time(SETTLE_TIME, slow, 1.0, 0.01)


def test_settle_bad_input():
    signal = step_response(1.0)
    with pytest.raises(ValueError):
        settle_time(SETTLE_TIME[::-1], signal, 1.0, 0.01)
    signal[5000] = math.nan
    with pytest.raises(ValueError):
        settle_time(SETTLE_TIME, signal, 1.0, 0.01)


# worst

@pytest.mark.parametrize("values", [[1.0, 3.0], [3.0, 1.0]])
def test_worst(values):
    assert worst(values, "min") == 1.0
    assert worst(values, "max") == 3.0


@pytest.mark.parametrize("values, mode", [([], "min"), ([1.0, math.nan], "max"), ([1.0, 2.0], "typ")])
def test_worst_bad_input(values, mode):
    with pytest.raises(ValueError):
        worst(values, mode)


# tone amplitude

def test_tone_amplitude_picks_each_tone():
    time = np.linspace(0.0, 10e-6, 20001)
    signal = 0.2 * np.sin(2 * np.pi * 1e6 * time) + 0.003 * np.cos(2 * np.pi * 20e6 * time + 0.4) + 1.6
    assert tone_amplitude(time, signal, 1e6, t_start=2e-6) == pytest.approx(0.2, rel=1e-3)
    assert tone_amplitude(time, signal, 20e6, t_start=2e-6) == pytest.approx(0.003, rel=1e-2)


def test_tone_amplitude_absent_tone_is_small():
    time = np.linspace(0.0, 4e-6, 8001)
    signal = 0.1 * np.sin(2 * np.pi * 1e6 * time)
    assert tone_amplitude(time, signal, 3e6) < 1e-6


def test_tone_amplitude_short_record_raises():
    time = np.linspace(0.0, 1.5e-6, 301)
    with pytest.raises(ValueError):
        tone_amplitude(time, np.sin(2 * np.pi * 1e6 * time), 1e6)


def test_tone_amplitude_nan_raises():
    time = np.linspace(0.0, 4e-6, 801)
    signal = np.sin(2 * np.pi * 1e6 * time)
    signal[10] = np.nan
    with pytest.raises(ValueError):
        tone_amplitude(time, signal, 1e6)
