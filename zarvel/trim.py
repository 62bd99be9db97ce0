"""Production trim of the filter corner.

The 5-bit code sets the trim resistor R_T, so 1/fc is linear in the code and
fc(code) = fc16 / (1 - STEP (code - 16)). The tester measures the corner at mid code,
predicts the code that lands on TARGET_HZ, then measures that code and its two neighbours
and keeps the nearest, which absorbs a real step that differs from STEP. The trim runs in
the 5 MHz mode (FSEL = 0), and the same code serves the 1.25 MHz mode.
"""

import math
from dataclasses import dataclass

STEP = 0.017
TARGET_HZ = 5.00e6
MID_CODE = 16
MAX_CODE = 31
TRIM_TEMP = 27.0
TRIM_VDD = 3.3
TRIM_FSEL = 0


@dataclass(frozen=True)
class TrimResult:
    fc16: float
    first_code: int
    measured: tuple
    code: int
    fc: float


def _clamp(code):
    return min(max(code, 0), MAX_CODE)


def _frequency(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive finite number, got {value}")
    return value


def first_code(fc16, step=STEP, target=TARGET_HZ):
    """Return the code predicted to put the corner on target, clamped to 0..31."""
    fc16 = _frequency("fc16", fc16)
    step = _frequency("step", step)
    target = _frequency("target", target)

    # The code is linear in R_T and so in 1/fc, which is why fc16/target appears here and not its inverse.
    return _clamp(MID_CODE + round((1.0 - fc16 / target) / step))


def run_trim(measure, step=STEP, target=TARGET_HZ):
    """Trim with measure(code) -> fc in Hz and return a TrimResult holding every (code, fc) in the order measured."""
    measured = []

    def program(code):
        fc = _frequency(f"fc at code {code}", measure(code))
        measured.append((code, fc))
        return fc

    fc16 = program(MID_CODE)
    start = first_code(fc16, step, target)

    # first code, then the neighbours below and above
    candidates = []
    for code in (start, start - 1, start + 1):
        code = _clamp(code)
        if code not in candidates:
            candidates.append(code)
    results = [(code, program(code)) for code in candidates]

    code, fc = min(results, key=lambda pair: abs(pair[1] - target))
    return TrimResult(fc16=fc16, first_code=start, measured=tuple(measured), code=code, fc=fc)


def trim_then_hold(simulate, temp, vdd, fsel=TRIM_FSEL, step=STEP, target=TARGET_HZ):
    """Trim with simulate(code, temp, vdd, fsel) at the trim point, then return (result, fc of the chosen code at temp, vdd and fsel)."""
    result = run_trim(lambda code: simulate(code, TRIM_TEMP, TRIM_VDD, TRIM_FSEL), step, target)
    held = _frequency(f"held fc at code {result.code}", simulate(result.code, temp, vdd, fsel))
    return result, held


def tuning_steps(simulate, code, temp, vdd, fsel=TRIM_FSEL):
    """Return the fc steps in % from code to code + 1 and from code + 1 to code + 2, with simulate(code, temp, vdd, fsel).

    A code past MAX_CODE cannot be programmed, so its step is zero: the trim has no range left there.
    """
    codes = [min(code + offset, MAX_CODE) for offset in range(3)]
    fcs = [_frequency(f"fc at code {other}", simulate(other, temp, vdd, fsel)) for other in codes]
    return [100.0 * (fcs[index + 1] / fcs[index] - 1.0) for index in range(2)]


def trial_codes(fc16, step=STEP, target=TARGET_HZ):
    """Return the codes that run_trim measures after mid code, in its order: first code, then below and above."""
    start = first_code(fc16, step, target)
    codes = []
    for code in (start, start - 1, start + 1):
        code = _clamp(code)
        if code not in codes:
            codes.append(code)
    return codes
