"""Figures of merit from ngspice AC sweeps, transients and noise runs, and readers for ngspice output.

The figure functions take plain arrays as ngspice writes them and return one float in SI units or dB.
Inputs are checked strictly, and a record that cannot give a trustworthy figure raises ValueError
instead of returning a number.
"""

import math
import re
from pathlib import Path

import numpy as np

HALF_POWER_DB = -10.0 * math.log10(2.0)

_FIGURE = re.compile(r"^\s*([A-Za-z_][\w.#:()\[\]]*)\s*=(.*)$")


# input checks

def _vector(name, values):
    array = np.asarray(values)
    if not np.iscomplexobj(array):
        array = array.astype(float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains non-finite values")
    return array


def _pair(x_name, x_values, y_name, y_values):
    x = _vector(x_name, x_values)
    y = _vector(y_name, y_values)
    if x.size != y.size:
        raise ValueError(f"{x_name} has {x.size} points but {y_name} has {y.size}")
    if np.any(np.diff(x) <= 0):
        raise ValueError(f"{x_name} must be strictly increasing")
    return x, y


def _scalar(name, value, positive=False):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value}")
    if positive and value <= 0:
        raise ValueError(f"{name} must be positive, got {value}")
    return value


# AC sweep

def f3db(freq, gain):
    """Return the first frequency where the gain is 3 dB below its value at the lowest frequency."""
    freq, gain = _pair("freq", freq, "gain", gain)
    if freq.size < 2:
        raise ValueError("the sweep needs at least two points")
    if freq[0] <= 0:
        raise ValueError("freq must be positive")

    magnitude = np.abs(gain)
    reference = magnitude[0]
    if reference <= 0:
        raise ValueError("gain at the lowest frequency is zero")

    below = np.nonzero(magnitude <= reference / math.sqrt(2.0))[0]
    if below.size == 0:
        raise ValueError("gain never falls 3 dB below its low-frequency value in the sweep")
    index = below[0]

    # interpolate in log frequency and dB
    edge = magnitude[index - 1:index + 1] / reference
    level_db = 20.0 * np.log10(np.maximum(edge, np.finfo(float).tiny))
    log_freq = np.log10(freq[index - 1:index + 1])
    fraction = (HALF_POWER_DB - level_db[0]) / (level_db[1] - level_db[0])
    return float(10.0 ** (log_freq[0] + fraction * (log_freq[1] - log_freq[0])))


# transient

def thd_db(time, signal, f0, harmonics=9, t_start=None):
    """Return the THD in dB of harmonics 2 to `harmonics`, taken over the last whole periods after t_start."""
    time, signal = _pair("time", time, "signal", signal)
    if np.iscomplexobj(signal):
        raise ValueError("signal must be real")
    f0 = _scalar("f0", f0, positive=True)
    if int(harmonics) != harmonics or harmonics < 2:
        raise ValueError(f"harmonics must be an integer of at least 2, got {harmonics}")
    harmonics = int(harmonics)

    start = time[0] if t_start is None else max(time[0], float(t_start))
    end = time[-1]
    # The small allowance keeps a record of exactly N periods from rounding down to N - 1.
    periods = math.floor((end - start) * f0 * (1.0 + 1e-9))
    if periods < 2:
        raise ValueError(f"the record holds {max(end - start, 0.0) * f0:.3g} periods, at least 2 are needed")

    # uniform grid over whole periods
    window = periods / f0
    in_window = np.count_nonzero(time >= end - window)
    per_period = max(math.ceil(in_window / periods), 8 * (harmonics + 1))
    count = periods * per_period
    grid = end - window + np.arange(count) * (window / count)
    uniform = np.interp(grid, time, signal)

    # spectrum, fundamental in bin `periods`
    spectrum = np.abs(np.fft.rfft(uniform))
    fundamental = spectrum[periods]
    if fundamental == 0:
        raise ValueError("the signal has no component at f0")
    overtones = spectrum[periods * np.arange(2, harmonics + 1)]
    distortion = math.sqrt(float(np.sum(overtones ** 2)))
    if distortion == 0:
        return -math.inf
    return 20.0 * math.log10(distortion / fundamental)


def tone_amplitude(time, signal, frequency, t_start=None):
    """Return the peak amplitude of one tone, from a single DFT bin over the last whole periods after t_start."""
    time, signal = _pair("time", time, "signal", signal)
    if np.iscomplexobj(signal):
        raise ValueError("signal must be real")
    frequency = _scalar("frequency", frequency, positive=True)

    start = time[0] if t_start is None else max(time[0], float(t_start))
    end = time[-1]
    periods = math.floor((end - start) * frequency * (1.0 + 1e-9))
    if periods < 2:
        raise ValueError(f"the record holds {max(end - start, 0.0) * frequency:.3g} periods, at least 2 are needed")

    window = periods / frequency
    in_window = np.count_nonzero(time >= end - window)
    count = max(in_window, 16 * periods)
    grid = end - window + np.arange(count) * (window / count)
    uniform = np.interp(grid, time, signal)
    phasor = np.sum(uniform * np.exp(-2j * np.pi * frequency * (grid - grid[0]))) * 2.0 / count
    return float(abs(phasor))


def settle_time(time, signal, final, tolerance, t_start=0.0):
    """Return the time from t_start until the signal enters final +- tolerance for the last time."""
    time, signal = _pair("time", time, "signal", signal)
    final = _scalar("final", final)
    tolerance = _scalar("tolerance", tolerance, positive=True)
    t_start = _scalar("t_start", t_start)

    after = time >= t_start
    if not np.any(after):
        raise ValueError(f"the record ends before t_start = {t_start}")
    time, signal = time[after], signal[after]

    error = signal - final
    outside = np.abs(error) > tolerance
    if outside[-1]:
        raise ValueError("the signal has not settled by the end of the record")
    if not np.any(outside):
        return 0.0

    # interpolate the last entry into the band
    last = np.nonzero(outside)[0][-1]
    edge = final + math.copysign(tolerance, error[last])
    fraction = (edge - signal[last]) / (signal[last + 1] - signal[last])
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return float(crossing - t_start)


# noise

def _log_interp(point, freq, density):
    index = int(np.searchsorted(freq, point))
    if freq[index] == point:
        return density[index]
    f_below, f_above = freq[index - 1], freq[index]
    d_below, d_above = density[index - 1], density[index]
    fraction = math.log(point / f_below) / math.log(f_above / f_below)
    # A zero density has no logarithm, so that interval falls back to linear interpolation.
    if d_below > 0 and d_above > 0:
        return math.exp(math.log(d_below) + fraction * math.log(d_above / d_below))
    return d_below + (point - f_below) / (f_above - f_below) * (d_above - d_below)


def integrated_noise(freq, density, f_lo, f_hi):
    """Return the rms voltage of a noise density in V/sqrt(Hz) integrated from f_lo to f_hi."""
    freq, density = _pair("freq", freq, "density", density)
    if np.iscomplexobj(density):
        raise ValueError("density must be real")
    if np.any(density < 0):
        raise ValueError("density must not be negative")
    if freq[0] <= 0:
        raise ValueError("freq must be positive")
    f_lo = _scalar("f_lo", f_lo)
    f_hi = _scalar("f_hi", f_hi)
    if not freq[0] <= f_lo < f_hi <= freq[-1]:
        raise ValueError(f"band {f_lo:g} to {f_hi:g} Hz is not inside the data ({freq[0]:g} to {freq[-1]:g} Hz)")

    inner = (freq > f_lo) & (freq < f_hi)
    band_freq = np.concatenate(([f_lo], freq[inner], [f_hi]))
    band_density = np.concatenate((
        [_log_interp(f_lo, freq, density)],
        density[inner],
        [_log_interp(f_hi, freq, density)],
    ))

    power = band_density ** 2
    area = np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(band_freq))
    return float(math.sqrt(area))


# single figures

def psrr_db(supply_amplitude, output_amplitude):
    """Return the PSRR in dB, 20 log10(supply / output)."""
    supply = _scalar("supply_amplitude", supply_amplitude, positive=True)
    output = _scalar("output_amplitude", output_amplitude, positive=True)
    return 20.0 * math.log10(supply / output)


def worst(values, mode):
    """Return the smallest (mode "min") or largest (mode "max") of the values."""
    array = np.asarray(values, dtype=float).ravel()
    if array.size == 0:
        raise ValueError("no values given")
    if np.any(np.isnan(array)):
        raise ValueError("values contain NaN")
    if mode == "min":
        return float(array.min())
    if mode == "max":
        return float(array.max())
    raise ValueError(f"mode must be 'min' or 'max', got {mode!r}")


# ngspice output

def read_wrdata(path, columns):
    """Return one array per column of a wrdata file, each vector being (scale, value) or (scale, real, imag) if complex."""
    if int(columns) != columns or columns < 2:
        raise ValueError(f"columns must be an integer of at least 2, got {columns}")
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no wrdata file at {path}")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise ValueError(f"{path}:{number}: expected {columns} columns, found {len(fields)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        rows.append(row)

    if not rows:
        raise ValueError(f"{path} holds no data")
    return tuple(np.array(column) for column in zip(*rows))


def read_figures(text):
    """Return a dict of the "name = number" lines printed by ngspice print, echo or meas."""
    figures = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match is None:
            continue
        name, rest = match.groups()

        # Only the first field is read, because meas appends targ and trig values after it.
        fields = rest.split()
        try:
            value = float(fields[0])
        except (IndexError, ValueError):
            raise ValueError(f"no number for {name!r} in {line.strip()!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{name!r} is not finite in {line.strip()!r}")
        figures[name] = value
    return figures
