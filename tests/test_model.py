import math

import numpy as np
import pytest

from zarvel.model import (CEILING_CODE, FIT_CODES, KNEE, NO_CEILING, Fit, Q1, Q2, fc_of_code, fit_c3, fit_noise, fit_steps,
                          section, trim_dnl, under_ceiling)
from zarvel.model import fit_ceiling as fc_max_fit

BINARY = (0.017, 0.034, 0.068, 0.136, 0.272)


def fc_table(fc_mid, steps, codes=FIT_CODES):
    return {code: fc_of_code(code, fc_mid, steps) for code in codes}


# fc against code

def test_steps_come_back_from_their_own_fc():
    steps = (0.018, 0.035, 0.069, 0.138, 0.267)
    fc_mid, found = fit_steps(fc_table(4.88e6, steps))
    assert fc_mid == pytest.approx(4.88e6, rel=1e-12)
    assert found == pytest.approx(steps, rel=1e-9)


def test_fc_rises_with_code():
    assert fc_of_code(16, 5e6, BINARY) == pytest.approx(5e6)
    assert fc_of_code(17, 5e6, BINARY) == pytest.approx(5e6 / (1 - 0.017))
    assert fc_of_code(0, 5e6, BINARY) == pytest.approx(5e6 / 1.272)
    assert fc_of_code(31, 5e6, BINARY) > fc_of_code(30, 5e6, BINARY)


def test_a_step_twice_as_large_is_found():
    table = fc_table(5e6, BINARY)
    table[18] = fc_of_code(16, 5e6, BINARY) / (1 - 2 * 0.034)
    _, found = fit_steps(table)
    assert found[1] == pytest.approx(0.068, rel=1e-9)
    assert found[0] == pytest.approx(0.017, rel=1e-9)


def test_fit_needs_every_fit_code():
    table = fc_table(5e6, BINARY)
    del table[20]
    with pytest.raises(ValueError, match="20"):
        fit_steps(table)


def test_fit_rejects_a_garbled_fc():
    table = fc_table(5e6, BINARY)
    table[24] = float("nan")
    with pytest.raises(ValueError, match="24"):
        fit_steps(table)
    table[24] = -5e6
    with pytest.raises(ValueError, match="24"):
        fit_steps(table)


def test_code_out_of_range_fails():
    with pytest.raises(ValueError):
        fc_of_code(32, 5e6, BINARY)
    with pytest.raises(ValueError):
        fc_of_code(3, 5e6, BINARY[:4])


# differential nonlinearity

def test_binary_steps_have_no_dnl():
    assert trim_dnl(BINARY) == pytest.approx(0.0, abs=1e-12)


def test_short_top_bit_gives_a_small_mid_step():
    # 15 to 16 falls by 0.255 - (0.017 + 0.034 + 0.068 + 0.136) = 0 here, one LSB short
    steps = (0.017, 0.034, 0.068, 0.136, 0.255)
    assert trim_dnl(steps) == pytest.approx(-1.0, abs=1e-9)


def test_exchanged_bits_are_not_monotonic():
    exchanged = (0.017, 0.068, 0.034, 0.136, 0.272)
    lsb = sum(exchanged) / 31
    # code 3 to 4: bit 2 set, bits 0 and 1 cleared
    assert trim_dnl(exchanged) == pytest.approx((0.034 - 0.068 - 0.017) / lsb - 1, rel=1e-9)
    assert trim_dnl(exchanged) < -3


def test_dnl_keeps_the_larger_error_in_either_order():
    long_step = (0.017, 0.034, 0.068, 0.136, 0.300)
    short_step = (0.017, 0.034, 0.068, 0.136, 0.260)
    assert trim_dnl(long_step) > 0.5
    assert trim_dnl(short_step) < -0.5
    assert abs(trim_dnl(long_step)) != pytest.approx(abs(trim_dnl(short_step)))


# transconductor

def test_c3_of_a_known_polynomial():
    vd = np.linspace(-0.4, 0.4, 81)
    current = 1e-4 * (vd - 0.12 * vd ** 3 + 0.3 * vd ** 5) + 2e-6 * vd ** 2 + 1e-7
    assert fit_c3(vd, current, 0.3) == pytest.approx(-0.12, rel=1e-6)
    assert fit_c3(vd, -current, 0.3) == pytest.approx(-0.12, rel=1e-6)


def test_c3_of_an_expanding_cell_is_positive():
    vd = np.linspace(-0.4, 0.4, 81)
    assert fit_c3(vd, 3e-5 * (vd + 0.25 * vd ** 3), 0.3) == pytest.approx(0.25, rel=1e-6)


def test_c3_of_tanh():
    vd = np.linspace(-0.3, 0.3, 121)
    # tanh(x/a) = x/a - (x/a)^3/3 + ..., so c3 = -1/(3 a^2)
    assert fit_c3(vd, np.tanh(vd / 0.5), 0.3) == pytest.approx(-1 / (3 * 0.25), rel=0.02)


def test_c3_needs_the_whole_span():
    vd = np.linspace(0.0, 0.4, 41)
    with pytest.raises(ValueError, match="cover"):
        fit_c3(vd, vd, 0.3)
    vd = np.linspace(-0.4, 0.4, 81)
    current = vd.copy()
    current[5] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        fit_c3(vd, current, 0.3)


# noise

def noise_of(freq, fc, white, flicker, second):
    whole = np.abs(section(freq, fc, Q1) * section(freq, fc, Q2)) ** 2
    power = whole * (white ** 2 + flicker ** 2 * 1e3 / freq) + second ** 2 * np.abs(section(freq, fc, Q2)) ** 2
    return np.sqrt(power)


def test_noise_terms_come_back():
    freq = np.logspace(3, 7, 81)
    white, flicker, second = fit_noise(freq, noise_of(freq, 5e6, 30e-9, 500e-9, 70e-9), 5e6, 1e3, 1e7)
    assert white == pytest.approx(30e-9, rel=1e-4)
    assert flicker == pytest.approx(500e-9, rel=1e-4)
    assert second == pytest.approx(70e-9, rel=1e-4)


def test_noise_of_the_first_biquad_alone_is_not_given_to_the_second():
    freq = np.logspace(3, 7, 81)
    white, flicker, second = fit_noise(freq, noise_of(freq, 5e6, 80e-9, 0.0, 0.0), 5e6, 1e3, 1e7)
    assert white == pytest.approx(80e-9, rel=1e-4)
    assert second == pytest.approx(0.0, abs=1e-12)
    white, flicker, second = fit_noise(freq, noise_of(freq, 5e6, 0.0, 0.0, 80e-9), 5e6, 1e3, 1e7)
    assert second == pytest.approx(80e-9, rel=1e-4)
    assert white == pytest.approx(0.0, abs=1e-12)


def test_noise_fit_rejects_garbled_data():
    freq = np.logspace(3, 7, 81)
    density = noise_of(freq, 5e6, 30e-9, 500e-9, 70e-9)
    with pytest.raises(ValueError, match="band"):
        fit_noise(freq, density, 5e6, 100, 1e7)
    density[3] = -1e-9
    with pytest.raises(ValueError):
        fit_noise(freq, density, 5e6, 1e3, 1e7)
    with pytest.raises(ValueError):
        fit_noise(freq[::-1], density, 5e6, 1e3, 1e7)


def test_model_line_names_every_parameter():
    fit = Fit(4.9e6, BINARY, 0.98, -0.11, 1e-4, 0.0, 5e-7, 7.6e-8, 1.76e-3)
    line = fit.model_line()
    for name in ("fc_mid=4900000", "step0=0.017", "step4=0.272", "gain=0.98", "c3=-0.11", "supply_gain=0.0001",
                 "noise_density=0", "noise_flicker=5e-07", "noise_biquad2=7.6e-08", "supply_current=0.00176"):
        assert name in line
    assert math.isclose(float(line.split("fc_mid=")[1].split()[0]), 4.9e6)


# ceiling of fc

def test_ceiling_leaves_codes_below_it_alone():
    low = fc_of_code(16, 5e6, BINARY)
    assert fc_of_code(16, 5e6, BINARY, fc_max=2 * low) == pytest.approx(low, rel=1e-10)
    assert fc_of_code(16, 5e6, BINARY, fc_max=NO_CEILING) == low


def test_ceiling_bends_over_hard():
    # at the knee fc is 2^(-1/40) of the law, and twice above it fc sits at the ceiling
    assert under_ceiling(6e6, 6e6) == pytest.approx(6e6 * 2 ** (-1 / KNEE), rel=1e-12)
    assert under_ceiling(12e6, 6e6) == pytest.approx(6e6, rel=1e-10)
    assert under_ceiling(3e6, 6e6) == pytest.approx(3e6, rel=1e-10)


@pytest.mark.parametrize("fc_max", [6.2e6, 7.0e6, 7.4e6])
def test_ceiling_fit_finds_the_cap(fc_max):
    table = {code: fc_of_code(code, 5e6, BINARY, fc_max) for code in (*FIT_CODES, CEILING_CODE)}
    # the knee bends code 24 a little at the lowest cap, so the law and the cap come back within 0.1 %
    fc_mid, steps = fit_steps(table)
    assert fc_max_fit(table, fc_mid, steps) == pytest.approx(fc_max, rel=1e-3)


def test_ceiling_fit_without_shortfall_gives_none():
    table = {code: fc_of_code(code, 5e6, BINARY) for code in (*FIT_CODES, CEILING_CODE)}
    assert fc_max_fit(table, *fit_steps(table)) == NO_CEILING
    table[CEILING_CODE] *= 1.01
    assert fc_max_fit(table, *fit_steps(table)) == NO_CEILING


def test_ceiling_fit_needs_its_code():
    table = {code: fc_of_code(code, 5e6, BINARY) for code in FIT_CODES}
    with pytest.raises(ValueError, match=str(CEILING_CODE)):
        fc_max_fit(table, *fit_steps(table))
    table[CEILING_CODE] = -1.0
    with pytest.raises(ValueError):
        fc_max_fit(table, *fit_steps(table))


def test_model_line_gives_the_ceiling():
    fit = Fit(4.9e6, BINARY, 0.98, -0.11, 1e-4, 0.0, 5e-7, 7.6e-8, 1.76e-3, 7.3e6)
    assert "fc_max=7300000" in fit.model_line()
    assert "fc_max=1e+30" in Fit(4.9e6, BINARY, 0.98, -0.11, 1e-4, 0.0, 5e-7, 7.6e-8, 1.76e-3).model_line()
