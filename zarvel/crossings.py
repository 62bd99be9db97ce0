"""The crossings table of doc/crossings.rst, from the values that make crossings leaves.

python3 -m zarvel.crossings OUT CONFIG VALUES... writes the document. CONFIG is the signoff configuration
whose rows the crossings ran (its include is read too), and each VALUES is a spec/values.csv of a
signoff sim on bench/crossings.toml. A row at FSEL = 1 is told apart by its fsel=1 condition.
"""

import csv
import math
import sys
import tomllib
from pathlib import Path

CROSSINGS = (
    ("slow", "ss", "3.0 V", "-40 C", "wcs"),
    ("fast_hot_low", "ff", "3.0 V", "85 C", "bcs"),
    ("slow_hot_low", "ss", "3.0 V", "85 C", "wcs"),
    ("fast_cold_high", "ff", "3.6 V", "-40 C", "bcs"),
    ("slow_mos_fast_passives", "ss", "3.3 V", "27 C", "bcs"),
    ("fast_mos_slow_passives", "ff", "3.3 V", "27 C", "wcs"),
    ("sf_cold_low", "sf", "3.0 V", "-40 C", "typ"),
    ("fs_hot_high", "fs", "3.6 V", "85 C", "typ"),
)
HEADER = ["row", "where", "value", "unit", "netlist"]

INTRO = """Corner crossings
================

This document is written by ``python3 -m zarvel.crossings`` from the runs of ``make crossings``, and is not edited by hand.

The sign-off corners move process, supply, temperature and passives together: tt, slow (ss, 3.0 V, -40 C, rppd and cap_cmim wcs) and fast (ff, 3.6 V, 85 C, bcs). A part can sit anywhere in between, so we also run the shortest bench of each block and the distortion bench once at the crossings of those ranges, outside CI, in both modes. The benches are operating (bias, CM loops, replica and tuning at DC), loops (stability), startup, fsel_settle (settling after FSEL changes), function (the whole filter's gain and alias rejection and the Q of each biquad) and thd. ``make crossings`` runs ``signoff sim`` on ``bench/crossings.toml``, which includes ``signoff/zarvel.toml`` and adds only corners (each with its own point in the benches' nodesets), so the cells, benches, rows and the extracted biquad 2 are exactly those of CI. It is kept out of ``signoff/`` because CI runs every configuration there.

Every bench runs at the code of ``bench/trim_codes.inc``, which is picked from the capacitor corner, as a trimmed part's code follows its passives. The crossings with typical passives run at the tt code.

"""


class CrossingsError(Exception):
    pass


def read_config(path):
    """Return {row: (minimum, maximum, unit, stretch)} of a configuration and its include.

    The include is found from the working directory, the project's root, as signoff finds it.
    """
    path = Path(path)
    rows = {}
    try:
        config = tomllib.loads(path.read_text())
        included = tomllib.loads(Path(config["include"]).read_text()) if "include" in config else {}
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise CrossingsError(f"{path}: {error}") from None
    for spec in included.get("spec", []) + config.get("spec", []):
        rows[spec["name"]] = (spec.get("min"), spec.get("max"), spec.get("unit", ""), spec.get("stretch", False))
    if not rows:
        raise CrossingsError(f"{path}: no rows")
    return rows


def read_values(paths):
    """Return {(row, crossing, fsel): value} from values.csv files; a row met twice at one place fails."""
    values = {}
    for path in paths:
        try:
            with open(path, newline="") as stream:
                lines = list(csv.reader(stream))
        except OSError as error:
            raise CrossingsError(f"{path}: {error}") from None
        if not lines or lines[0] != HEADER:
            raise CrossingsError(f"{path}: the first line must be {','.join(HEADER)}")
        for number, fields in enumerate(lines[1:], start=2):
            if len(fields) != len(HEADER):
                raise CrossingsError(f"{path}:{number}: expected {len(HEADER)} fields")
            row, where, text = fields[:3]
            words = where.split()
            if not words:
                raise CrossingsError(f"{path}:{number}: no corner")
            fsel = 0
            for word in words[1:]:
                key, _, setting = word.partition("=")
                if key != "fsel" or setting not in ("0", "1", "0.0", "1.0"):
                    raise CrossingsError(f"{path}:{number}: cannot read condition {word!r}")
                fsel = int(float(setting))
            try:
                value = float(text)
            except ValueError:
                raise CrossingsError(f"{path}:{number}: {text!r} is not a number") from None
            if not math.isfinite(value):
                raise CrossingsError(f"{path}:{number}: {text!r} is not a finite number")
            key = (row, words[0], fsel)
            if key in values:
                raise CrossingsError(f"{path}:{number}: a second value for {row} at {where}")
            values[key] = value
    return values


def limit_text(minimum, maximum, unit):
    if minimum is not None and maximum is not None:
        return f"{minimum:g} to {maximum:g} {unit}"
    if minimum is not None:
        return f"at least {minimum:g} {unit}"
    return f"at most {maximum:g} {unit}"


def cell(value, minimum, maximum):
    if value is None:
        return ""
    text = f"{value:.4g}"
    missed = (minimum is not None and value < minimum) or (maximum is not None and value > maximum)
    return f"{text} (missed)" if missed else text


def table(rows, values, fsel):
    """Return the list-table lines of one mode, a line of rows that ran at a crossing."""
    names = [name for name in rows if not rows[name][3]
             and any((name, crossing[0], fsel) in values for crossing in CROSSINGS)]
    if not names:
        raise CrossingsError(f"no values at FSEL = {fsel}")
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit"]
    lines += [f"     - {crossing[0]}" for crossing in CROSSINGS]
    for name in names:
        minimum, maximum, unit, _ = rows[name]
        lines += [f"   * - {name}", f"     - {limit_text(minimum, maximum, unit)}"]
        for crossing in CROSSINGS:
            text = cell(values.get((name, crossing[0], fsel)), minimum, maximum)
            lines.append(f"     - {text}" if text else "     -")
    return lines


def document(rows, values, runs):
    lines = [INTRO.rstrip(), "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Crossing", "     - MOS", "     - AVDD", "     - Temperature", "     - rppd and cap_cmim"]
    for name, mos, supply, temperature, passives in CROSSINGS:
        lines += [f"   * - {name}", f"     - {mos}", f"     - {supply}", f"     - {temperature}", f"     - {passives}"]
    lines += ["", "Results", "-------", "", runs, "",
              "A figure outside its row's limit is marked missed. Stretch rows are left out, and the AVDD current row of "
              "the specification holds at typical only, so it is listed here for reference.", "",
              "5 MHz mode (FSEL = 0)", "~~~~~~~~~~~~~~~~~~~~~", ""]
    lines += table(rows, values, 0)
    lines += ["", "1.25 MHz mode (FSEL = 1)", "~~~~~~~~~~~~~~~~~~~~~~~~", ""]
    lines += table(rows, values, 1)
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 4:
        print("usage: python3 -m zarvel.crossings OUT CONFIG RUNS VALUES...", file=sys.stderr)
        return 2
    out, config, runs, paths = argv[0], argv[1], argv[2], argv[3:]
    try:
        text = document(read_config(config), read_values(paths), runs)
    except CrossingsError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    Path(out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
