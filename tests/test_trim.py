import math

import pytest

from standin import StandInSimulator
from zarvel.trim import (STEP, TARGET_HZ, TRIM_FSEL, TRIM_TEMP, TRIM_VDD, first_code, run_trim, trial_codes,
                         trim_then_hold, tuning_steps)


# first_code

def test_first_code_known_answers():
    assert first_code(4.13e6, step=0.018) == 26
    assert first_code(6.17e6, step=0.018) == 3
    assert first_code(5.00e6, step=0.018) == 16


def test_first_code_clamps():
    assert first_code(2.0e6, step=0.018) == 31
    assert first_code(10.0e6, step=0.018) == 0


@pytest.mark.parametrize("fc16", [0.0, -4.13e6, math.nan, math.inf])
def test_first_code_bad_fc16(fc16):
    with pytest.raises(ValueError):
        first_code(fc16)


# run_trim

def test_trim_lands_below_first_code():
    # true step larger than assumed, so the ideal code is 23.9
    simulator = StandInSimulator(fc16=4.13e6, step=0.022)
    result = run_trim(simulator.nominal, step=0.018)

    assert result.fc16 == simulator.law(16)
    assert result.first_code == 26
    assert simulator.codes() == [16, 26, 25, 27]
    assert result.measured == tuple((code, simulator.law(code)) for code in (16, 26, 25, 27))
    assert result.code == 25
    assert result.fc == pytest.approx(4.13e6 / (1.0 - 0.022 * 9))


def test_trim_lands_above_first_code():
    # true step smaller than assumed, so the ideal code is 27.6
    simulator = StandInSimulator(fc16=4.13e6, step=0.015)
    result = run_trim(simulator.nominal, step=0.018)

    assert result.first_code == 26
    assert simulator.codes() == [16, 26, 25, 27]
    assert result.code == 27
    assert result.fc == pytest.approx(4.13e6 / (1.0 - 0.015 * 11))


def test_trim_fast_corner_lands_below_first_code():
    # ideal code 4.3 with the true step, against 3 predicted
    simulator = StandInSimulator(fc16=6.17e6, step=0.020)
    result = run_trim(simulator.nominal, step=0.018)

    assert result.first_code == 3
    assert simulator.codes() == [16, 3, 2, 4]
    assert result.code == 4


def test_trim_clamps_at_top():
    simulator = StandInSimulator(fc16=3.0e6, step=STEP)
    result = run_trim(simulator.nominal)

    assert result.first_code == 31
    assert simulator.codes() == [16, 31, 30]
    assert result.code == 31


def test_trim_clamps_at_bottom():
    simulator = StandInSimulator(fc16=8.0e6, step=STEP)
    result = run_trim(simulator.nominal)

    assert result.first_code == 0
    assert simulator.codes() == [16, 0, 1]
    assert result.code == 0


def test_trim_picks_nearest_to_target():
    simulator = StandInSimulator(fc16=4.60e6, step=0.021)
    result = run_trim(simulator.nominal)

    nearest = min(result.measured[1:], key=lambda pair: abs(pair[1] - TARGET_HZ))
    assert (result.code, result.fc) == nearest
    assert abs(result.fc - TARGET_HZ) < 0.5 * 0.021 * TARGET_HZ


@pytest.mark.parametrize("bad", [math.nan, math.inf, 0.0, -5e6, None])
def test_trim_rejects_bad_measurement(bad):
    with pytest.raises(ValueError):
        run_trim(lambda code: bad)


def test_trim_rejects_bad_measurement_after_first():
    with pytest.raises(ValueError):
        run_trim(lambda code: 4.13e6 if code == 16 else math.nan)


# trim_then_hold

@pytest.mark.parametrize("temp, vdd", [(-40.0, 3.0), (85.0, 3.6)])
def test_trim_runs_at_nominal_and_holds_at_corner(temp, vdd):
    simulator = StandInSimulator(fc16=4.13e6, step=0.022, tempco=-1.5e-3, supply_coefficient=0.02)
    result, held = trim_then_hold(simulator, temp, vdd, step=0.018)

    trim_runs, held_run = simulator.runs[:-1], simulator.runs[-1]
    assert [code for code, _, _, _ in trim_runs] == [16, 26, 25, 27]
    assert all(run[1:] == (TRIM_TEMP, TRIM_VDD, TRIM_FSEL) for run in trim_runs)
    assert held_run == (result.code, temp, vdd, 0)

    assert result.code == 25
    assert held == pytest.approx(simulator.law(25, temp, vdd))
    assert held != pytest.approx(result.fc)


@pytest.mark.parametrize("temp, vdd", [(27.0, 3.3), (-40.0, 3.6)])
def test_trim_runs_at_fsel_0_when_held_at_fsel_1(temp, vdd):
    simulator = StandInSimulator(fc16=4.13e6, step=0.022, tempco=-1.5e-3, mode_error=0.01)
    result, held = trim_then_hold(simulator, temp, vdd, 1, step=0.018)

    assert TRIM_FSEL == 0
    assert simulator.runs == [(16, TRIM_TEMP, TRIM_VDD, 0), (26, TRIM_TEMP, TRIM_VDD, 0), (25, TRIM_TEMP, TRIM_VDD, 0),
                              (27, TRIM_TEMP, TRIM_VDD, 0), (25, temp, vdd, 1)]
    assert result.code == 25
    assert result.fc == pytest.approx(simulator.law(25))
    assert held == pytest.approx(simulator.law(25, temp, vdd, 1))
    assert held == pytest.approx(result.fc * 1.01 / 4 * (1.0 - 1.5e-3 * (temp - TRIM_TEMP)))


def test_hold_rejects_bad_measurement():
    simulator = StandInSimulator(fc16=4.13e6, step=0.018)

    def simulate(code, temp, vdd, fsel):
        return simulator(code, temp, vdd, fsel) if temp == TRIM_TEMP else math.nan

    with pytest.raises(ValueError):
        trim_then_hold(simulate, 85.0, 3.6)


# trial_codes

@pytest.mark.parametrize("fc16", [4.13e6, 6.17e6, 5.00e6, 3.0e6, 8.0e6, 4.60e6])
def test_trial_codes_follow_run_trim(fc16):
    simulator = StandInSimulator(fc16=fc16, step=STEP)
    run_trim(simulator.nominal)
    assert trial_codes(fc16) == simulator.codes()[1:]


def test_trial_codes_clamp():
    assert trial_codes(3.0e6) == [31, 30]
    assert trial_codes(8.0e6) == [0, 1]


# tuning_steps

def test_tuning_steps_follow_the_law():
    simulator = StandInSimulator(fc16=4.13e6, step=0.022, tempco=-1.5e-3)
    steps = tuning_steps(simulator, 25, 85.0, 3.0, 1)

    # 1/fc falls by 0.022 of its mid-code value a code: 0.802 to 0.780 to 0.758
    assert steps == pytest.approx([100 * (0.802 / 0.780 - 1), 100 * (0.780 / 0.758 - 1)], rel=1e-9)
    assert simulator.runs == [(code, 85.0, 3.0, 1) for code in (25, 26, 27)]


def test_tuning_steps_show_the_ceiling():
    # 2 % a code up to code 27, then 0.2 % a code as VTUNE nears its ceiling
    simulate = lambda code, temp, vdd, fsel=TRIM_FSEL: 5.0e6 * 1.02 ** min(code, 27) * 1.002 ** max(code - 27, 0)
    assert tuning_steps(simulate, 26, 85.0, 3.0) == pytest.approx([2.0, 0.2], abs=1e-9)


@pytest.mark.parametrize("code, expected", [(30, [1.0, 0.0]), (31, [0.0, 0.0])])
def test_tuning_steps_end_at_the_top_code(code, expected):
    simulate = lambda other, temp, vdd, fsel=TRIM_FSEL: 5.0e6 * 1.01 ** other
    assert tuning_steps(simulate, code, 85.0, 3.0) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("bad", [0.0, -5e6, math.nan, "garbled"])
def test_tuning_steps_reject_bad_measurement(bad):
    values = {25: 5.0e6, 26: bad, 27: 5.2e6}
    with pytest.raises(ValueError):
        tuning_steps(lambda code, temp, vdd, fsel=TRIM_FSEL: values[code], 25, 85.0, 3.0)
