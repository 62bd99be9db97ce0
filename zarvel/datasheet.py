"""Datasheet of the filter, written from the last sign-off runs and the model's records."""

import argparse
import csv
import fnmatch
import hashlib
import json
import math
import os
import re
import statistics
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from zarvel import plots
from zarvel.measure import read_wrdata
from zarvel.trim import MID_CODE, STEP, TARGET_HZ, TRIM_TEMP, TRIM_VDD, first_code, trial_codes
from zarvel.trimbench import BenchError, corner_frequency, read_code_table

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow", "fast")
TYPICAL = "tt"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
REPORT_KEYS = ("version", "name", "verdict", "figures", "checks", "inputs")
VERDICTS = ("PASS", "OPEN", "FAIL")
FILTER = "zarvel"
BIQUAD = "zarvel_biquad"
SOURCES = {FILTER: "transistors, biquad 2 extracted", BIQUAD: "extracted biquad 2"}
MODEL_SOURCE = "model fitted to transistors, biquad 2 extracted"
THD_AMPLITUDE_VPPD = 0.6
TWO_TONE_VPPD = 0.3

# The settling figures hold for the benches' sources alone (bench/source.inc), so the rows of these benches
# name them.
_SOURCES = "IBIAS from a 10 uA source with 5 Mohm from AVDD, VREF at 1.6 V through 10 kohm"
BENCH_CONDITIONS = {
    "startup": f"AVDD ramped from 0 V in 1 us and in 100 us, with {_SOURCES}, the inputs at VREF and the TRIM and "
               "FSEL pins applied before the ramp starts",
    "fsel_settle": f"from the filter settled in the other mode, FSEL through 1 kohm with a 10 ns edge, {_SOURCES}",
}

# model bench figures, besides the fc_codeN_mhz and model_fc_codeN_mhz pairs
MODEL_FIGURES = ("fc_error_pct", "trim_dnl_lsb", "fc_mid_mhz", "step0_pct", "step1_pct", "step2_pct", "step3_pct",
                 "step4_pct", "gain_db", "c3_per_v2", "supply_gain_db", "noise_uvrms", "model_noise_uvrms",
                 "supply_current_ma")
TRIM_FIGURES = ("fc_trimmed_mhz", "code", "fc16_mhz")
SUMMARY_NAMES = ("fc_trimmed_mhz", "noise_uvrms", "power_mw", "thd_0p6_db", "out_vppd_thd42", "dr_thd_db",
                 "tone_vppd_sim33", "dr_sim33_db", "fom_aj")
SUMMARY_CHECK_NAMES = ("check_tone_vppd", "sim3_transistor_db", "sim3_model_db")
SUMMARY_LABELS = (
    ("fc_trimmed_mhz", "fc at the shipped code", "transistors"),
    ("model_fc_trimmed_mhz", "fc at the shipped code", "model"),
    ("noise_uvrms", "output noise, 1 kHz to 10 MHz", "transistors"),
    ("power_mw", "power from AVDD", "transistors"),
    ("thd_0p6_db", "THD at 1 MHz and 0.6 Vppd", "model"),
    ("out_vppd_thd42", "output amplitude at -42 dB THD", "model"),
    ("dr_thd_db", "dynamic range, that amplitude over the noise", "model amplitude, transistor noise"),
    ("tone_vppd_sim33", "amplitude of each tone at 33 dB SIM3", "model"),
    ("dr_sim33_db", "dynamic range, that tone over the noise", "model amplitude, transistor noise"),
    ("fom_aj", "figure of merit, power over poles, fc and dynamic range",
     "model dynamic range, transistor power and fc"),
)

_FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
_CODE_FIGURE = re.compile(r"^fc_code(\d+)_mhz$")
_TRIM_DATA = re.compile(r"^trim_[\d_]+_code(\d+)\.txt$")


class DatasheetError(Exception):
    pass


# numbers

def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not finite")
    return value


def fmt(value, digits=4):
    text = f"{value:.{digits}g}"
    if "e" in text:
        text = f"{value:.{digits - 1}e}"
    return "0" if text == "-0" else text


def least_greatest(values):
    values = list(values)
    if not values:
        raise DatasheetError("no values to take the least and greatest of")
    return min(values), max(values)


def _file(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return path


# signoff configurations

@dataclass(frozen=True)
class Spec:
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    about: str
    stretch: bool
    own: bool
    corners: tuple
    samples: int
    out_of_reach: tuple

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]


@dataclass(frozen=True)
class Config:
    name: str
    path: Path
    corners: dict
    specs: tuple


def _toml(path):
    try:
        with open(_file(path), "rb") as stream:
            return tomllib.load(stream)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def _spec(entry, path, own):
    where = f"{path}: spec {entry.get('name', '?')!r}"
    if "name" not in entry or "figure" not in entry:
        raise DatasheetError(f"{where} has no name or figure")
    bounds = {}
    for key in ("min", "max"):
        bounds[key] = number(entry[key], where) if key in entry else None
    if bounds["min"] is None and bounds["max"] is None:
        raise DatasheetError(f"{where} has no limit")

    # Such a row is judged on a statistic of its samples, which signoff computes and this does not.
    if "statistic" in entry:
        raise DatasheetError(f"{where} is judged on its {entry['statistic']}, which the datasheet cannot judge")
    return Spec(name=entry["name"], figure=entry["figure"], minimum=bounds["min"], maximum=bounds["max"],
                unit=entry.get("unit", ""), about=entry.get("about", ""), stretch=bool(entry.get("stretch", False)),
                own=own, corners=tuple(entry.get("corners", ())), samples=int(entry.get("samples", 0)),
                out_of_reach=tuple(entry.get("out_of_reach", ())))


def load_config(path, root=ROOT):
    """Return the configuration with its included limits; rows of the included files come first, as signoff lists them."""
    path = Path(path)
    data = _toml(path)
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]

    corners = {}
    specs = []
    for part, own in [(root / include, False) for include in includes] + [(path, True)]:
        part_data = data if part == path else _toml(part)
        for corner in part_data.get("corner", []):
            corners[corner["name"]] = corner
        specs += [_spec(entry, part, own) for entry in part_data.get("spec", [])]

    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise DatasheetError(f"{path}: no corner {', '.join(missing)}")
    return Config(name=data.get("name", path.stem), path=path, corners=corners, specs=tuple(specs))


def read_pending(path):
    """Return {key: reason} from a pending file, one 'KEY  reason' per line."""
    pending = {}
    for line_number, line in enumerate(_file(path).read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) < 2:
            raise DatasheetError(f"{path}:{line_number}: no reason after {fields[0]!r}")
        pending[fields[0]] = fields[1].strip()
    return pending


def pending_reason(pending, config, row):
    key = f"{config}:spec:{row}"
    for pattern, reason in pending.items():
        if fnmatch.fnmatchcase(key, pattern):
            return reason
    return None


# sign-off run

@dataclass(frozen=True)
class Value:
    row: str
    where: str
    corner: str
    conditions: tuple
    sample: int | None
    value: float
    unit: str


def parse_where(where, origin):
    fields = where.split()
    if not fields:
        raise DatasheetError(f"{origin}: empty condition")
    corner, rest = fields[0], fields[1:]
    sample = None
    if len(rest) >= 2 and rest[-2] == "sample":
        if not rest[-1].isdigit():
            raise DatasheetError(f"{origin}: cannot read condition {where!r}")
        sample, rest = int(rest[-1]), rest[:-2]
    conditions = []
    for field in rest:
        key, sign, value = field.partition("=")
        if not sign or not key or not value:
            raise DatasheetError(f"{origin}: cannot read condition {where!r}")
        conditions.append((key, number(value, origin)))
    return corner, tuple(conditions), sample


def read_values(path):
    """Return the Value of every line of a values.csv, in order."""
    path = _file(path)
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the first line must be {','.join(VALUES_HEADER)}")

    values = []
    for line_number, fields in enumerate(lines[1:], start=2):
        origin = f"{path}:{line_number}"
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{origin}: expected {len(VALUES_HEADER)} fields, found {len(fields)}")
        row, where, value, unit, _ = fields
        if not row:
            raise DatasheetError(f"{origin}: no row name")
        corner, conditions, sample = parse_where(where, origin)
        values.append(Value(row, where, corner, conditions, sample, number(value, origin), unit))
    if not values:
        raise DatasheetError(f"{path} holds no values")
    return values


def read_report(path, name):
    path = _file(path)
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not isinstance(report, dict):
        raise DatasheetError(f"{path}: not a report")
    missing = [key for key in REPORT_KEYS if key not in report]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    for key in ("figures", "checks", "inputs"):
        if not isinstance(report[key], dict):
            raise DatasheetError(f"{path}: {key} is not a table")
    if report["name"] != name:
        raise DatasheetError(f"{path}: the run is of {report['name']!r}, expected {name!r}")
    if report["verdict"] not in VERDICTS:
        raise DatasheetError(f"{path}: verdict {report['verdict']!r} is not that of a whole run")
    return report


def spec_items(report, path):
    try:
        items = report["checks"]["spec"]["items"]
        return {item["name"]: item for item in items}
    except (KeyError, TypeError):
        raise DatasheetError(f"{path}: no spec check with its items") from None


def stale_inputs(report, root):
    """Return the input files of a run that are missing from the work tree or differ from it."""
    stale = set()
    for name, digest in report["inputs"].items():
        path = root / os.path.normpath(name)
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            stale.add(os.path.normpath(name))
    return sorted(stale)


# rows

@dataclass(frozen=True)
class RowResult:
    spec: Spec
    config: str
    source: str
    values: tuple
    status: str
    pending: str | None

    @property
    def least(self):
        return least_greatest(value.value for value in self.values)[0]

    @property
    def greatest(self):
        return least_greatest(value.value for value in self.values)[1]


def meets(value, spec):
    return excess(value, spec) <= 0


def excess(value, spec):
    """How far a value lies beyond its limit, negative inside it."""
    beyond = []
    if spec.minimum is not None:
        beyond.append(spec.minimum - value)
    if spec.maximum is not None:
        beyond.append(value - spec.maximum)
    return max(beyond)


def limit_text(spec):
    if spec.minimum is not None and spec.maximum is not None:
        return f"{fmt(spec.minimum)} to {fmt(spec.maximum)}"
    if spec.minimum is not None:
        return f"at least {fmt(spec.minimum)}"
    return f"at most {fmt(spec.maximum)}"


def typical_text(values, nominal):
    """The tt value, the median of the tt samples, the value at the nominal point, or else the tt range."""
    at_typical = [value for value in values if value.corner == TYPICAL]
    if not at_typical:
        return "not run"
    if len(at_typical) == 1:
        return fmt(at_typical[0].value)
    if all(value.sample is not None for value in at_typical):
        return f"{fmt(statistics.median(value.value for value in at_typical))} (median)"
    for value in at_typical:
        if dict(value.conditions) == nominal:
            return fmt(value.value)
    least, greatest = least_greatest(value.value for value in at_typical)
    return f"{fmt(least)} to {fmt(greatest)}"


def _close(first, second):
    return abs(first - second) <= 1e-4 * max(abs(first), abs(second), 1e-12)


def row_results(config, values, report, pending, source, origin):
    """Judge every row of the configuration on the values of its run, checked against the run's report."""
    by_row = {}
    for value in values:
        by_row.setdefault(value.row, []).append(value)
    names = {spec.name for spec in config.specs}
    unknown = sorted(set(by_row) - names)
    if unknown:
        raise DatasheetError(f"{origin}: rows {', '.join(unknown)} are not in {config.path}, so the run is of "
                             f"another configuration")
    items = spec_items(report, origin)

    results = []
    for spec in config.specs:
        rows = by_row.get(spec.name, [])
        reason = pending_reason(pending, config.name, spec.name)
        item = items.get(spec.name)
        if not spec.stretch and item is None:
            raise DatasheetError(f"{origin}: the report has no spec item for row {spec.name}")

        if not rows:
            if reason is None:
                raise DatasheetError(f"{origin}: no values for row {spec.name}, which is not pending")
            results.append(RowResult(spec, config.name, source, (), "not measured", reason))
            continue

        for value in rows:
            if value.unit != spec.unit:
                raise DatasheetError(f"{origin}: row {spec.name} is in {value.unit!r}, its limit in {spec.unit!r}")
            if value.corner not in config.corners:
                raise DatasheetError(f"{origin}: row {spec.name} names corner {value.corner!r}")
        # mismatch samples run at the typical corner unless the row names its corners
        expected = spec.corners or ((TYPICAL,) if spec.samples else tuple(config.corners))
        missing = [corner for corner in expected if not any(value.corner == corner for value in rows)]
        if missing:
            raise DatasheetError(f"{origin}: row {spec.name} has no value at {', '.join(missing)}")

        met = all(meets(value.value, spec) for value in rows)
        if item is not None and (item.get("status") == "pass") != met:
            raise DatasheetError(f"{origin}: row {spec.name} is {'met' if met else 'missed'} on its values, but the "
                                 f"report says {item.get('status')!r}")
        worst = report["figures"].get(f"spec.{spec.name}")
        if worst is not None:
            least, greatest = least_greatest(value.value for value in rows)
            if not (_close(worst, least) or _close(worst, greatest)):
                raise DatasheetError(f"{origin}: row {spec.name} reads {fmt(least)} to {fmt(greatest)}, but the "
                                     f"report's worst is {worst}")

        status = "met" if met else ("open" if reason else "missed")
        label = MODEL_SOURCE if spec.bench == "model" else source
        results.append(RowResult(spec, config.name, label, tuple(rows), status, reason))
    return results


# model bench

@dataclass(frozen=True)
class ModelBench:
    corner: str
    shipped: int
    figures: dict
    fc: dict
    model_fc: dict
    response: tuple
    noise: tuple
    model_noise: tuple


def read_figure_log(path):
    """Return {name: value} from a log in which every line is 'name = number'."""
    figures = {}
    for line_number, line in enumerate(_file(path).read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = _FIGURE_LINE.match(line)
        if match is None:
            raise DatasheetError(f"{path}:{line_number}: not a 'name = value' line: {line.strip()!r}")
        name, text = match.groups()
        if name in figures:
            raise DatasheetError(f"{path}:{line_number}: {name} is printed twice")
        figures[name] = number(text, f"{path}:{line_number}: {name}")
    if not figures:
        raise DatasheetError(f"{path} holds no figures")
    return figures


def _wrdata(path, columns):
    try:
        return read_wrdata(_file(path), columns)
    except ValueError as error:
        raise DatasheetError(str(error)) from None


def read_model_bench(folder, corner, shipped):
    folder = Path(folder)
    figures = read_figure_log(folder / "command.log")
    missing = [name for name in MODEL_FIGURES if name not in figures]
    if missing:
        raise DatasheetError(f"{folder / 'command.log'}: no {', '.join(missing)}")

    fc, model_fc = {}, {}
    for name, value in figures.items():
        match = _CODE_FIGURE.match(name)
        if match is None:
            continue
        code = int(match.group(1))
        if f"model_{name}" not in figures:
            raise DatasheetError(f"{folder / 'command.log'}: {name} has no model_{name}")
        fc[code] = value
        model_fc[code] = figures[f"model_{name}"]
    if shipped not in fc:
        raise DatasheetError(f"{folder / 'command.log'}: no fc at the shipped code {shipped}")

    frequency, real, imaginary = _wrdata(folder / f"filter_code{shipped}.txt", 3)
    noise = _wrdata(folder / "filter_noise.txt", 2)
    model_noise = _wrdata(folder / "model_noise.txt", 2)
    return ModelBench(corner, shipped, figures, fc, model_fc, (frequency, real + 1j * imaginary), noise, model_noise)


# trim bench

@dataclass(frozen=True)
class TrimSteps:
    corner: str
    fc16: float
    first: int
    measured: tuple
    code: int
    fc: float


def trim_folder(run, where):
    return Path(run) / "spec" / "trim" / where.replace(" ", "_").replace("=", "_")


def read_trim_steps(folder, corner):
    """Return the steps of the trim at one corner, from the fc of every code that the bench measured."""
    folder = Path(folder)
    log = folder / "command.log"
    figures = read_figure_log(log)
    missing = [name for name in TRIM_FIGURES if name not in figures]
    if missing:
        raise DatasheetError(f"{log}: no {', '.join(missing)}")

    measured = {}
    for path in sorted(folder.glob("trim_*_code*.txt")):
        match = _TRIM_DATA.match(path.name)
        if match is None:
            continue
        try:
            measured[int(match.group(1))] = corner_frequency(path)
        except BenchError as error:
            raise DatasheetError(f"{folder}: {error}") from None

    if MID_CODE not in measured:
        raise DatasheetError(f"{folder}: no sweep at code {MID_CODE}")
    fc16 = measured[MID_CODE]
    if not _near(fc16 / 1e6, figures["fc16_mhz"]):
        raise DatasheetError(f"{log}: fc16_mhz is {figures['fc16_mhz']}, the sweep gives {fc16 / 1e6:.4f}")
    codes = trial_codes(fc16)
    absent = [code for code in codes if code not in measured]
    if absent:
        raise DatasheetError(f"{folder}: no sweep at code {', '.join(map(str, absent))}")

    steps = tuple((code, measured[code]) for code in codes)
    code, fc = min(steps, key=lambda pair: abs(pair[1] - TARGET_HZ))
    if code != figures["code"] or not _near(fc / 1e6, figures["fc_trimmed_mhz"]):
        raise DatasheetError(f"{log}: code {figures['code']:g} at {figures['fc_trimmed_mhz']} MHz, the sweeps give "
                             f"code {code} at {fc / 1e6:.4f} MHz")
    return TrimSteps(corner, fc16, first_code(fc16), steps, code, fc)


def _near(first, second):
    return abs(first - second) <= 1.5e-4


# model records

def read_records(path, header):
    """Return the data lines of a records CSV as lists of strings, skipping its comment lines and its header."""
    path = _file(path)
    records_note(path)
    rows = []
    first = True
    with open(path, newline="") as stream:
        for line_number, fields in enumerate(csv.reader(stream), start=1):
            if not fields or fields[0].lstrip().startswith("#"):
                continue
            fields = [field.strip() for field in fields]
            if first and fields == list(header):
                first = False
                continue
            first = False
            if len(fields) != len(header):
                raise DatasheetError(f"{path}:{line_number}: expected {len(header)} fields ({','.join(header)}), "
                                     f"found {len(fields)}")
            rows.append((line_number, fields))
    if not rows:
        raise DatasheetError(f"{path} holds no records")
    return rows


def records_note(path):
    """Return the text of the comment line that a records CSV starts with."""
    with open(_file(path)) as stream:
        first = stream.readline().strip()
    if not first.startswith("#") or not first.lstrip("#").strip():
        raise DatasheetError(f"{path}: the first line must be a comment saying how the records were made")
    return first.lstrip("#").strip()


def _corner(name, origin):
    if name not in CORNERS:
        raise DatasheetError(f"{origin}: unknown corner {name!r}")
    return name


def read_fc_codes(path):
    """Return {corner: (codes, fc in MHz)} with all 32 codes of every corner."""
    table = {corner: {} for corner in CORNERS}
    for line_number, (corner, code, fc) in read_records(path, ("corner", "code", "fc_mhz")):
        origin = f"{path}:{line_number}"
        corner = _corner(corner, origin)
        if not code.isdigit() or int(code) > 31:
            raise DatasheetError(f"{origin}: code {code!r} is not 0 to 31")
        if int(code) in table[corner]:
            raise DatasheetError(f"{origin}: code {code} of {corner} is listed twice")
        value = number(fc, origin)
        if value <= 0:
            raise DatasheetError(f"{origin}: fc {fc} is not positive")
        table[corner][int(code)] = value

    result = {}
    for corner, codes in table.items():
        if sorted(codes) != list(range(32)):
            raise DatasheetError(f"{path}: {corner} has {len(codes)} of the 32 codes")
        result[corner] = (np.arange(32), np.array([codes[code] for code in range(32)]))
    return result


def read_curves(path, x_name, y_name):
    """Return {corner: (x, y)} sorted by x, with at least two points per corner and x positive."""
    points = {corner: [] for corner in CORNERS}
    for line_number, (corner, x, y) in read_records(path, ("corner", x_name, y_name)):
        origin = f"{path}:{line_number}"
        corner = _corner(corner, origin)
        x_value, y_value = number(x, origin), number(y, origin)
        if x_value <= 0:
            raise DatasheetError(f"{origin}: {x_name} {x} is not positive")
        points[corner].append((x_value, y_value))

    curves = {}
    for corner, pairs in points.items():
        pairs.sort()
        if len(pairs) < 2:
            raise DatasheetError(f"{path}: {corner} has {len(pairs)} points, at least 2 are needed")
        if any(first[0] == second[0] for first, second in zip(pairs, pairs[1:])):
            raise DatasheetError(f"{path}: {corner} lists one {x_name} twice")
        curves[corner] = (np.array([pair[0] for pair in pairs]), np.array([pair[1] for pair in pairs]))
    return curves


def read_summary(path):
    """Return {corner: {name: (value, unit)}} with every summary name at every corner, and the check at tt."""
    summary = {corner: {} for corner in CORNERS}
    for line_number, (corner, name, value, unit) in read_records(path, ("corner", "name", "value", "unit")):
        origin = f"{path}:{line_number}"
        corner = _corner(corner, origin)
        if name in summary[corner]:
            raise DatasheetError(f"{origin}: {name} of {corner} is listed twice")
        summary[corner][name] = (number(value, origin), unit)

    for corner in CORNERS:
        needed = SUMMARY_NAMES + (SUMMARY_CHECK_NAMES if corner == TYPICAL else ())
        missing = [name for name in needed if name not in summary[corner]]
        if missing:
            raise DatasheetError(f"{path}: {corner} has no {', '.join(missing)}")
    return summary


def document_title(path):
    lines = _file(path).read_text().splitlines()
    for line, underline in zip(lines, lines[1:]):
        if line.strip() and re.fullmatch(r"([=\-~#*^])\1{2,}", underline.strip()) and len(underline.strip()) >= len(
                line.strip()):
            return line.strip()
    raise DatasheetError(f"{path} has no title")


def interpolate_db(curve, amplitude):
    """Return the dB value of a curve at an amplitude, linear in dB over log amplitude, or None outside it."""
    x, y = curve
    if not x[0] <= amplitude <= x[-1]:
        return None
    return float(np.interp(math.log10(amplitude), np.log10(x), y))


# README

def readme_parts(path):
    """Return the block diagram, the ports table and the paragraph after it from the README."""
    text = _file(path).read_text()
    fence = re.search(r"^```[^\n]*\n(.*?)^```", text, re.MULTILINE | re.DOTALL)
    if fence is None:
        raise DatasheetError(f"{path}: no block diagram")
    diagram = fence.group(1).rstrip("\n").splitlines()

    lines = text.splitlines()
    if "## Ports" not in lines:
        raise DatasheetError(f"{path}: no Ports section")
    rest = lines[lines.index("## Ports") + 1:]
    while rest and not rest[0].strip():
        rest.pop(0)
    table = []
    while rest and rest[0].startswith("|"):
        table.append([cell.strip() for cell in rest.pop(0).strip().strip("|").split("|")])
    if len(table) < 3 or not all(cell and set(cell) <= set("-: ") for cell in table[1]):
        raise DatasheetError(f"{path}: the Ports section does not start with a table")
    if any(len(row) != len(table[0]) for row in table):
        raise DatasheetError(f"{path}: the ports table has rows of unequal length")

    # the paragraph after the table
    while rest and not rest[0].strip():
        rest.pop(0)
    paragraph = []
    while rest and rest[0].strip() and not rest[0].startswith("#"):
        paragraph.append(rest.pop(0).strip())
    if not paragraph:
        raise DatasheetError(f"{path}: no paragraph after the ports table")
    return diagram, [table[0]] + table[2:], " ".join(paragraph)


def rst_inline(text):
    return re.sub(r"`([^`]+)`", r"``\1``", text)


# git

def git_state(root):
    """Return (short commit, number of changed or untracked paths) of the work tree."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, check=True, text=True,
                                stdout=subprocess.PIPE, stderr=subprocess.PIPE).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain"], cwd=root, check=True, text=True,
                                stdout=subprocess.PIPE, stderr=subprocess.PIPE).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git cannot name the commit of {root}: {error}") from None
    if not commit:
        raise DatasheetError(f"git names no commit in {root}")
    return commit, len([line for line in status.splitlines() if line.strip()])


# inputs together

@dataclass
class Inputs:
    root: Path
    run: Path
    records: Path
    configs: dict
    reports: dict
    rows: list
    pending: dict
    stale: dict
    codes: dict
    model: dict
    trim: dict
    thd_points: dict
    fc_codes: dict
    thd: dict
    two_tone: dict
    summary: dict
    records_note: str
    model_title: str
    diagram: list
    ports: list
    load_text: str
    layout_picture: Path
    commit: str
    changed: int


def gather(root, run, records, signoff, code_table=None):
    """Read and check every input of the datasheet, or raise DatasheetError on the first that fails."""
    root, run, records, signoff = Path(root), Path(run), Path(records), Path(signoff)
    code_table = Path(code_table) if code_table else root / "bench" / "trim_codes.inc"
    pending = read_pending(signoff / "pending")

    configs, reports, rows, stale = {}, {}, [], {}
    for name in (FILTER, BIQUAD):
        config = load_config(signoff / f"{name}.toml", root)
        folder = run / config.name
        report = read_report(folder / "report.json", config.name)
        values = read_values(folder / "spec" / "values.csv")
        rows += row_results(config, values, report, pending, SOURCES[name], folder)
        configs[name], reports[name] = config, report
        stale[name] = stale_inputs(report, root)

    try:
        codes = read_code_table(code_table)
    except BenchError as error:
        raise DatasheetError(str(error)) from None

    filter_run = run / FILTER
    model = {corner: read_model_bench(filter_run / "spec" / "model" / corner, corner, codes[corner])
             for corner in CORNERS}

    trim = {}
    thd_points = {}
    for result in rows:
        if result.config != FILTER:
            continue
        if result.spec.name == "fc_after_trim":
            for value in result.values:
                trim[value.corner] = read_trim_steps(trim_folder(filter_run, value.where), value.corner)
        if result.spec.name == "thd":
            thd_points = {value.corner: value.value for value in result.values}
    for name, found in (("fc_after_trim", trim), ("thd", thd_points)):
        if sorted(found) != sorted(CORNERS):
            raise DatasheetError(f"{filter_run}: row {name} is not at every corner")

    commit, changed = git_state(root)
    diagram, ports, load_text = readme_parts(root / "README.md")
    return Inputs(
        root=root, run=run, records=records, configs=configs, reports=reports, rows=rows, pending=pending,
        stale=stale, codes=codes, model=model, trim=trim, thd_points=thd_points,
        fc_codes=read_fc_codes(records / "fc_codes.csv"),
        thd=read_curves(records / "thd.csv", "out_vppd", "thd_db"),
        two_tone=read_curves(records / "two_tone.csv", "tone_vppd", "sim3_db"),
        summary=read_summary(records / "summary.csv"),
        records_note=records_note(records / "summary.csv"),
        model_title=document_title(records.parent / "model_records.rst"),
        diagram=diagram, ports=ports, load_text=load_text,
        layout_picture=_file(root / "doc" / "biquad2_layout.png"),
        commit=commit, changed=changed)


# rst

def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(map(str, widths)))
    lines.append("")
    for row in [header] + list(rows):
        for index, cell in enumerate(row):
            prefix = "   * -" if index == 0 else "     -"
            # a cell of punctuation alone, such as a unit of %, would read as a section line
            if cell and not any(character.isalnum() for character in cell):
                cell = "\\" + cell
            lines.append(f"{prefix} {cell}" if cell else prefix)
    return lines + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def figure(image, caption):
    return [f".. figure:: {image}", "", f"   {caption}", ""]


def shown(path, root):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(Path(root).resolve()))
    except ValueError:
        return str(path)


def verdict_line(report):
    return f"SIGNOFF {report['verdict']}"


# sections

DESIGN = """\
zarvel is the anti-alias filter in front of the SAR ADC of a mixed-signal microcontroller, delivered as a hard \
macro. It is a fully differential fourth-order Butterworth low-pass built from transconductors and capacitors \
(gm-C) on IHP SG13G2, with sg13_hv MOS devices, rppd resistors and cap_cmim capacitors. A 5-bit production trim \
on static pins sets its -3 dB frequency to 5.00 MHz, and it works from AVDD of 3.0 to 3.6 V over -40 to 85 C.

@DIAGRAM@

Signal path
~~~~~~~~~~~

The filter is two biquads in a row, with a Q of 0.5412 in biquad 1 and 1.3066 in biquad 2. In each biquad, gm1 \
drives node A from the biquad's input, gm3 integrates node A onto node B, and gm2 feeds node B back onto node A. \
gmQ has its output tied back to its own input, so it loads node A like a resistor and sets the Q. The node \
capacitors are cap_cmim, and on biquad 2's node B the ADC's 2 pF on each output is part of the integrator.

Every transconductor is the same cell. Its input pair has a tail of its own at each source, and two triode \
nMOS devices in series join the sources, with VTUNE on their gates. VTUNE sets their resistance and with it the \
cell's Gm. The triode devices carry signal current only, because the tail is split, and the pMOS loads have \
cascodes. The node between the two triode devices, X, sits at the mean of the two source voltages, so it \
follows the common mode of the cell's inputs.

Common-mode control
~~~~~~~~~~~~~~~~~~~

There is no high-gain amplifier in the node loops. Since X of a transconductor follows the common mode at its \
inputs, a cell that already reads a node serves as that node's sensor. Node A is sensed at X of its own gmQ, and \
node B at X of gm2. A level shifter, a pMOS source follower followed by an nMOS one, carries V(X) up to VCMC, \
the gate of the small control devices beside the tails of every cell other than gm2 that drives the node. When \
the node's common mode rises, X and VCMC rise, and the extra tail current pulls the node back down.

The shift of every level shifter is set by the current of its pMOS follower, whose current source has its gate \
on VP. The replica loop sets VP: a common-mode copy of an A node, with its own sensing cell and level shifter, is compared with VREF by a \
five-transistor error amplifier, which moves VP until the copy sits at VREF. Every level shifter shares VP, so \
every node of the filter settles at VREF to within the mismatch of its own cells. The tail control of gm2 is \
VCMR, the replica's own control voltage, which no node of the filter moves. No sensing cell then depends on the \
control voltage of another node, so the node loops cannot form a positive ring. VP has 5 pF to AVDD, which keeps \
the replica loop's crossover well below that of its inner loop.

Tuning
~~~~~~

The master transconductor is one more copy of the cell. The tuning reference gives it a 0.2 V differential test \
voltage centred on VREF, and it drives the trim resistor string R_T (rppd). The tuning amplifier compares the \
string's voltage with the test voltage and moves VTUNE until Gm R_T = 1. Every transconductor gets the same \
VTUNE, so fc follows 1/(R_T C) over process, supply and temperature, and what is left is the spread of rppd and \
cap_cmim, which the production trim takes out. TRIM[4:0] shorts binary-weighted segments of R_T, so a set bit \
raises fc and 1/fc is linear in the code. The master's outputs have a common-mode loop of their own, with a \
sensing cell and a level shifter on VP. The bias block sinks IBIAS (10 uA) and makes VBN, VBP and VBPC for every \
cell, shifter and amplifier, and VCASN for the tuning amplifier.

Only gm1 of biquad 1 sees the input common mode, and its X follows it, which would move its triode devices' \
overdrive and with it the gain. A small amplifier, tune_shift, therefore drives gm1's triode gates at \
VTUNE + 1.25 (V(X1) - V(XD)), where XD is X of the replica's driver cell, whose inputs sit at VREF, so the gain \
holds within 0.1 dB over VREF +- 50 mV of input common mode.

With no starting point, a DC solution of the macro can settle in a second state, in which tune_shift's output \
sits near AVSS and gm1 of biquad 1 is off, so the pass band is lost. A power-up from zero does not reach it, but a \
filter placed in it stays there, so a simulation of the macro must start from a power-up or from the nodesets of \
the project's benches.
"""


def design_section(inputs):
    diagram = "::\n\n" + "\n".join(f"   {line}" if line else "" for line in inputs.diagram)
    return DESIGN.replace("@DIAGRAM@", diagram).splitlines() + [""]


def ports_section(inputs):
    header, *rows = inputs.ports
    lines = heading("Ports", "-")
    lines += list_table([rst_inline(cell) for cell in header], [[rst_inline(cell) for cell in row] for row in rows],
                        widths=[12, 12, 76])
    lines += [rst_inline(inputs.load_text), ""]
    return lines


def status_text(result):
    text = result.status
    if result.spec.stretch:
        text += " (stretch)"
    if result.pending and result.status in ("open", "not measured"):
        text += ", pending"
    return text


def source_text(result):
    text = f"{result.config} run, {result.source}"
    if result.spec.samples:
        text += f", {result.spec.samples} mismatch samples"
    return text


def _about(result, results):
    if result.spec.about:
        return result.spec.about
    for other in results:
        if other.spec.figure == result.spec.figure and other.spec.about and other is not result:
            return f"stretch bound on ``{other.spec.name}``: {other.spec.about}"
    return result.spec.figure


def definition(result, results):
    text = _about(result, results)
    conditions = BENCH_CONDITIONS.get(result.spec.bench)
    return f"{text}; {conditions}" if conditions else text


def rows_table(results, everything, nominal):
    rows = []
    for result in results:
        if result.values:
            least, typical, greatest = fmt(result.least), typical_text(result.values, nominal), fmt(result.greatest)
        else:
            least = typical = greatest = "not measured"
        rows.append([f"``{result.spec.name}``", definition(result, everything), result.spec.unit, least, typical,
                     greatest, limit_text(result.spec), status_text(result), source_text(result)])
    header = ["Row", "Definition", "Unit", "Least", "Typical", "Greatest", "Limit", "Status", "Source"]
    return list_table(header, rows, widths=[12, 30, 6, 7, 9, 7, 9, 8, 12])


def run_paragraph(inputs):
    filter_report, biquad_report = inputs.reports[FILTER], inputs.reports[BIQUAD]
    default = (inputs.root / "build" / "signoff").resolve()
    place = "" if Path(inputs.run).resolve() == default else f", read from {shown(inputs.run, inputs.root)}"
    lines = [
        f"Every row in the next two tables comes from two sign-off runs{place}. ``signoff run "
        f"signoff/{FILTER}.toml`` judges the whole filter on transistors. Every block runs from its xschem schematic "
        f"except biquad 2, which runs from its extracted layout in every row (its [[cell]] layout key), although "
        f"signoff's own table calls these rows schematic. Its verdict was {verdict_line(filter_report)}. ``signoff run "
        f"signoff/{BIQUAD}.toml`` judges the drawn biquad 2 alone, from its extracted layout, and its verdict was "
        f"{verdict_line(biquad_report)}. Both reports are of signoff version {filter_report['version']}.",
        "",
    ]
    tree = "a clean work tree" if inputs.changed == 0 else (
        f"a work tree with {inputs.changed} uncommitted change{'s' if inputs.changed != 1 else ''}")
    sentence = f"The datasheet was written at commit {inputs.commit}, from {tree}."
    for name in (FILTER, BIQUAD):
        stale = inputs.stale[name]
        recorded = len({os.path.normpath(path) for path in inputs.reports[name]["inputs"]})
        if stale:
            listed = ", ".join(stale[:6]) + (f" and {len(stale) - 6} more" if len(stale) > 6 else "")
            sentence += (f" Of the {recorded} input files that the {name} run recorded, {len(stale)} "
                         f"{'is' if len(stale) == 1 else 'are'} missing from the work tree or differ from it "
                         f"({listed}).")
        elif recorded == 1:
            sentence += f" The one input file that the {name} run recorded matches the work tree."
        else:
            sentence += f" All {recorded} input files that the {name} run recorded match the work tree."
    return lines + [sentence, ""]


def corners_table(config):
    rows = []
    for name, entry in config.corners.items():
        passives = ", ".join(f"{key} {entry[key]}" for key in ("res", "cap", "hbt") if key in entry) or "typical"
        rows.append([name, entry["process"], f"{float(entry['vdd']):.1f} V", f"{fmt(entry['temp'])} C", passives])
    return list_table(["Corner", "MOS", "AVDD", "Temperature", "rppd, cap_cmim, HBT"], rows)


def model_section(inputs):
    summary = inputs.summary
    title = inputs.model_title
    lines = heading("Model", "~")
    lines += [
        f"The Verilog-A model and its records are described in *{title}*. The next table is read from the records "
        f"of ``make model-records`` in {shown(inputs.records, inputs.root)}, whose summary opens with the note "
        f"\"{inputs.records_note.rstrip('.')}\". Each figure is named as in the records. Most are the model's. Those "
        "marked transistors come from the model bench run that the model was fitted to (transistors, biquad 2 "
        "extracted), which is not the sign-off run above. SIM3 is the ratio of each tone to its third-order "
        "intermodulation product, so it falls as the tones grow.",
        "",
    ]
    rows = []
    for name, label, source in SUMMARY_LABELS:
        if not all(name in summary[corner] for corner in CORNERS):
            continue
        units = {summary[corner][name][1] for corner in CORNERS}
        if len(units) != 1:
            raise DatasheetError(f"summary records: {name} has the units {', '.join(sorted(units))}")
        rows.append([label, f"``{name}``"] + [fmt(summary[corner][name][0]) for corner in CORNERS]
                    + [units.pop(), source])
    sim3 = []
    for corner in CORNERS:
        value = interpolate_db(inputs.two_tone[corner], TWO_TONE_VPPD)
        sim3.append("outside the records" if value is None else fmt(value))
    rows.append([f"SIM3 with two tones of {fmt(TWO_TONE_VPPD)} Vppd each", "two-tone records"] + sim3
                + ["dB", "model"])
    lines += list_table(["Figure", "Name", *CORNERS, "Unit", "Source"], rows, widths=[28, 16, 8, 8, 8, 8, 24])

    lines += [
        "The model is fitted at each corner to transistor runs of the whole filter by the model bench of the "
        f"{FILTER} run (transistors, biquad 2 extracted), which then runs the model at the same codes. The next "
        "table sets the two side by side.",
        "",
    ]
    rows = []
    for corner in CORNERS:
        bench = inputs.model[corner]
        code = bench.shipped
        transistor, model = bench.fc[code], bench.model_fc[code]
        rows.append([f"fc at code {code} (MHz)", corner, fmt(transistor), fmt(model),
                     f"{100 * (model / transistor - 1):+.2f} %", f"{FILTER} run, model bench"])
    for corner in CORNERS:
        figures = inputs.model[corner].figures
        codes = ", ".join(map(str, sorted(inputs.model[corner].fc)))
        rows.append([f"fc, worst of codes {codes}", corner, "", "", f"{figures['fc_error_pct']:.2f} % apart",
                     f"{FILTER} run, model bench"])
    for corner in CORNERS:
        figures = inputs.model[corner].figures
        transistor, model = figures["noise_uvrms"], figures["model_noise_uvrms"]
        rows.append(["output noise, 1 kHz to 10 MHz (uVrms)", corner, fmt(transistor), fmt(model),
                     f"{100 * (model / transistor - 1):+.2f} %", f"{FILTER} run, model bench"])
    check = summary[TYPICAL]
    transistor, model = check["sim3_transistor_db"][0], check["sim3_model_db"][0]
    rows.append([f"SIM3 with two tones of {fmt(check['check_tone_vppd'][0])} Vppd each (dB)", TYPICAL,
                 fmt(transistor), fmt(model), f"{model - transistor:+.2f} dB", "model records"])
    lines += list_table(["Figure", "Corner", "Transistors", "Model", "Model less transistors", "Source"], rows,
                        widths=[30, 8, 12, 12, 14, 18])
    return lines


def electrical_section(inputs):
    config = inputs.configs[FILTER]
    nominal = {"temp": float(config.corners[TYPICAL]["temp"]), "vdd": float(config.corners[TYPICAL]["vdd"])}
    lines = heading("Electrical characteristics", "-")
    lines += run_paragraph(inputs)
    lines += ["Both runs use the corners below. Every row holds at each of them unless it names fewer.", ""]
    lines += corners_table(config)
    lines += [
        "Least and greatest are taken over the corners, conditions and mismatch samples of each row. Typical is "
        "the value at tt. A row run at several conditions at tt shows its range there, and a row over mismatch "
        "samples the median of its samples. A pending row is open on the list of open items below.",
        "",
    ]

    specification = [result for result in inputs.rows if not result.spec.own]
    own = [result for result in inputs.rows if result.spec.own]
    lines += heading("Rows of the specification", "~")
    lines += rows_table(specification, inputs.rows, nominal)
    lines += heading("Rows of our own", "~")
    lines += ["These rows hold the design to its own targets, which the specification does not name.", ""]
    lines += rows_table(own, inputs.rows, nominal)

    codes = ", ".join(f"{corner} {inputs.codes[corner]}" for corner in CORNERS)
    lines += heading("Response, distortion and noise", "~")
    lines += figure("response.png",
                    f"Differential gain of the whole filter at the shipped codes ({codes}), each at its corner's "
                    f"own supply and temperature. Transistors, biquad 2 extracted, from the AC sweeps of the model "
                    f"bench in the {FILTER} run.")
    lines += figure("thd_amplitude.png",
                    "THD of a 1 MHz tone against differential output amplitude. Lines: the model, from the model "
                    "records. Points: transistors, biquad 2 extracted, at 0.6 Vppd, from the thd row of the "
                    f"{FILTER} run. Dashed: the limit of -42 dB.")
    lines += figure("noise.png",
                    "Differential output noise density at the shipped codes. Solid: transistors, biquad 2 extracted. "
                    f"Dashed: the model. Both from the model bench of the {FILTER} run.")
    lines += model_section(inputs)
    return lines


def trim_section(inputs):
    lines = heading("Production trim", "-")
    lines += [
        "TRIM[4:0] sets the trim resistor string R_T of the master transconductor. Because the tuning loop "
        "makes Gm = 1/R_T, 1/fc is linear in the code, and one LSB moves fc by about "
        f"{fmt(100 * STEP, 2)} %. The tester trims every part at {fmt(TRIM_TEMP)} C and {fmt(TRIM_VDD)} V:",
        "",
        f"#. Program code {MID_CODE} and measure fc, the -3 dB frequency of the differential gain (fc16).",
        f"#. Compute the first code, {MID_CODE} + round((1 - fc16 / {TARGET_HZ / 1e6:.2f} MHz) / {STEP:g}), "
        "limited to 0 to 31.",
        "#. Measure fc at that code and at its two neighbours.",
        f"#. Keep the one of the three whose fc is nearest to {TARGET_HZ / 1e6:.2f} MHz, and program it.",
        "",
        "The last two steps absorb a real step that differs from the one in the formula, as long as the trim is "
        "monotonic around the first code.",
        "",
    ]

    example = inputs.trim["slow"] if "slow" in inputs.trim else next(iter(inputs.trim.values()))
    others = ", ".join(str(code) for code, _ in example.measured)
    lines += [
        "``make trim CORNER=ss`` runs these steps in ngspice on the whole filter at one process corner (tt, ss or "
        "ff, each with its rppd and cap_cmim corner) and prints each step as the tester logs it. The sign-off trim "
        f"bench runs the same steps at each corner. At the {example.corner} corner, for example, it measured "
        f"fc16 = {example.fc16 / 1e6:.3f} MHz, so the first code is {example.first}, and of codes {others} it kept "
        f"{example.code} at {example.fc / 1e6:.3f} MHz. Every other bench runs at the code that the trim finds at "
        "its corner, the shipped code.",
        "",
    ]
    rows = []
    for corner in CORNERS:
        steps = inputs.trim[corner]
        measured = ", ".join(f"{code}: {fc / 1e6:.3f}" for code, fc in steps.measured)
        rows.append([corner, f"{steps.fc16 / 1e6:.3f}", str(steps.first), measured, str(steps.code),
                     f"{steps.fc / 1e6:.3f}", str(inputs.codes[corner])])
    lines += list_table(["Corner", "fc16 (MHz)", "First code", "Codes measured, fc (MHz)", "Code kept",
                         "fc (MHz)", "Shipped code"], rows, widths=[8, 10, 8, 34, 8, 10, 10])
    lines += [f"The steps above are the trim bench's in the {FILTER} run (transistors, biquad 2 extracted, "
              f"{fmt(TRIM_TEMP)} C and {fmt(TRIM_VDD)} V).", ""]
    lines += figure("fc_code.png",
                    "fc against trim code, each corner at its own supply and temperature. Lines: the model, from "
                    "the model records. Points: transistors, biquad 2 extracted, from the model bench of the "
                    f"{FILTER} run. Dotted: {TARGET_HZ / 1e6:.2f} MHz.")
    return lines


def layout_section(inputs, doc):
    report = inputs.reports[BIQUAD]
    checks = report["checks"]
    figures = report["figures"]
    for name in ("biquad2.area_um2", "biquad2.wiring_fF"):
        if name not in figures:
            raise DatasheetError(f"{BIQUAD} report: no figure {name}")

    def item(check):
        try:
            entry = checks[check]
            # a caught fault's text goes on to list the devices, so only its first clause is kept
            texts = "; ".join(item["text"].split(": ")[0] if check == "faults" else item["text"]
                              for item in entry["items"])
            return f"{entry['status']}: {texts}" if texts else entry["status"]
        except (KeyError, TypeError):
            raise DatasheetError(f"{BIQUAD} report: no {check} check") from None

    q = [result for result in inputs.rows if result.config == BIQUAD]
    q_text = "; ".join(f"``{result.spec.name}`` {fmt(result.least)} to {fmt(result.greatest)} "
                       f"({limit_text(result.spec)}), {result.status}" for result in q)
    area = figures["biquad2.area_um2"]
    rows = [
        ["Area", f"{fmt(area, 5)} um² ({fmt(area / 1e6, 3)} mm²)"],
        ["Extracted wiring", f"{fmt(figures['biquad2.wiring_fF'], 4)} fF in total, capacitance only"],
        ["DRC (the kit's KLayout deck)", item("drc")],
        ["LVS", item("lvs")],
        ["Planted layout fault", item("faults")],
        ["Rows on the extracted netlist", q_text],
    ]
    picture = os.path.relpath(inputs.layout_picture.resolve(), Path(doc).resolve())
    lines = heading("Layout of biquad 2", "-")
    lines += [
        "Biquad 2 is the one block drawn so far. A Magic script places it from the kit's device generators: its "
        "four transconductors in a row with its two level shifters, and above them one array of unit cap_cmim "
        "that holds its four node capacitors. Each input pair is mirrored about the centre of its row, with "
        "dummies at both ends, and the capacitor array places the P and N units of each node about one centre, "
        "inside a ring of dummies. Every row of the zarvel run simulates biquad 2 from this extracted layout.",
        "",
    ]
    lines += figure(picture, "Biquad 2 as drawn, from ``make layout``.")
    lines += [f"The figures below are from the {BIQUAD} run ({verdict_line(report)}).", ""]
    lines += list_table(["Item", "Result"], rows, widths=[25, 75])
    return lines


def open_section(inputs):
    lines = heading("Open rows", "-")
    meanings = {"PASS": "every check passed", "OPEN": "everything that failed stands on the pending list",
                "FAIL": "checks failed that are not on the pending list"}
    sentences = []
    for name in (FILTER, BIQUAD):
        report = inputs.reports[name]
        text = f"The {name} run ended {verdict_line(report)}, so {meanings[report['verdict']]}."
        if report.get("not_run"):
            text += f" It did not run {', '.join(map(str, report['not_run']))}."
        sentences.append(text)
    lines += [" ".join(sentences) + " The items still open are below.", ""]

    rows = []
    for key, reason in inputs.pending.items():
        rows.append([f"``{key}``", "pending", reason])
    for result in inputs.rows:
        spec = result.spec
        if result.status == "missed" or (spec.stretch and result.status != "met"):
            where = max(result.values, key=lambda value: excess(value.value, spec))
            state = "stretch, missed" if spec.stretch else "missed"
            rows.append([f"``{spec.name}``", state, f"{fmt(where.value)} {spec.unit} at {where.where}, against "
                                                    f"{limit_text(spec)}"])
        for record in spec.out_of_reach:
            rows.append([f"``{spec.name}``", "out of reach", str(record)])
    for name in (FILTER, BIQUAD):
        for check, entry in inputs.reports[name]["checks"].items():
            if isinstance(entry, dict) and entry.get("status") not in ("pass", "n/a"):
                failing = [item["name"] for item in entry.get("items", []) if item.get("status") != "pass"]
                rows.append([f"{name} check ``{check}``", entry.get("status", "?"),
                             "items " + ", ".join(failing) if failing else ""])
    if rows:
        lines += list_table(["Item", "State", "Reason or figure"], rows, widths=[28, 14, 58])
    else:
        lines += ["Nothing is open.", ""]
    return lines


def render(inputs, doc):
    lines = [
        ".. Generated by make datasheet (python3 -m zarvel.datasheet) from the sign-off runs and the model's",
        "   records. Edit zarvel/datasheet.py and run make datasheet again, since edits here are lost.",
        "",
    ]
    lines += heading("zarvel anti-alias filter", "=")
    lines += ["*This datasheet is generated by* ``make datasheet``. *The runs and records it was read from are "
              "named under Electrical characteristics.*", ""]
    lines += heading("Design", "-")
    lines += design_section(inputs)
    lines += ports_section(inputs)
    lines += electrical_section(inputs)
    lines += trim_section(inputs)
    lines += layout_section(inputs, doc)
    lines += open_section(inputs)
    while lines and not lines[-1]:
        lines.pop()
    return "\n".join(lines) + "\n"


# entry

def write_atomic(path, data):
    path = Path(path)
    temporary = path.with_name(f".{path.name}.partial")
    if isinstance(data, str):
        temporary.write_text(data)
    else:
        temporary.write_bytes(data)
    os.replace(temporary, path)


def pictures(inputs):
    thd_limit = next(result.spec.maximum for result in inputs.rows
                     if result.config == FILTER and result.spec.name == "thd")
    model = inputs.model
    return {
        "response.png": plots.response({corner: (bench.shipped, *bench.response) for corner, bench in model.items()}),
        "fc_code.png": plots.fc_code(inputs.fc_codes, {corner: bench.fc for corner, bench in model.items()},
                                     TARGET_HZ / 1e6),
        "thd_amplitude.png": plots.thd_amplitude(inputs.thd, inputs.thd_points, THD_AMPLITUDE_VPPD, thd_limit),
        "noise.png": plots.noise({corner: bench.noise for corner, bench in model.items()},
                                 {corner: bench.model_noise for corner, bench in model.items()}),
    }


def build(root, run, records, signoff, doc, code_table=None):
    """Return {path: content} for the datasheet and its plots, with nothing written yet."""
    inputs = gather(root, run, records, signoff, code_table)
    doc = Path(doc)
    files = {doc / name: data for name, data in pictures(inputs).items()}
    files[doc / "datasheet.rst"] = render(inputs, doc)
    return files


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zarvel.datasheet",
                                     description="write doc/datasheet.rst and its plots from the last sign-off runs")
    parser.add_argument("--run", type=Path, default=Path("build/signoff"),
                        help="folder of the sign-off runs, holding zarvel/ and zarvel_biquad/ (default build/signoff)")
    parser.add_argument("--records", type=Path, default=Path("doc/records"),
                        help="folder of the model's records CSV files; the model records document is read from its "
                             "parent folder (default doc/records)")
    parser.add_argument("--signoff", type=Path, default=Path("signoff"),
                        help="folder of the sign-off configurations and pending list (default signoff)")
    parser.add_argument("--codes", type=Path, default=Path("bench/trim_codes.inc"),
                        help="table of the shipped trim codes (default bench/trim_codes.inc)")
    parser.add_argument("--doc", type=Path, default=Path("doc"), help="where to write the datasheet (default doc)")
    args = parser.parse_args(argv)

    root = Path.cwd()
    try:
        files = build(root, args.run, args.records, args.signoff, args.doc, args.codes)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        print("datasheet: nothing was written", file=sys.stderr)
        return 1

    args.doc.mkdir(parents=True, exist_ok=True)
    for path, data in files.items():
        write_atomic(path, data)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
