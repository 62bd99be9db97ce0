"""Fits of the Verilog-A model's parameters, from transistor runs of the filter and of one transconductor."""

import math
from dataclasses import dataclass

import numpy as np

from zarvel.trim import MAX_CODE, MID_CODE

BITS = 5

# the OSDI device under the macro's name, for decks that instantiate zarvel
WRAPPER = [
    ".subckt zarvel inp inn outp outn vref ibias trim0 trim1 trim2 trim3 trim4 fsel avdd avss",
    "nfilter inp inn outp outn vref ibias trim0 trim1 trim2 trim3 trim4 avdd avss zarvel_fit",
    ".ends zarvel",
]

# code 16 with each bit changed in turn: 17, 18, 20 and 24 set bits 0 to 3, code 0 clears bit 4
FIT_CODES = (MID_CODE, MID_CODE + 1, MID_CODE + 2, MID_CODE + 4, MID_CODE + 8, 0)

# VTUNE stops at the tuning amplifier's swing, which caps fc. The cap is fitted where code 30 falls
# short of the per-bit law, with a hard knee, and lies far above every code where it does not.
CEILING_CODE = 30
KNEE = 40
NO_CEILING = 1e30


@dataclass(frozen=True)
class Fit:
    fc_mid: float
    steps: tuple
    gain: float
    c3: float
    supply_gain: float
    noise_density: float
    noise_flicker: float
    noise_biquad2: float
    supply_current: float
    fc_max: float = NO_CEILING

    def model_line(self, name="zarvel_fit"):
        """Return a .model line for the OSDI model with these parameters."""
        steps = " ".join(f"step{bit}={step:.8g}" for bit, step in enumerate(self.steps))
        return (f".model {name} zarvel fc_mid={self.fc_mid:.8g} {steps} gain={self.gain:.8g} c3={self.c3:.8g}"
                f" supply_gain={self.supply_gain:.8g} noise_density={self.noise_density:.8g}"
                f" noise_flicker={self.noise_flicker:.8g} noise_biquad2={self.noise_biquad2:.8g}"
                f" supply_current={self.supply_current:.8g} fc_max={self.fc_max:.8g}")


def _positive(name, value):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive finite number, got {value}")
    return value


def _bits(code):
    return [(code >> bit) & 1 for bit in range(BITS)]


# fc against code

def fit_steps(fc):
    """Return (fc at code 16, steps) from {code: fc} holding FIT_CODES.

    1/fc = (1 - sum of step_i (b_i - m_i)) / fc_mid, where m is code 16, so a step is the fall of 1/fc
    when its bit is set, over 1/fc at code 16.
    """
    missing = [code for code in FIT_CODES if code not in fc]
    if missing:
        raise ValueError(f"no fc for code {', '.join(map(str, missing))}")
    periods = {code: 1.0 / _positive(f"fc at code {code}", fc[code]) for code in FIT_CODES}

    mid = periods[MID_CODE]
    steps = [1.0 - periods[MID_CODE + (1 << bit)] / mid for bit in range(BITS - 1)]
    steps.append(periods[0] / mid - 1.0)
    return 1.0 / mid, tuple(steps)


def fc_of_code(code, fc_mid, steps, fc_max=NO_CEILING):
    """Return the fitted fc at a code, under the ceiling fc_max."""
    if not (isinstance(code, int) and 0 <= code <= MAX_CODE):
        raise ValueError(f"code {code!r} is not a 5-bit code")
    if len(steps) != BITS:
        raise ValueError(f"{len(steps)} steps given, the trim has {BITS} bits")
    fall = sum(step * (bit - mid) for step, bit, mid in zip(steps, _bits(code), _bits(MID_CODE)))
    if not fall < 1.0:
        raise ValueError(f"the fit gives no fc at code {code}")
    return under_ceiling(_positive("fc_mid", fc_mid) / (1.0 - fall), fc_max)


def under_ceiling(fc, fc_max):
    """Return fc after the knee at fc_max, as the Verilog-A model computes it."""
    return fc / (1.0 + (fc / _positive("fc_max", fc_max)) ** KNEE) ** (1.0 / KNEE)


def fit_ceiling(fc, fc_mid, steps):
    """Return fc_max from {code: fc} holding CEILING_CODE, or NO_CEILING where that code reaches the per-bit law."""
    if CEILING_CODE not in fc:
        raise ValueError(f"no fc for code {CEILING_CODE}")
    measured = _positive(f"fc at code {CEILING_CODE}", fc[CEILING_CODE])
    law = fc_of_code(CEILING_CODE, fc_mid, steps)
    ratio = law / measured
    if ratio <= 1.0:
        return NO_CEILING
    return law / (ratio ** KNEE - 1.0) ** (1.0 / KNEE)


def trim_dnl(steps):
    """Return the worst differential nonlinearity of the trim in LSB, signed, over the 31 code changes.

    A step is the fall of 1/fc from one code to the next, and the LSB is the mean step.
    """
    periods = np.array([1.0 / fc_of_code(code, 1.0, steps) for code in range(MAX_CODE + 1)])
    falls = periods[:-1] - periods[1:]
    lsb = (periods[0] - periods[-1]) / MAX_CODE
    if not lsb > 0:
        raise ValueError("1/fc does not fall from code 0 to code 31")
    dnl = falls / lsb - 1.0
    return float(dnl[np.argmax(np.abs(dnl))])


# transconductor

def fit_c3(vd, current, span):
    """Return the third-order coefficient c3 in 1/V^2 of i(vd) = g1 (vd + c3 vd^3 + c5 vd^5), fitted over |vd| <= span.

    The current's even part is dropped first, since the differential current of a balanced cell has none.
    """
    vd = np.asarray(vd, dtype=float)
    current = np.asarray(current, dtype=float)
    if vd.ndim != 1 or vd.shape != current.shape:
        raise ValueError("vd and current must be 1-D arrays of one length")
    if not (np.all(np.isfinite(vd)) and np.all(np.isfinite(current))):
        raise ValueError("the sweep holds non-finite values")
    span = _positive("span", span)
    inside = np.abs(vd) <= span * (1 + 1e-9)
    if np.count_nonzero(inside) < 7 or vd[inside].min() > -0.9 * span or vd[inside].max() < 0.9 * span:
        raise ValueError(f"the sweep does not cover -{span:g} to {span:g} V")

    x = vd[inside]
    y = current[inside]
    basis = np.column_stack([np.ones_like(x), x, x ** 2, x ** 3, x ** 4, x ** 5])
    coefficients, *_ = np.linalg.lstsq(basis, y, rcond=None)
    g1, g3 = coefficients[1], coefficients[3]
    if g1 == 0:
        raise ValueError("the sweep has no linear term")
    return float(g3 / g1)


# noise

Q1 = 0.5412
Q2 = 1.3066
FLICKER_AT = 1e3


def section(freq, fc, q):
    """Return the gain of a unity lowpass biquad with w0 at fc."""
    s = 1j * np.asarray(freq, dtype=float) / fc
    return 1.0 / (s * s + s / q + 1.0)


def fit_noise(freq, density, fc, f_lo, f_hi):
    """Return (white, flicker, second) of the output noise density over f_lo to f_hi, each in V/sqrt(Hz).

    The model's noise enters at the input, through both biquads, as white noise of passband density white
    and flicker noise of density flicker at FLICKER_AT, and at biquad 2 as white noise of passband density second.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape:
        raise ValueError("freq and density must be 1-D arrays of one length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise ValueError("the noise data holds non-finite values")
    if np.any(np.diff(freq) <= 0) or np.any(density < 0) or freq[0] <= 0:
        raise ValueError("freq must be positive and rising, and density not negative")
    fc = _positive("fc", fc)
    if not freq[0] <= f_lo < f_hi <= freq[-1]:
        raise ValueError(f"band {f_lo:g} to {f_hi:g} Hz is not inside the data")
    inside = (freq >= f_lo) & (freq <= f_hi)
    if np.count_nonzero(inside) < 6:
        raise ValueError("too few noise points in the band")

    f = freq[inside]
    power = density[inside] ** 2
    whole = np.abs(section(f, fc, Q1) * section(f, fc, Q2)) ** 2
    second = np.abs(section(f, fc, Q2)) ** 2

    # Each point is weighted by its own power, so neither the flicker decades nor the passband swamp the other.
    # Powers can't be negative, so every subset of the three terms is fitted and the best all-positive one kept.
    basis = np.column_stack([whole, whole / f, second]) / power[:, None]
    target = np.ones(power.size)
    best = None
    for subset in ((0, 1, 2), (0, 1), (1, 2), (0, 2), (0,), (2,)):
        columns, *_ = np.linalg.lstsq(basis[:, subset], target, rcond=None)
        if np.any(columns < 0):
            continue
        residual = float(np.sum((basis[:, subset] @ columns - target) ** 2))
        if best is None or residual < best[0]:
            terms = np.zeros(3)
            terms[list(subset)] = columns
            best = (residual, terms)
    if best is None:
        raise ValueError("no positive noise fit")
    white, flicker, late = best[1]
    return float(math.sqrt(white)), float(math.sqrt(flicker / FLICKER_AT)), float(math.sqrt(late))
