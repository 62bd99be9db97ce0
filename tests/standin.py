"""Stand-in for the ngspice trim runs, with a known fc(code) law."""

from zarvel.trim import MAX_CODE, MID_CODE, TRIM_TEMP, TRIM_VDD


class StandInSimulator:
    def __init__(self, fc16, step, tempco=0.0, supply_coefficient=0.0):
        self.fc16 = fc16
        self.step = step
        self.tempco = tempco
        self.supply_coefficient = supply_coefficient
        self.runs = []

    def law(self, code, temp=TRIM_TEMP, vdd=TRIM_VDD):
        drift = (1.0 + self.tempco * (temp - TRIM_TEMP)) * (1.0 + self.supply_coefficient * (vdd - TRIM_VDD))
        return drift * self.fc16 / (1.0 - self.step * (code - MID_CODE))

    def __call__(self, code, temp, vdd):
        if not (isinstance(code, int) and 0 <= code <= MAX_CODE):
            raise AssertionError(f"code {code!r} cannot be programmed")
        self.runs.append((code, temp, vdd))
        return self.law(code, temp, vdd)

    def nominal(self, code):
        return self(code, TRIM_TEMP, TRIM_VDD)

    def codes(self):
        return [code for code, _, _ in self.runs]
