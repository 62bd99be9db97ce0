"""Figures from the records that the testbenches write, one command a bench.

signoff runs this after each deck, with SIGNOFF_DIR pointing at the run folder and SIGNOFF_FSEL, where the
row sets it, giving the FSEL setting that the deck ran at. Each command reads the deck's wrdata files there
and prints its figures as "name = value" lines. A missing or garbled file, or a record that gives no
trustworthy figure, ends the command with a non-zero exit.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from zarvel.measure import f3db, read_wrdata, settle_time, thd_db, tone_amplitude
from zarvel.ngspice import signoff_fsel
from zarvel.records import two_tone_figures

VREF = 1.6
CM_TOLERANCE = 0.040
TUNE_TOLERANCE = 0.01
RAMPS = {"fast": 1e-6, "slow": 100e-6}
STARTUP_NODES = ["cm_a1", "cm_b1", "cm_a2", "cm_b2", "cm_r", "cm_m"]

# tone at a fifth of fc
TONES = {0: 1e6, 1: 250e3}

# THD after four periods of settling
THD_SETTLE_PERIODS = 4

# input common mode at VREF, 50 mV below and above it, then 100 mV below and above it, a record each,
# read after one period of the tone
INPUT_CM_SIDES = ("mid", "low", "high", "low_100", "high_100")
INPUT_CM_PERIODS = 5
INPUT_CM_SETTLE_PERIODS = 1

# FSEL flips at FSEL_TIME in the fsel_settle deck, rising in one record and falling in the other
FSEL_TIME = 1e-6
FSEL_EDGES = ("rise", "fall")


def thd_figures(folder):
    time, vout = read_wrdata(folder / "thd.txt", 2)
    tone = TONES[signoff_fsel()]
    settle = THD_SETTLE_PERIODS / tone
    return {
        "thd_db": thd_db(time, vout, tone, t_start=settle),
        "out_vppd": 2.0 * tone_amplitude(time, vout, tone, settle),
    }


def worst_settle(columns, t_start):
    """Return the latest settling after t_start of the common modes and VTUNE in one settling record."""
    time = columns[0]
    worst = 0.0
    for index in range(len(STARTUP_NODES)):
        worst = max(worst, settle_time(time, columns[2 * index + 1], VREF, CM_TOLERANCE, t_start))

    # tuning loop against its own final value
    vtune = columns[-1]
    return max(worst, settle_time(time, vtune, vtune[-1], TUNE_TOLERANCE * abs(vtune[-1]), t_start))


def startup_figures(folder):
    figures = {}
    for name, ramp in RAMPS.items():
        columns = read_wrdata(folder / f"startup_{name}.txt", 2 * (len(STARTUP_NODES) + 1))
        figures[f"settle_{name}_us"] = worst_settle(columns, ramp) * 1e6
    figures["settle_us"] = max(figures.values())
    return figures


def fsel_settle_figures(folder):
    figures = {}
    for edge in FSEL_EDGES:
        columns = read_wrdata(folder / f"fsel_{edge}.txt", 2 * (len(STARTUP_NODES) + 1))
        figures[f"settle_{edge}_us"] = worst_settle(columns, FSEL_TIME) * 1e6
    figures["settle_us"] = max(figures.values())
    return figures


def fsel_ratio_figures(folder):
    fc = {}
    for setting in (0, 1):
        freq, real, imag = read_wrdata(folder / f"response_fsel{setting}.txt", 3)
        fc[setting] = f3db(freq, np.hypot(real, imag))
    return {
        "fc_fsel0_mhz": fc[0] / 1e6,
        "fc_fsel1_mhz": fc[1] / 1e6,
        "ratio_error_pct": (4.0 * fc[1] / fc[0] - 1.0) * 100.0,
    }


def input_cm_figures(folder):
    tone = TONES[signoff_fsel()]
    record = INPUT_CM_PERIODS / tone
    gain_db = {}
    for side in INPUT_CM_SIDES:
        path = folder / f"input_cm_{side}.txt"
        time, vin, _, vout = read_wrdata(path, 4)
        if time[-1] < record * (1.0 - 1e-9):
            raise ValueError(f"{path.name} ends at {time[-1]:.3g} s, before its record ends at {record:.3g} s")
        settled = INPUT_CM_SETTLE_PERIODS / tone
        gain = tone_amplitude(time, vout, tone, settled) / tone_amplitude(time, vin, tone, settled)
        gain_db[side] = 20.0 * math.log10(gain)
    return {
        "gain_mid_db": gain_db["mid"],
        "gain_shift_low_db": gain_db["low"] - gain_db["mid"],
        "gain_shift_high_db": gain_db["high"] - gain_db["mid"],
        "gain_shift_low_100_db": gain_db["low_100"] - gain_db["mid"],
        "gain_shift_high_100_db": gain_db["high_100"] - gain_db["mid"],
    }


def two_tone_run_figures(folder):
    return two_tone_figures(*read_wrdata(folder / "two_tone.txt", 2))


COMMANDS = {
    "thd": thd_figures,
    "startup": startup_figures,
    "input_cm": input_cm_figures,
    "fsel_settle": fsel_settle_figures,
    "fsel_ratio": fsel_ratio_figures,
    "two_tone": two_tone_run_figures,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in COMMANDS:
        print(f"usage: python3 -m zarvel.post {{{','.join(COMMANDS)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = COMMANDS[argv[0]](folder)
    except ValueError as error:
        print(f"post {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
