"""Stand-in for the ngspice trim runs, with a known fc(code) law."""

from zarvel.trim import MAX_CODE, MID_CODE, TRIM_FSEL, TRIM_TEMP, TRIM_VDD

# FSEL = 1 divides fc by four
MODE_RATIO = 4.0


class StandInSimulator:
    def __init__(self, fc16, step, tempco=0.0, supply_coefficient=0.0, mode_error=0.0):
        self.fc16 = fc16
        self.step = step
        self.tempco = tempco
        self.supply_coefficient = supply_coefficient
        self.mode_error = mode_error
        self.runs = []

    def law(self, code, temp=TRIM_TEMP, vdd=TRIM_VDD, fsel=TRIM_FSEL):
        drift = (1.0 + self.tempco * (temp - TRIM_TEMP)) * (1.0 + self.supply_coefficient * (vdd - TRIM_VDD))
        if fsel:
            drift *= (1.0 + self.mode_error) / MODE_RATIO
        return drift * self.fc16 / (1.0 - self.step * (code - MID_CODE))

    def __call__(self, code, temp, vdd, fsel=TRIM_FSEL):
        if not (isinstance(code, int) and 0 <= code <= MAX_CODE):
            raise AssertionError(f"code {code!r} cannot be programmed")
        if fsel not in (0, 1):
            raise AssertionError(f"FSEL {fsel!r} is not 0 or 1")
        self.runs.append((code, temp, vdd, fsel))
        return self.law(code, temp, vdd, fsel)

    def nominal(self, code):
        return self(code, TRIM_TEMP, TRIM_VDD, TRIM_FSEL)

    def codes(self):
        return [code for code, _, _, _ in self.runs]
