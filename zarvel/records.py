"""Long records of the Verilog-A model at every corner, and the transistor two-tone check that goes with them."""

import math
import re
import subprocess
import sys
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import numpy as np

from zarvel.measure import f3db, read_figures, read_wrdata
from zarvel.model import Q1, Q2, WRAPPER, section
from zarvel.modelbench import compile_model
from zarvel.trim import MAX_CODE
from zarvel.trimbench import (BenchError, check_log, check_readings, corner_frequency, read_code_table, readings,
                              reading_lines, run_ngspice, table_code)

ROOT = Path(__file__).resolve().parent.parent
MODEL_RUNS = Path("build/signoff/zarvel.sim.model/spec/model")
TWO_TONE_RUN = Path("build/signoff/records.sim.two_tone/spec/two_tone/tt")
WORK = Path("build/records")
RECORDS = Path("doc/records")
DOCUMENT = Path("doc/model_records.rst")
MAKE = "make model-records"

CORNERS = ("tt", "slow", "fast")
CHECK_CORNER = "tt"
CHECK_TEMP = 27.0

THD_FREQUENCY = 1e6
TONES = (0.9e6, 1.1e6)
SETTLE = 8e-6
WINDOW = 40e-6
STEP = 1e-9
HARMONICS = 9

# differential output, peak to peak: the whole sine for THD, one tone for the two-tone runs
THD_LEVELS = (0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.2, 1.4, 1.6, 1.8, 2.0, 2.5, 3.0)
TONE_LEVELS = (0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.7, 0.8, 1.0, 1.2, 1.5)
THD_AT = 0.6

THD_LIMIT = -42.0
SIM3_LIMIT = 33.0
POLES = 4
AC_POINTS = 400
AC_SPAN = (100e3, 100e6)

# thd bench of the sign-off run in the README, extracted biquad 2; the circuit is unchanged since
SIGNOFF_THD = {"tt": -46.7, "slow": -44.4, "fast": -48.5}
SIGNOFF_COMMIT = "8c8521f"

FIT_KEYS = ("fc_mid", "step0", "step1", "step2", "step3", "step4", "gain", "c3", "supply_gain",
            "noise_density", "noise_flicker", "noise_biquad2", "supply_current")


class RecordError(Exception):
    pass


# spectra

def _record(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise ValueError("time and signal must be 1-D arrays of one length, at least 2 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("the record holds non-finite values")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must be strictly increasing")
    return time, signal


def line_amplitudes(time, signal, frequencies, t_start):
    """Return the peak amplitude at each frequency, over the last whole common periods after t_start.

    Every frequency must be a whole number of Hz, so that they share a common period and each one falls
    on a bin of a rectangular window of whole common periods.
    """
    time, signal = _record(time, signal)
    hertz = []
    for frequency in frequencies:
        if not (math.isfinite(frequency) and frequency > 0 and abs(frequency - round(frequency)) < 1e-6):
            raise ValueError(f"frequency {frequency!r} is not a positive whole number of Hz")
        hertz.append(int(round(frequency)))
    base = math.gcd(*hertz)

    start = max(time[0], float(t_start))
    periods = math.floor((time[-1] - start) * base * (1.0 + 1e-9))
    if periods < 1:
        raise ValueError(f"the record after {start:g} s is shorter than one common period of {1.0 / base:g} s")
    window = Fraction(periods, base)
    bins = [int(Fraction(frequency) * window) for frequency in hertz]

    # A uniform record's own samples are kept: the window's first point is one of them, its last is not.
    inside = np.count_nonzero(time >= time[-1] - float(window) * (1.0 + 1e-9))
    count = max(inside - 1, 16 * max(bins) + 1)
    grid = time[-1] - float(window) + np.arange(count) * (float(window) / count)
    spectrum = np.fft.rfft(np.interp(grid, time, signal))
    return [float(2.0 * abs(spectrum[index]) / count) for index in bins]


def harmonic_distortion(time, signal, f0, t_start, harmonics=HARMONICS):
    """Return (fundamental peak amplitude, THD in dB of harmonics 2 to `harmonics`)."""
    if int(harmonics) != harmonics or harmonics < 2:
        raise ValueError(f"harmonics must be an integer of at least 2, got {harmonics}")
    lines = line_amplitudes(time, signal, [f0 * order for order in range(1, int(harmonics) + 1)], t_start)
    if lines[0] <= 0:
        raise ValueError("the record has no fundamental")
    distortion = math.sqrt(sum(line * line for line in lines[1:]))
    if distortion <= 0:
        raise ValueError("the record has no harmonics, so its THD is below the simulator's floor")
    return lines[0], 20.0 * math.log10(distortion / lines[0])


def two_tone(time, signal, f1, f2, t_start):
    """Return (weaker tone, larger IM3 product, lower product, upper product), each a peak amplitude.

    The products are 2 f1 - f2 and 2 f2 - f1, for f1 < f2.
    """
    if not 0 < f1 < f2 < 2 * f1:
        raise ValueError(f"tones {f1:g} and {f2:g} Hz must satisfy 0 < f1 < f2 < 2 f1")
    low, high = 2 * f1 - f2, 2 * f2 - f1
    tone1, tone2, product_low, product_high = line_amplitudes(time, signal, (f1, f2, low, high), t_start)
    tone = min(tone1, tone2)
    if tone <= 0:
        raise ValueError("a tone is missing from the record")
    return tone, max(product_low, product_high), product_low, product_high


# amplitude sweeps

def level_crossing(amplitude, figure_db, level, rising):
    """Return the amplitude where a swept figure first reaches level, interpolated in dB over log amplitude.

    A rising figure (THD) must start below level and a falling one (signal to IM3) above it.
    """
    amplitude = np.asarray(amplitude, dtype=float)
    figure_db = np.asarray(figure_db, dtype=float)
    if amplitude.ndim != 1 or amplitude.shape != figure_db.shape or amplitude.size < 2:
        raise ValueError("amplitude and figure must be 1-D arrays of one length, at least 2 points")
    if not (np.all(np.isfinite(amplitude)) and np.all(np.isfinite(figure_db))):
        raise ValueError("the sweep holds non-finite values")
    if amplitude[0] <= 0 or np.any(np.diff(amplitude) <= 0):
        raise ValueError("amplitudes must be positive and rising")

    sign = 1.0 if rising else -1.0
    excess = sign * (figure_db - level)
    if excess[0] >= 0:
        raise ValueError(f"the sweep is already at {level:g} dB at its smallest amplitude, {amplitude[0]:g}")
    reached = np.nonzero(excess >= 0)[0]
    if reached.size == 0:
        raise ValueError(f"the sweep never reaches {level:g} dB up to its largest amplitude, {amplitude[-1]:g}")
    index = reached[0]

    log_amplitude = np.log10(amplitude[index - 1:index + 1])
    fraction = -excess[index - 1] / (excess[index] - excess[index - 1])
    return float(10.0 ** (log_amplitude[0] + fraction * (log_amplitude[1] - log_amplitude[0])))


def interpolate_db(amplitude, figure_db, at):
    """Return a swept figure at one amplitude inside the sweep, linear in dB over log amplitude."""
    amplitude = np.asarray(amplitude, dtype=float)
    figure_db = np.asarray(figure_db, dtype=float)
    if amplitude.ndim != 1 or amplitude.shape != figure_db.shape or amplitude.size < 2:
        raise ValueError("amplitude and figure must be 1-D arrays of one length, at least 2 points")
    if amplitude[0] <= 0 or np.any(np.diff(amplitude) <= 0):
        raise ValueError("amplitudes must be positive and rising")
    if not amplitude[0] <= at <= amplitude[-1]:
        raise ValueError(f"{at:g} is outside the sweep, {amplitude[0]:g} to {amplitude[-1]:g}")
    return float(np.interp(math.log10(at), np.log10(amplitude), figure_db))


# dynamic range and figure of merit

def dynamic_range_db(vppd, noise_rms):
    """Return the rms of a sine of vppd peak to peak over the noise rms, in dB."""
    if not (math.isfinite(vppd) and vppd > 0 and math.isfinite(noise_rms) and noise_rms > 0):
        raise ValueError(f"signal {vppd!r} and noise {noise_rms!r} must be positive")
    return 20.0 * math.log10(vppd / (2.0 * math.sqrt(2.0)) / noise_rms)


def figure_of_merit(power, poles, fc, dr_db):
    """Return power / (poles x fc x DR) in joules, DR taken as a power ratio."""
    for name, value in (("power", power), ("poles", poles), ("fc", fc)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive, got {value!r}")
    if not math.isfinite(dr_db):
        raise ValueError(f"DR must be finite, got {dr_db!r}")
    return power / (poles * fc * 10.0 ** (dr_db / 10.0))


# inputs

def _text(path, what):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no {what} at {path}")
    return path.read_text()


def read_fit(path):
    """Return (the .model line, {parameter: value}) of a model bench's fit.model."""
    lines = [line.strip() for line in _text(path, "model fit").splitlines()
             if line.strip() and not line.lstrip().startswith("*")]
    if len(lines) != 1:
        raise RecordError(f"{path}: expected one .model line, found {len(lines)} lines")
    fields = lines[0].split()
    if fields[:3] != [".model", "zarvel_fit", "zarvel"]:
        raise RecordError(f"{path}: not a .model zarvel_fit zarvel line")
    parameters = {}
    for field in fields[3:]:
        name, equals, value = field.partition("=")
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not equals or not math.isfinite(number):
            raise RecordError(f"{path}: unreadable parameter {field!r}")
        parameters[name] = number
    missing = [name for name in FIT_KEYS if name not in parameters]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    return lines[0], parameters


def read_header(path):
    """Return (temperature, AVDD) from a corner header's .temp and .param vdd lines."""
    text = _text(path, "corner header")
    temps = re.findall(r"^\.temp\s+(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    supplies = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    if len(temps) != 1 or len(supplies) != 1:
        raise RecordError(f"{path}: expected one .temp and one .param vdd line")
    try:
        temp, vdd = float(temps[0]), float(supplies[0])
    except ValueError:
        raise RecordError(f"{path}: unreadable .temp or vdd") from None
    if not (math.isfinite(temp) and math.isfinite(vdd) and vdd > 0):
        raise RecordError(f"{path}: unreadable .temp or vdd")
    return temp, vdd


def _figure(figures, name, path):
    if name not in figures:
        raise RecordError(f"{path}: no {name}")
    value = figures[name]
    if not value > 0:
        raise RecordError(f"{path}: {name} is {value:g}, expected a positive figure")
    return value


@dataclass
class Corner:
    name: str
    folder: Path
    header: Path
    model_line: str
    gain: float
    c3: float
    temp: float
    vdd: float
    shipped: int
    fc: dict
    bench_model_fc: dict
    noise_uvrms: float
    supply_ma: float
    bench_points: int
    source: Path = ROOT / "bench" / "source.inc"


def read_corner(folder, name, shipped):
    """Return what the model bench left at one corner."""
    folder = Path(folder)
    if not folder.is_dir():
        raise RecordError(f"no model bench run for corner {name} at {folder}; run "
                          f"signoff sim signoff/zarvel.toml model --corner {name} --samples 0 -j 1")
    model_line, parameters = read_fit(folder / "fit.model")
    temp, vdd = read_header(folder / "header.spice")
    log = folder / "command.log"
    try:
        figures = read_figures(_text(log, "model bench log"))
    except ValueError as error:
        raise RecordError(f"{log}: {error}") from None

    fc, bench_model_fc = {}, {}
    for figure, value in figures.items():
        match = re.fullmatch(r"(model_)?fc_code(\d+)_mhz", figure)
        if match:
            (bench_model_fc if match.group(1) else fc)[int(match.group(2))] = value * 1e6
    if shipped not in fc:
        raise RecordError(f"{log}: no fc_code{shipped}_mhz for the shipped code")
    if sorted(fc) != sorted(bench_model_fc) or not all(value > 0 for value in [*fc.values(), *bench_model_fc.values()]):
        raise RecordError(f"{log}: the transistor and model fc lines do not pair up")

    # the model bench's own sweep, for how closely its fc can be read
    deck = folder / "model.sp"
    sweeps = set(re.findall(r"^\s*ac\s+dec\s+(\d+)\s", _text(deck, "model bench deck"), re.MULTILINE | re.IGNORECASE))
    if len(sweeps) != 1:
        raise RecordError(f"{deck}: expected one ac dec sweep resolution, found {len(sweeps)}")

    return Corner(name=name, folder=folder, header=folder / "header.spice", model_line=model_line,
                  gain=parameters["gain"], c3=parameters["c3"], temp=temp, vdd=vdd, shipped=shipped, fc=fc,
                  bench_model_fc=bench_model_fc, noise_uvrms=_figure(figures, "noise_uvrms", log),
                  supply_ma=_figure(figures, "supply_current_ma", log), bench_points=int(sweeps.pop()))


def commit():
    """Return the work tree's commit, marked when the tree has uncommitted changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                              stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, check=True,
                                stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError(f"cannot read the commit: {error}") from None
    if not head:
        raise RecordError("git gave no commit")
    return head, bool(status)


# model decks

def reading_error(points):
    """Return the worst relative error of f3db on the ideal response, swept at `points` a decade.

    Linear interpolation in dB over log frequency reads a fourth-order Butterworth's corner low, by an
    amount that depends on where the corner falls between two points.
    """
    frequency = np.geomspace(*AC_SPAN, round(points * math.log10(AC_SPAN[1] / AC_SPAN[0])) + 1)
    errors = [f3db(frequency, section(frequency, fc, Q1) * section(frequency, fc, Q2)) / fc - 1.0
              for fc in np.geomspace(4e6, 4e6 * 10.0 ** (1.0 / points), 41)]
    return float(max(errors, key=abs))


def butterworth_gain(frequency, fc):
    """Return |H| of the fourth-order Butterworth low-pass with its -3 dB point at fc."""
    return 1.0 / math.sqrt(1.0 + (frequency / fc) ** 8)


def _prelude(corner, title, code):
    return [
        f"* {title}",
        f".include {corner.header}",
        f".include {corner.source}",
        "",
        *WRAPPER,
        corner.model_line,
        "",
        f".param trim_code={code}",
    ]


def _checks(code):
    return ["op", *reading_lines(code)]


def fc_deck(corner, osdi):
    """The model at every code, an AC sweep of the differential gain each."""
    lines = _prelude(corner, f"zarvel model records, fc at every code, corner {corner.name}", 0)
    lines += [
        "vinp sp 0 dc {vref_volts} ac 0.5",
        "vinn sn 0 dc {vref_volts} ac -0.5",
        "",
        ".control",
        "set num_threads=1",
        f"pre_osdi {osdi}",
    ]
    for code in range(MAX_CODE + 1):
        lines.append("")
        if code:
            lines += [f"alterparam trim_code={code}", "reset"]
        lines += _checks(code)
        lines += [f"ac dec {AC_POINTS} {AC_SPAN[0]:g} {AC_SPAN[1]:g}", "let gain = v(outp) - v(outn)",
                  f"wrdata fc_code{code}.txt gain"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def tran_deck(corner, osdi, title, sources, inputs, stem):
    """The model at the shipped code, one transient for each input amplitude."""
    lines = _prelude(corner, title, corner.shipped)
    lines += [f".param amplitude={inputs[0]:.6g}", *sources, "", ".control", "set num_threads=1",
              f"pre_osdi {osdi}", *_checks(corner.shipped)]
    for index, amplitude in enumerate(inputs):
        lines.append("")
        if index:
            lines += [f"alterparam amplitude={amplitude:.6g}", "reset"]
        # the data starts a little before the settling time, so the window is whole
        lines += [
            f"tran {STEP:g} {SETTLE + WINDOW:g} {SETTLE - 0.5e-6:g} {STEP:g}",
            "let vout = v(outp) - v(outn)",
            "linearize vout",
            f"wrdata {stem}_{index}.txt vout",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


THD_SOURCES = [
    "vinp sp 0 dc {vref_volts} sin({vref_volts} {amplitude/2} %g)" % THD_FREQUENCY,
    "vinn sn 0 dc {vref_volts} sin({vref_volts} {-amplitude/2} %g)" % THD_FREQUENCY,
]
TWO_TONE_SOURCES = [
    "vinp1 sp mp dc 0 sin(0 {amplitude/2} %g)" % TONES[0],
    "vinp2 mp 0 dc {vref_volts} sin({vref_volts} {amplitude/2} %g)" % TONES[1],
    "vinn1 sn mn dc 0 sin(0 {-amplitude/2} %g)" % TONES[0],
    "vinn2 mn 0 dc {vref_volts} sin({vref_volts} {-amplitude/2} %g)" % TONES[1],
]


# runs

def simulate(folder, stem, text, temp, codes, vdd):
    deck = folder / f"{stem}.sp"
    deck.write_text(text)
    for stale in folder.glob(f"{stem}_*.txt"):
        stale.unlink()
    try:
        returncode, output = run_ngspice(deck)
        deck.with_suffix(".log").write_text(output)
        if returncode != 0:
            raise RecordError(f"ngspice exited with {returncode}, see {deck.with_suffix('.log')}")
        check_log(output, temp, str(deck.with_suffix(".log")))
        check_readings(readings(output), codes, vdd, deck.with_suffix(".log"))
    except BenchError as error:
        raise RecordError(str(error)) from None


def model_fc(corner, osdi, folder):
    """Return {code: fc} of the model, after checking it against the model bench's own model run."""
    simulate(folder, "fc", fc_deck(corner, osdi), corner.temp, range(MAX_CODE + 1), corner.vdd)
    try:
        fc = {code: corner_frequency(folder / f"fc_code{code}.txt") for code in range(MAX_CODE + 1)}
    except BenchError as error:
        raise RecordError(str(error)) from None
    # Both sweeps read low by up to their own reading error, and the bench prints 4 decimals of MHz.
    agreement = abs(reading_error(corner.bench_points)) + abs(reading_error(AC_POINTS)) + 1e-4
    for code, expected in corner.bench_model_fc.items():
        if not abs(expected / fc[code] - 1.0) <= agreement:
            raise RecordError(f"corner {corner.name}: the model gives {fc[code] / 1e6:.4f} MHz at code {code} here "
                              f"but {expected / 1e6:.4f} MHz in the model bench, so this is not the fitted model")
    return fc


def _inputs(levels, frequencies, corner, fc):
    # differential input peak for each output level, from the model's small-signal gain
    gain = corner.gain * min(butterworth_gain(frequency, fc) for frequency in frequencies)
    return [level / 2.0 / gain for level in levels]


def thd_sweep(corner, osdi, folder, fc, levels=THD_LEVELS):
    """Return [(output Vppd, THD dB)] of the model at 1 MHz."""
    inputs = _inputs(levels, [THD_FREQUENCY], corner, fc)
    title = f"zarvel model records, THD at {THD_FREQUENCY / 1e6:g} MHz over amplitude, corner {corner.name}"
    simulate(folder, "thd", tran_deck(corner, osdi, title, THD_SOURCES, inputs, "thd"), corner.temp,
             [corner.shipped], corner.vdd)
    points = []
    for index in range(len(inputs)):
        path = folder / f"thd_{index}.txt"
        try:
            time, vout = read_wrdata(path, 2)
            amplitude, thd = harmonic_distortion(time, vout, THD_FREQUENCY, SETTLE)
        except ValueError as error:
            raise RecordError(f"{path}: {error}") from None
        points.append((2.0 * amplitude, thd))
    return points


def two_tone_sweep(corner, osdi, folder, fc, levels=TONE_LEVELS):
    """Return [(one tone's output Vppd, signal to IM3, lower and upper product over the tone, in dB)] of the model."""
    inputs = _inputs(levels, TONES, corner, fc)
    title = (f"zarvel model records, two tones at {TONES[0] / 1e6:g} and {TONES[1] / 1e6:g} MHz over amplitude, "
             f"corner {corner.name}")
    simulate(folder, "two_tone", tran_deck(corner, osdi, title, TWO_TONE_SOURCES, inputs, "two_tone"),
             corner.temp, [corner.shipped], corner.vdd)
    points = []
    for index in range(len(inputs)):
        path = folder / f"two_tone_{index}.txt"
        try:
            figures = two_tone_figures(*read_wrdata(path, 2))
        except ValueError as error:
            raise RecordError(f"{path}: {error}") from None
        points.append(tuple(figures[name] for name in TWO_TONE_FIGURES))
    return points


def transistor_check(folder):
    """Return the figures of the transistor two-tone run, after checking that it ran at the typical corner."""
    folder = Path(folder)
    if not folder.is_dir():
        raise RecordError(f"no transistor two-tone run at {folder}; run "
                          f"signoff sim bench/records.toml two_tone --corner tt --samples 0 -j 1")
    try:
        check_log(_text(folder / "run.log", "ngspice log"), CHECK_TEMP, str(folder / "run.log"))
        return two_tone_figures(*read_wrdata(folder / "two_tone.txt", 2))
    except BenchError as error:
        raise RecordError(str(error)) from None
    except ValueError as error:
        raise RecordError(f"{folder}: {error}") from None


# post of the transistor two-tone run

TWO_TONE_FIGURES = ("tone_vppd", "sim3_db", "im3_low_dbc", "im3_high_dbc")


def two_tone_figures(time, vout):
    """Return one tone's output Vppd, and signal to IM3 and each product over the tone in dB.

    The signal is the weaker tone's power and IM3 the larger product's.
    """
    tone, product, low, high = two_tone(time, vout, *TONES, SETTLE)
    if product <= 0:
        raise ValueError("no IM3 product in the record")
    return {
        "tone_vppd": 2.0 * tone,
        "sim3_db": 20.0 * math.log10(tone / product),
        "im3_low_dbc": 20.0 * math.log10(max(low, 1e-300) / tone),
        "im3_high_dbc": 20.0 * math.log10(max(high, 1e-300) / tone),
    }


# records

@dataclass
class Records:
    fc: dict
    thd: list
    tones: list
    summary: list


def corner_records(corner, osdi, folder, check=None):
    """Return the records of one corner."""
    folder.mkdir(parents=True, exist_ok=True)
    fc = model_fc(corner, osdi, folder)
    thd = thd_sweep(corner, osdi, folder, fc[corner.shipped])
    tones = two_tone_sweep(corner, osdi, folder, fc[corner.shipped])

    for name, points in (("THD", thd), ("two-tone", tones)):
        if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
            raise RecordError(f"corner {corner.name}: the {name} output amplitudes do not rise with the input")
    thd_amplitude, thd_db = [point[0] for point in thd], [point[1] for point in thd]
    tone_amplitude, tone_db = [point[0] for point in tones], [point[1] for point in tones]
    noise = corner.noise_uvrms * 1e-6
    power = corner.vdd * corner.supply_ma * 1e-3
    fc_trimmed = corner.fc[corner.shipped]

    try:
        out_thd42 = level_crossing(thd_amplitude, thd_db, THD_LIMIT, rising=True)
        tone_sim33 = level_crossing(tone_amplitude, tone_db, SIM3_LIMIT, rising=False)
        dr_sim33 = dynamic_range_db(tone_sim33, noise)
        summary = [
            ("fc_trimmed_mhz", fc_trimmed / 1e6, "MHz"),
            ("model_fc_trimmed_mhz", fc[corner.shipped] / 1e6, "MHz"),
            ("noise_uvrms", corner.noise_uvrms, "uVrms"),
            ("supply_current_ma", corner.supply_ma, "mA"),
            ("power_mw", power * 1e3, "mW"),
            ("thd_0p6_db", interpolate_db(thd_amplitude, thd_db, THD_AT), "dB"),
            ("out_vppd_thd42", out_thd42, "Vppd"),
            ("dr_thd_db", dynamic_range_db(out_thd42, noise), "dB"),
            ("tone_vppd_sim33", tone_sim33, "Vppd"),
            ("dr_sim33_db", dr_sim33, "dB"),
            ("fom_aj", figure_of_merit(power, POLES, fc_trimmed, dr_sim33) * 1e18, "aJ"),
        ]
        if check is not None:
            amplitude = check["tone_vppd"]
            summary += [
                ("check_tone_vppd", amplitude, "Vppd"),
                ("sim3_transistor_db", check["sim3_db"], "dB"),
                ("sim3_model_db", interpolate_db(tone_amplitude, tone_db, amplitude), "dB"),
                ("im3_low_transistor_dbc", check["im3_low_dbc"], "dB"),
                ("im3_low_model_dbc", interpolate_db(tone_amplitude, [point[2] for point in tones], amplitude), "dB"),
                ("im3_high_transistor_dbc", check["im3_high_dbc"], "dB"),
                ("im3_high_model_dbc", interpolate_db(tone_amplitude, [point[3] for point in tones], amplitude), "dB"),
            ]
    except ValueError as error:
        raise RecordError(f"corner {corner.name}: {error}") from None
    return Records(fc=fc, thd=thd, tones=tones, summary=summary)


def csv_text(comment, header, rows):
    lines = [f"# {comment}", ",".join(header)]
    lines += [",".join(field if isinstance(field, str) else f"{field:.6g}" for field in row) for row in rows]
    return "\n".join(lines) + "\n"


def run(root=ROOT):
    root = Path(root)
    table = read_code_table(root / "bench" / "trim_codes.inc")
    corners = [read_corner(root / MODEL_RUNS / name, name, table_code(table, name)) for name in CORNERS]
    for corner in corners:
        corner.source = root / "bench" / "source.inc"
    check = transistor_check(root / TWO_TONE_RUN)
    head, dirty = commit()

    work = root / WORK
    work.mkdir(parents=True, exist_ok=True)
    osdi = compile_model(root, work)

    results = {}
    for corner in corners:
        print(f"records: corner {corner.name}", flush=True)
        results[corner.name] = corner_records(corner, osdi, work / corner.name,
                                              check if corner.name == CHECK_CORNER else None)

    # every figure is in hand before any file is written
    tree = f"commit {head}" + (" with uncommitted changes" if dirty else "")
    stamp = f"generated by {MAKE} (python3 -m zarvel.records) on the work tree at {tree}; do not edit"
    files = {
        RECORDS / "fc_codes.csv": csv_text(
            f"{stamp}. fc of the Verilog-A model at every trim code.", ("corner", "code", "fc_mhz"),
            [(name, code, fc / 1e6) for name, result in results.items() for code, fc in result.fc.items()]),
        RECORDS / "thd.csv": csv_text(
            f"{stamp}. THD of the Verilog-A model at {THD_FREQUENCY / 1e6:g} MHz.", ("corner", "out_vppd", "thd_db"),
            [(name, *point) for name, result in results.items() for point in result.thd]),
        RECORDS / "two_tone.csv": csv_text(
            f"{stamp}. Signal to IM3 of the Verilog-A model, tones at {TONES[0] / 1e6:g} and {TONES[1] / 1e6:g} MHz.",
            ("corner", "tone_vppd", "sim3_db"),
            [(name, *point[:2]) for name, result in results.items() for point in result.tones]),
        RECORDS / "summary.csv": csv_text(
            f"{stamp}. Model figures with the transistor figures that they use.", ("corner", "name", "value", "unit"),
            [(name, *row) for name, result in results.items() for row in result.summary]),
    }
    files[DOCUMENT] = document(corners, results, tree)
    for path, text in files.items():
        (root / path).parent.mkdir(parents=True, exist_ok=True)
        (root / path).write_text(text)
        print(f"records: wrote {path}")


# document

CORNER_TEXT = {
    "tt": "tt MOS, 3.3 V, 27 C, typical passives",
    "slow": "ss MOS, 3.0 V, -40 C, rppd and cap_cmim wcs",
    "fast": "ff MOS, 3.6 V, 85 C, rppd and cap_cmim bcs",
}


def rst_table(header, rows):
    cells = [list(header)] + [list(row) for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in cells[1:]]
    return "\n".join(lines + [rule, ""])


def heading(text, mark):
    return f"{text}\n{mark * len(text)}\n"


def _against(value, above, below):
    # one decimal, and the word for its sign
    return f"{abs(value):.1f} dB {above if value > 0 else below}"


def _span(values, digits):
    low, high = min(values), max(values)
    return f"{low:.{digits}f}" if round(low, digits) == round(high, digits) else f"{low:.{digits}f} to {high:.{digits}f}"


def headroom_text(summary, names):
    thd42 = [summary[name]["out_vppd_thd42"] for name in names]
    sim33 = [summary[name]["tone_vppd_sim33"] for name in names]
    text = ("Note that the model has no headroom limit, only the compression of its cubic term. The transistors were "
            f"run at {THD_AT:g} Vppd (the thd bench) and at two tones of {summary[CHECK_CORNER]['check_tone_vppd']:.2f} "
            "Vppd each (the check below) and "
            "nowhere above, so every figure at a larger output is the model's alone. ")
    if max(thd42) > THD_AT:
        text += f"That includes the largest outputs at -42 dB THD ({_span(thd42, 2)} Vppd) and "
    else:
        text += "That includes "
    text += (f"the tones at 33 dB of signal to IM3 ({_span(sim33, 2)} Vppd each, so twice that for the two "
             "together), and the dynamic ranges and figures of merit built on them.\n")
    return text


def check_text(summary, names):
    typical = summary[CHECK_CORNER]
    difference = typical["sim3_model_db"] - typical["sim3_transistor_db"]
    text = f"The model's signal to IM3 is {_against(difference, 'above', 'below')} the transistors', so "
    if difference > 0:
        text += ("the model is the more linear of the two here, and its amplitudes at 33 dB and the dynamic ranges "
                 "built on them lean optimistic by about half that difference. ")
    else:
        text += ("the model is the less linear of the two here, and its amplitudes at 33 dB and the dynamic ranges "
                 "built on them lean pessimistic by about half that difference. ")
    spread = {source: typical[f"im3_high_{source}_dbc"] - typical[f"im3_low_{source}_dbc"]
              for source in ("transistor", "model")}
    text += (f"In both, the product at 2f2 - f1 is the larger, by {spread['transistor']:.1f} dB on transistors and "
             f"{spread['model']:.1f} dB in the model. " if min(spread.values()) > 0 else "")
    differences = [f"{_against(summary[name]['thd_0p6_db'] - SIGNOFF_THD[name], 'higher', 'lower')} at {name}"
                   for name in names]
    text += (f"Against the thd bench of the sign-off run of {SIGNOFF_COMMIT} (transistors), the model's THD at "
             f"{THD_AT:g} Vppd and 1 MHz is {', '.join(differences[:-1])} and {differences[-1]}. The model's only "
             "nonlinearity is the cubic term of one transconductor swept at DC with its outputs held at VREF, the "
             "same in every transconductor, so distortion that the circuit adds in any other way is not in it.\n")
    return text


def fc_method_text(corners):
    text = (f"fc is the -3 dB point of the differential gain from an AC sweep at {AC_POINTS} points a decade, "
            f"read by linear interpolation in dB over log frequency. On an ideal fourth-order Butterworth that "
            f"reading is within {abs(reading_error(AC_POINTS)) * 100:.3f} % of the corner.")
    coarse = sorted({corner.bench_points for corner in corners if corner.bench_points < AC_POINTS})
    for points in coarse:
        text += (f" The model bench sweeps at {points} points a decade, which reads the corner up to "
                 f"{abs(reading_error(points)) * 100:.3f} % low, and its transistor fc below carry that error.")
    return text + "\n"


def worst_fc_text(corners, results):
    errors = [((results[corner.name].fc[code] / corner.fc[code] - 1) * 100, code, corner.name)
              for corner in corners for code in corner.fc]
    error, code, name = max(errors, key=lambda item: abs(item[0]))
    text = f"The model's largest error at these codes is {error:+.2f} % at code {code} ({name})"
    # 15 and 31 change several bits from code 16 at once, which the fit of one bit at a time does not see
    if bin(code ^ 16).count("1") > 1:
        text += ", which differs from code 16 in several bits at once, while the fit takes one bit at a time"
    return text + ".\n"


def document(corners, results, tree):
    names = [corner.name for corner in corners]
    summary = {name: {row[0]: row[1] for row in results[name].summary} for name in names}
    typical = summary[CHECK_CORNER]

    def figures(key, digits):
        return [f"{summary[name][key]:.{digits}f}" for name in names]

    parts = [
        f".. Generated by {MAKE} (python3 -m zarvel.records) on the work tree at {tree}. Do not edit.\n",
        heading("Model records", "="),
        "The Verilog-A model of the filter is two biquads of integrators, and every transconductor in it carries "
        "a current g (v + c3 v^3). The model bench fits its parameters at each corner from runs of the whole filter "
        "on transistors and from a DC sweep of one transconductor, which gives c3. We use the fitted model for the "
        "records that would take hours on transistors: fc at all 32 trim codes, THD over output amplitude at 1 MHz, "
        "and two-tone intermodulation over amplitude. One two-tone run on transistors at tt checks the model's "
        "third-order term.\n",
        f"Every figure here comes from the model unless it is marked as transistors. The records were written on "
        f"the work tree at {tree}, from the runs then in ``build/signoff/``: the model bench at each corner "
        f"(``signoff sim signoff/zarvel.toml model``) and the two-tone run at tt "
        f"(``signoff sim bench/records.toml two_tone``). Both simulate the leaf cells as schematics and biquad 2 "
        f"from its extracted layout. The sweeps are in ``doc/records/`` "
        f"(``fc_codes.csv``, ``thd.csv``, ``two_tone.csv`` and ``summary.csv``), and the model decks of each "
        f"corner are left in ``build/records/``.\n",
        rst_table(("Corner", "Conditions", "Shipped code", "c3 (1/V^2)", "Gain (dB)"),
                  [(corner.name, CORNER_TEXT.get(corner.name, ""), str(corner.shipped),
                    f"{corner.c3:.4f}", f"{20 * math.log10(corner.gain):.3f}") for corner in corners]),
        heading("Summary", "-"),
        rst_table(("Figure", *names, "Unit", "Source"), [
            ("fc at the shipped code", *figures("fc_trimmed_mhz", 3), "MHz", "transistors, model bench"),
            ("fc at the shipped code", *figures("model_fc_trimmed_mhz", 3), "MHz", "model"),
            ("output noise, 1 kHz to 10 MHz", *figures("noise_uvrms", 1), "uVrms", "transistors, model bench"),
            ("power, AVDD times its current", *figures("power_mw", 2), "mW", "transistors, model bench"),
            ("THD at 1 MHz and 0.6 Vppd", *figures("thd_0p6_db", 1), "dB", "model"),
            ("THD at 1 MHz and 0.6 Vppd", *[f"{SIGNOFF_THD[name]:.1f}" for name in names], "dB",
             f"transistors, sign-off run of {SIGNOFF_COMMIT}"),
            ("largest 1 MHz output at -42 dB THD", *figures("out_vppd_thd42", 3), "Vppd", "model"),
            ("DR for the ADC", *figures("dr_thd_db", 1), "dB", "model over transistor noise"),
            ("one tone at 33 dB signal to IM3", *figures("tone_vppd_sim33", 3), "Vppd", "model"),
            ("DR at 33 dB signal to IM3", *figures("dr_sim33_db", 1), "dB", "model over transistor noise"),
            ("FoM", *figures("fom_aj", 1), "aJ", "model and transistors"),
        ]),
        headroom_text(summary, names),
        heading("Definitions", "-"),
        f"THD is taken at {THD_FREQUENCY / 1e6:g} MHz from harmonics 2 to {HARMONICS}, over the last "
        f"{WINDOW * THD_FREQUENCY:.0f} whole periods of a transient with a fixed {STEP * 1e9:g} ns step "
        f"(``linearize``) after {SETTLE * 1e6:g} us of settling. The output amplitude is the measured fundamental "
        f"of the differential output, peak to peak. Each input amplitude is set from the model's gain for the "
        f"wanted output, and the output is then measured, so compression shows as outputs below the grid "
        f"({THD_LEVELS[0]:g} to {THD_LEVELS[-1]:g} Vppd).\n",
        f"The two tones are at {TONES[0] / 1e6:g} and {TONES[1] / 1e6:g} MHz with equal input amplitudes. They "
        f"share a period of {1e6 / math.gcd(int(TONES[0]), int(TONES[1])):g} us, and the window is "
        f"{WINDOW * 1e6:g} us of whole common periods after the same settling, so every line falls on a bin. The "
        f"signal is the power of the weaker tone and IM3 is the power of the larger of the two products at "
        f"2f1 - f2 ({(2 * TONES[0] - TONES[1]) / 1e6:g} MHz) and 2f2 - f1 ({(2 * TONES[1] - TONES[0]) / 1e6:g} "
        f"MHz). The tone amplitude is one tone's differential output, peak to peak.\n",
        "An amplitude at a given level (THD of -42 dB, or 33 dB of signal to IM3) is where the sweep first "
        "reaches that level, interpolated in dB against log amplitude between the two points around it. A "
        "sweep that starts past the level or never reaches it fails the records.\n",
        "The dynamic range is the rms of a sine at that amplitude over the integrated output noise of the "
        "transistors from 1 kHz to 10 MHz at the shipped code (``noise_uvrms`` of the model bench). DR for the "
        "ADC uses the largest output at -42 dB THD. DR at 33 dB uses one tone at 33 dB of signal to IM3, the "
        "maximum signal of the comparison in \"A Divide and Conquer Technique for Implementing Wide Dynamic "
        "Range Continuous-Time Filters\" (section V).\n",
        f"The figure of merit is that paper's equation (1), FoM = P / (poles x fc x DR), with P the AVDD of the "
        f"corner times its supply current (``supply_current_ma`` of the model bench, which counts the 10 uA of "
        f"IBIAS), {POLES} poles, fc the transistors' at the shipped code, and DR at 33 dB taken as a power ratio. "
        f"The paper's comparison table gives one filter as 11.6 mW, 7 poles, 1.92 MHz, 74.5 dB and 31 aJ, which "
        f"only holds with DR as a power ratio.\n",
    ]

    # fc
    parts += [
        heading("fc against code", "-"),
        fc_method_text(corners),
        rst_table(("Corner", "Code", "Transistors (MHz)", "Model (MHz)", "Model error"),
                  [(corner.name, str(code), f"{corner.fc[code] / 1e6:.4f}", f"{results[corner.name].fc[code] / 1e6:.4f}",
                    f"{round((results[corner.name].fc[code] / corner.fc[code] - 1) * 100, 2) + 0.0:+.2f} %")
                   for corner in corners for code in sorted(corner.fc)]),
        worst_fc_text(corners, results),
        "The model at every code:\n",
        rst_table(("Code", *[f"{name} (MHz)" for name in names]),
                  [(str(code), *[f"{results[name].fc[code] / 1e6:.4f}" for name in names])
                   for code in range(MAX_CODE + 1)]),
    ]

    # sweeps
    def sweep_table(label, key, digits):
        count = max(len(getattr(results[name], key)) for name in names)
        header = [column for name in names for column in (f"{name} {label}", f"{name} (dB)")]
        rows = []
        for index in range(count):
            row = []
            for name in names:
                points = getattr(results[name], key)
                row += [f"{points[index][0]:.3f}", f"{points[index][1]:.{digits}f}"] if index < len(points) else ["", ""]
            rows.append(row)
        return rst_table(header, rows)

    parts += [
        heading("THD over amplitude", "-"),
        f"THD at {THD_FREQUENCY / 1e6:g} MHz against the differential output in Vppd:\n",
        sweep_table("(Vppd)", "thd", 1),
        heading("Two tones over amplitude", "-"),
        "Signal to IM3 against one tone's differential output in Vppd:\n",
        sweep_table("(Vppd)", "tones", 1),
    ]

    # check
    parts += [
        heading("Transistor check", "-"),
        f"The two-tone deck ``bench/two_tone.sp`` runs the whole filter on transistors at tt with each tone at "
        f"half of the thd bench's input, so each comes out near 0.3 Vppd and IM3 stays far above the simulator's "
        f"floor. It settles for {SETTLE * 1e6:g} us after a transient operating point, and its window is one "
        f"common period of 10 us at a 2 ns step. The model's figures are read from its tt sweep at the "
        f"transistors' tone amplitude.\n",
        rst_table(("Figure", "Transistors", "Model", "Unit"), [
            ("one tone's output", f"{typical['check_tone_vppd']:.4f}", f"{typical['check_tone_vppd']:.4f}", "Vppd"),
            ("signal to IM3", f"{typical['sim3_transistor_db']:.1f}", f"{typical['sim3_model_db']:.1f}", "dB"),
            (f"product at {(2 * TONES[0] - TONES[1]) / 1e6:g} MHz over the tone",
             f"{typical['im3_low_transistor_dbc']:.1f}", f"{typical['im3_low_model_dbc']:.1f}", "dB"),
            (f"product at {(2 * TONES[1] - TONES[0]) / 1e6:g} MHz over the tone",
             f"{typical['im3_high_transistor_dbc']:.1f}", f"{typical['im3_high_model_dbc']:.1f}", "dB"),
        ]),
        check_text(summary, names),
    ]
    return "\n".join(parts)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m zarvel.records", file=sys.stderr)
        return 2
    try:
        run()
    except (RecordError, BenchError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
