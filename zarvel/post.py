"""Figures from the transients that the function, thd, startup, input_cm and two_tone testbenches write.

signoff runs this after each deck, with SIGNOFF_DIR pointing at the run folder. Each command reads the
deck's wrdata file there and prints its figures as "name = value" lines. A missing or garbled file, or
a record that gives no trustworthy figure, ends the command with a non-zero exit.
"""

import math
import os
import sys
from pathlib import Path

from zarvel.measure import read_wrdata, settle_time, thd_db, tone_amplitude
from zarvel.records import two_tone_figures

VREF = 1.6
CM_TOLERANCE = 0.040
TUNE_TOLERANCE = 0.01
RAMPS = {"fast": 1e-6, "slow": 100e-6}
STARTUP_NODES = ["cm_a1", "cm_b1", "cm_a2", "cm_b2", "cm_r", "cm_m"]
INPUT_CM_SIDES = ("low", "mid", "high")
INPUT_CM_START = 2e-6


def function_figures(folder):
    time, vin, _, vout = read_wrdata(folder / "tones.txt", 4)
    gain = {}
    for frequency in (1e6, 20e6):
        gain[frequency] = tone_amplitude(time, vout, frequency, 6e-6) / tone_amplitude(time, vin, frequency, 6e-6)
    return {
        "passband_gain_db": 20.0 * math.log10(gain[1e6]),
        "alias_rejection_db": 20.0 * math.log10(gain[1e6] / gain[20e6]),
    }


def thd_figures(folder):
    time, vout = read_wrdata(folder / "thd.txt", 2)
    return {
        "thd_db": thd_db(time, vout, 1e6, t_start=8e-6),
        "out_vppd": 2.0 * tone_amplitude(time, vout, 1e6, 8e-6),
    }


def startup_figures(folder):
    figures = {}
    for name, ramp in RAMPS.items():
        columns = read_wrdata(folder / f"startup_{name}.txt", 2 * (len(STARTUP_NODES) + 1))
        time = columns[0]
        worst = 0.0
        for index in range(len(STARTUP_NODES)):
            worst = max(worst, settle_time(time, columns[2 * index + 1], VREF, CM_TOLERANCE, ramp))

        # tuning loop against its own final value
        vtune = columns[-1]
        worst = max(worst, settle_time(time, vtune, vtune[-1], TUNE_TOLERANCE * abs(vtune[-1]), ramp))
        figures[f"settle_{name}_us"] = worst * 1e6
    figures["settle_us"] = max(figures.values())
    return figures


def input_cm_figures(folder):
    gain_db = {}
    for side in INPUT_CM_SIDES:
        time, vin, _, vout = read_wrdata(folder / f"input_cm_{side}.txt", 4)
        gain = tone_amplitude(time, vout, 1e6, INPUT_CM_START) / tone_amplitude(time, vin, 1e6, INPUT_CM_START)
        gain_db[side] = 20.0 * math.log10(gain)
    return {
        "gain_mid_db": gain_db["mid"],
        "gain_shift_low_db": gain_db["low"] - gain_db["mid"],
        "gain_shift_high_db": gain_db["high"] - gain_db["mid"],
    }


def two_tone_run_figures(folder):
    return two_tone_figures(*read_wrdata(folder / "two_tone.txt", 2))


COMMANDS = {
    "function": function_figures,
    "thd": thd_figures,
    "startup": startup_figures,
    "input_cm": input_cm_figures,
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
