"""Production trim bench, run by signoff once per corner and condition, or standalone as the tester sees it.

Each fc comes from an ngspice AC sweep of the whole filter over the corner's models. Under signoff the trim
runs at 27 C, 3.3 V and FSEL = 0 whatever the condition, the chosen code is then held at the condition's own
temperature, supply and FSEL, and the figures are printed with the distance from the shipped code table. With
--tester the bench writes its own header for a process corner and prints the steps of the trim as the tester
logs them.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from zarvel import nodeset
from zarvel.measure import f3db, read_wrdata
from zarvel.ngspice import KIT, environment, operating_point_lines, signoff_fsel, spiceinit, without_fallbacks
from zarvel.trim import (MAX_CODE, MID_CODE, TRIM_FSEL, TRIM_TEMP, TRIM_VDD, run_trim, trial_codes, trim_then_hold,
                         tuning_steps)

CELLS = ("gm", "gm_master", "level_shifter", "error_amp", "tuning_amp", "tune_shift", "trim_string", "string_select", "mode_switch",
         "tune_ref", "bias", "caps_biquad1", "caps_biquad2", "caps_loop")
TABLE_CORNERS = ("tt", "slow", "fast")
TESTER_CORNERS = {"tt": "typ", "ss": "wcs", "ff": "bcs"}
TESTER_TABLE = {"tt": "tt", "ss": "slow", "ff": "fast"}
TRIM_POINT = (TRIM_TEMP, TRIM_VDD, TRIM_FSEL)
SUPPLY_TOLERANCE = 1e-3
TEMP_TOLERANCE = 1e-3
MIN_PASSBAND_GAIN = 0.5
POWER_UP = "40u"

_TEMP_LINE = re.compile(r"Doing analysis at TEMP = (\S+)")
_ERROR_LINE = re.compile(r"^\s*error\b", re.IGNORECASE | re.MULTILINE)
_ABORTED = re.compile(r"simulation\(s\) aborted", re.IGNORECASE)
_READING = re.compile(r"^\s*(supply|pins|fsel)_(\d+)\s*=\s*(\S+)", re.MULTILINE)
_TABLE_ENTRY = re.compile(r"\bcode_(\w+)\s*=\s*(\S*)")


class BenchError(Exception):
    pass


# decks

def deck_text(stem, includes, codes, pinned, fsel=TRIM_FSEL, start=None):
    """Return a deck that sweeps each code in turn; pinned decks run at TRIM_TEMP and TRIM_VDD over the header.

    start, where given, is the nodeset_corner whose point Newton starts from.
    """
    listed = ("codes " if len(codes) > 1 else "code ") + " ".join(map(str, codes))
    if pinned:
        title = f"* zarvel trim, {listed} at {TRIM_TEMP:g} C, {TRIM_VDD:g} V and FSEL = {fsel}"
    else:
        title = f"* zarvel trim, {listed} held at the header's temperature and supply, FSEL = {fsel}"
    lines = [title]
    lines += [f".include {path}" for path in includes]
    lines.append("")

    # The supply and the trim pins both follow vdd, so one .param moves them together. FSEL is set
    # after the surroundings in every deck, because source.inc would otherwise undo the header's.
    if pinned:
        lines += [f".temp {TRIM_TEMP:g}", f".param vdd={TRIM_VDD:g}"]
    lines += [f".param fsel={fsel}", f".param trim_code={codes[0]}"]
    if start is not None:
        lines.append(f".param nodeset_corner={start}")
    lines.append("")

    # Each AC sweep keeps its operating point as a plot of its own, and the pins are read there.
    lines += [".options keepopinfo", ""]

    lines += [
        "vinp sp 0 dc {vref_volts} ac 0.5",
        "vinn sn 0 dc {vref_volts} ac -0.5",
        "",
        ".control",
        "set num_threads=1",
        # Newton from the corner's point in nodeset.inc, with a power-up behind it. The power-up's step
        # stays at 10 ns because 100 ns fails with a timestep too small at -40 C and 3.6 V.
        *operating_point_lines("10n", POWER_UP),
    ]
    for index, code in enumerate(codes):
        lines.append("")
        if index:
            lines += [f"alterparam trim_code={code}", "reset", *operating_point_lines("10n", POWER_UP)]
        lines += [
            "ac dec 40 100k 100meg",
            "let gain = v(outp) - v(outn)",
            f"wrdata {data_name(stem, code)} gain",
            "setplot previous",
            *reading_lines(code),
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def reading_lines(code):
    """Control lines that print AVDD, the code on the trim pins and FSEL, for check_readings."""
    return [
        f"let supply_{code} = v(avdd)",
        f"let pins_{code} = (v(t0) + 2*v(t1) + 4*v(t2) + 8*v(t3) + 16*v(t4)) / v(avdd)",
        f"let fsel_{code} = v(fsel) / v(avdd)",
        f"print supply_{code} pins_{code} fsel_{code}",
    ]


def data_name(stem, code):
    return f"{stem}_code{code}.txt"


# ngspice

def run_ngspice(deck):
    """Run ngspice in batch mode in the deck's folder and return (exit code, stdout and stderr together)."""
    try:
        shutil.copyfile(spiceinit(), deck.parent / ".spiceinit")
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=environment(),
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except RuntimeError as error:
        raise BenchError(str(error)) from None
    except OSError as error:
        raise BenchError(f"cannot start ngspice: {error}") from None
    return result.returncode, result.stdout


# log checks

def _lines(text):
    # ngspice ends its progress lines with a bare carriage return, which would hide the message after it
    return text.replace("\r\n", "\n").replace("\r", "\n")


def check_log(text, temp, name="ngspice log"):
    """Raise BenchError unless the log is free of errors and every analysis ran at temp."""
    text = without_fallbacks(_lines(text))
    error = _ERROR_LINE.search(text)
    if error:
        line = text[error.start():].splitlines()[0].strip()
        raise BenchError(f"{name}: ngspice reports {line!r}")
    if _ABORTED.search(text):
        raise BenchError(f"{name}: the simulation was aborted")

    temps = _TEMP_LINE.findall(text)
    if not temps:
        raise BenchError(f"{name}: no 'Doing analysis at TEMP' line")
    for found in temps:
        try:
            value = float(found)
        except ValueError:
            raise BenchError(f"{name}: unreadable analysis temperature {found!r}") from None
        if not abs(value - temp) <= TEMP_TOLERANCE:
            raise BenchError(f"{name}: analysis ran at {found} C, expected {temp:g} C")


def readings(text):
    """Return {(name, code): value} for the supply_N and pins_N lines that the decks print."""
    values = {}
    for name, code, value in _READING.findall(_lines(text)):
        try:
            values[(name, int(code))] = float(value)
        except ValueError:
            raise BenchError(f"unreadable {name}_{code} value {value!r}") from None
    return values


def check_readings(values, codes, vdd, log, fsel=None):
    """Raise BenchError unless AVDD and the trim pins read as programmed at every code, and FSEL too when given."""
    for code in codes:
        supply = values.get(("supply", code))
        pins = values.get(("pins", code))
        if supply is None or pins is None:
            raise BenchError(f"{log}: no supply or pin reading for code {code}")
        if not abs(supply - vdd) <= SUPPLY_TOLERANCE:
            raise BenchError(f"{log}: AVDD was {supply:g} V at code {code}, expected {vdd:g} V")
        if not abs(pins - code) <= 0.01:
            raise BenchError(f"{log}: the trim pins read code {pins:g}, expected {code}")
        if fsel is None:
            continue
        mode = values.get(("fsel", code))
        if mode is None:
            raise BenchError(f"{log}: no FSEL reading for code {code}")
        if not abs(mode - fsel) <= 0.01:
            raise BenchError(f"{log}: FSEL read {mode:g} at code {code}, expected {fsel}")


def corner_frequency(path):
    """Return fc in Hz from a wrdata file of the complex differential gain."""
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path.name}")
    freq, real, imag = read_wrdata(path, 3)
    gain = real + 1j * imag

    # A filter that never biased up still has a corner in its leakage, so reject it here.
    if not np.abs(gain[0]) >= MIN_PASSBAND_GAIN:
        raise BenchError(f"{path.name}: passband gain {np.abs(gain[0]):.3g}, the filter is not working")
    try:
        return f3db(freq, gain)
    except ValueError as error:
        raise BenchError(f"{path.name}: {error}") from None


# simulation

class Bench:
    """simulate(code, temp, vdd, fsel) -> fc in Hz for trim_then_hold, backed by ngspice.

    A point away from 27 C and 3.3 V must have the header's own temperature and supply, and its deck then
    changes neither. Every deck sets FSEL. Once fc at mid code is known, asking for the first code also runs
    its two neighbours in the same ngspice process, since run_trim asks for them next. With headroom set, a
    code held away from the trim point runs with the two codes above it, which tuning_steps asks for next.
    """

    def __init__(self, folder, includes, header_point, runner=run_ngspice, starts=None, headroom=False):
        self.folder = Path(folder)
        self.headroom = headroom
        self.starts = dict(starts or {})
        self.includes = [Path(path) for path in includes]
        self.header_point = (float(header_point[0]), float(header_point[1]))
        self.runner = runner
        self.results = {}
        self.decks = []

    def __call__(self, code, temp, vdd, fsel=TRIM_FSEL):
        if not (isinstance(code, int) and 0 <= code <= MAX_CODE):
            raise BenchError(f"code {code!r} cannot be programmed")
        if fsel not in (0, 1):
            raise BenchError(f"FSEL {fsel!r} is not 0 or 1")
        point = (float(temp), float(vdd), int(fsel))
        if (code, *point) not in self.results:
            self._run(self._batch(code, point), point)
        return self.results[(code, *point)]

    def _batch(self, code, point):
        if point != TRIM_POINT:
            if not self.headroom:
                return [code]
            above = [other for other in (code + 1, code + 2) if other <= MAX_CODE]
            return [code] + [other for other in above if (other, *point) not in self.results]

        fc16 = self.results.get((MID_CODE, *point))
        if fc16 is None:
            return [code]
        planned = trial_codes(fc16)
        if code not in planned:
            return [code]
        return [code] + [other for other in planned if other != code and (other, *point) not in self.results]

    def _run(self, codes, point):
        temp, vdd, fsel = point
        pinned = (temp, vdd) == TRIM_POINT[:2]
        if not pinned and (temp, vdd) != self.header_point:
            raise BenchError(f"no header for {temp:g} C and {vdd:g} V")

        if point == TRIM_POINT:
            prefix = "trim_"
        else:
            prefix = "held_fsel_" if fsel else "held_"
        stem = prefix + "_".join(map(str, codes))
        deck = self.folder / f"{stem}.sp"
        deck.write_text(deck_text(stem, self.includes, codes, pinned, fsel, self.starts.get((temp, vdd))))
        for code in codes:
            (self.folder / data_name(stem, code)).unlink(missing_ok=True)
        self.decks.append(deck)

        returncode, output = self.runner(deck)
        log = deck.with_suffix(".log")
        log.write_text(output)
        if returncode != 0:
            raise BenchError(f"ngspice exited with {returncode}, see {log}")
        check_log(output, temp, str(log))

        check_readings(readings(output), codes, vdd, log, fsel)
        for code in codes:
            self.results[(code, *point)] = corner_frequency(self.folder / data_name(stem, code))


# code table

def read_code_table(path):
    """Return {corner: code} from the code_<corner> entries of the .param lines in trim_codes.inc."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no code table at {path}")

    table = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip().lower().startswith(".param"):
            continue
        # expressions in braces may name the entries but never set them
        line = re.sub(r"\{[^}]*\}", "", line)
        for corner, value in _TABLE_ENTRY.findall(line):
            if not re.fullmatch(r"\d+", value) or int(value) > MAX_CODE:
                raise BenchError(f"{path}:{number}: code_{corner} is {value!r}, not a code from 0 to {MAX_CODE}")
            if corner in table and table[corner] != int(value):
                raise BenchError(f"{path}:{number}: code_{corner} is set twice")
            table[corner] = int(value)

    missing = [corner for corner in TABLE_CORNERS if corner not in table]
    if missing:
        raise BenchError(f"{path}: no entry for {', '.join('code_' + corner for corner in missing)}")
    return table


def table_code(table, corner):
    if corner not in table:
        raise BenchError(f"corner {corner!r} is not in the code table ({', '.join(sorted(table))})")
    return table[corner]


# entries

def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench from signoff, or use --tester")
    return value


def _number(name, text):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite: {text!r}")
    return value


@dataclass(frozen=True)
class SignoffRun:
    corner: str
    header: Path
    netlist: Path
    folder: Path
    temp: float
    vdd: float
    fsel: int


def signoff_run():
    """Return the corner, files and condition that signoff gives a command bench in its environment."""
    return SignoffRun(
        corner=_environment("SIGNOFF_CORNER"),
        header=Path(_environment("SIGNOFF_HEADER")),
        netlist=Path(_environment("SIGNOFF_NETLIST")),
        folder=Path(_environment("SIGNOFF_DIR")),
        temp=_number("SIGNOFF_TEMP", _environment("SIGNOFF_TEMP")),
        vdd=_number("SIGNOFF_VDD", _environment("SIGNOFF_VDD")),
        fsel=signoff_fsel(),
    )


def nodeset_starts(root, corner):
    """Return the corner's nodeset points away from its own condition, {(temp, vdd): nodeset_corner}."""
    try:
        return nodeset.starts(root / "bench" / "nodeset.toml", corner)
    except nodeset.NodesetError as error:
        raise BenchError(str(error)) from None


def signoff_bench(root, runner):
    run = signoff_run()
    shipped = table_code(read_code_table(root / "bench" / "trim_codes.inc"), run.corner)

    includes = [run.header, run.netlist, root / "netlist" / "zarvel.sp", root / "bench" / "source.inc",
                root / "bench" / "nodeset.inc", root / "bench" / "nodeset_biquad2.inc"]
    bench = Bench(run.folder, includes, (run.temp, run.vdd), runner, nodeset_starts(root, run.corner), headroom=True)
    result, held = trim_then_hold(bench, run.temp, run.vdd, run.fsel)
    steps = tuning_steps(bench, result.code, run.temp, run.vdd, run.fsel)

    # The trim's own figures hold in either mode, since it always runs at FSEL = 0.
    print(f"fc_trimmed_mhz = {result.fc / 1e6:.4f}")
    if run.fsel:
        if (run.temp, run.vdd) == TRIM_POINT[:2]:
            print(f"fc_trimmed_fsel_mhz = {held / 1e6:.4f}")
        print(f"fc_held_fsel_mhz = {held / 1e6:.4f}")
    else:
        print(f"fc_held_mhz = {held / 1e6:.4f}")
    print(f"tuning_step_pct = {min(steps):.3f}")
    print(f"code = {result.code}")
    print(f"fc16_mhz = {result.fc16 / 1e6:.4f}")
    print(f"code_table_error = {abs(result.code - shipped)}")


def standalone_header(process, pdk_root):
    corner = TESTER_CORNERS[process]
    models = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / "models"
    return "\n".join([
        f"* zarvel tester trim, process {process}",
        f".lib {models / 'cornerMOShv.lib'} mos_{process}",
        f".lib {models / 'cornerRES.lib'} res_{corner}",
        f".lib {models / 'cornerCAP.lib'} cap_{corner}",
        f".temp {TRIM_TEMP:g}",
        f".param vdd={TRIM_VDD:g}",
        ".option method=gear reltol=1e-4",
        "",
    ])


def tester_bench(root, process, folder, runner):
    cells = [root / "build" / "netlist" / f"{cell}.spice" for cell in CELLS]
    missing = [str(path.relative_to(root)) for path in cells if not path.is_file()]
    if missing:
        raise BenchError(f"missing {', '.join(missing)}; run make netlist first")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")

    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(standalone_header(process, pdk_root))

    # the schematic biquad 2 has none of the drawn block's inner nodes, so Newton starts from the rest
    includes = [header, *cells, root / "netlist" / "zarvel.sp", root / "bench" / "source.inc",
                root / "bench" / "nodeset.inc"]
    bench = Bench(folder, includes, TRIM_POINT[:2], runner, nodeset_starts(root, TESTER_TABLE[process]))
    result = run_trim(lambda code: bench(code, *TRIM_POINT))
    quarter = bench(result.code, TRIM_TEMP, TRIM_VDD, 1)

    (_, fc16), *rest = result.measured
    print(f"process {process}, {TRIM_TEMP:g} C, {TRIM_VDD:g} V, trimmed at FSEL = {TRIM_FSEL}")
    print(f"fc at code {MID_CODE}: {fc16 / 1e6:.4f} MHz")
    print(f"computed code: {result.first_code}")
    for code, fc in rest:
        print(f"code {code}: fc = {fc / 1e6:.4f} MHz")
    print(f"code = {result.code}")
    print(f"FSEL = 0: fc = {result.fc / 1e6:.4f} MHz")
    print(f"FSEL = 1: fc = {quarter / 1e6:.4f} MHz")


def main(argv=None, runner=run_ngspice):
    parser = argparse.ArgumentParser(prog="python3 -m zarvel.trimbench", description="zarvel production trim bench")
    parser.add_argument("--tester", action="store_true", help="run standalone, as the production tester trims")
    parser.add_argument("--process", choices=sorted(TESTER_CORNERS), help="MOS corner for --tester")
    parser.add_argument("--dir", type=Path, help="run folder for --tester (default build/trim/PROCESS)")
    args = parser.parse_args(argv)
    if args.tester and args.process is None:
        parser.error("--tester needs --process")
    if not args.tester and (args.process or args.dir):
        parser.error("--process and --dir go with --tester")

    root = Path.cwd()
    try:
        if args.tester:
            folder = args.dir or root / "build" / "trim" / args.process
            tester_bench(root, args.process, folder.resolve(), runner)
        else:
            signoff_bench(root, runner)
    except (BenchError, ValueError) as error:
        print(f"trimbench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
