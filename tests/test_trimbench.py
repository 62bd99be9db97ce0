import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from standin import StandInSimulator
from zarvel import trimbench
from zarvel.ngspice import OP_ABORTED, OP_FAILED, POWER_UP_MARK, operating_point_lines
from zarvel.trim import TRIM_TEMP, TRIM_VDD
from zarvel.trimbench import (BenchError, TRIM_POINT, check_log, deck_text, main, read_code_table, table_code,
                              standalone_header)

CASES = Path(__file__).parent / "cases"
INCLUDES = [Path("/run/header.spice"), Path("/run/cells.spice"), Path("/root/netlist/zarvel.sp"),
            Path("/root/bench/source.inc")]

# fourth-order Butterworth denominator, s normalised to the corner
BUTTERWORTH = [1.0, 2.613126, 3.414214, 2.613126, 1.0]


class StandInNgspice:
    """Stand-in for run_ngspice: reads the deck as ngspice would and answers from a StandInSimulator."""

    def __init__(self, simulator, returncode=0, temp_offset=0.0, supply_offset=0.0, write_data=True,
                 passband=1.0, corner_scale=1.0, fsel_offset=0.0, fsel_reading=True):
        self.simulator = simulator
        self.fsel_offset = fsel_offset
        self.fsel_reading = fsel_reading
        self.returncode = returncode
        self.temp_offset = temp_offset
        self.supply_offset = supply_offset
        self.write_data = write_data
        self.passband = passband
        self.corner_scale = corner_scale
        self.decks = []

    def __call__(self, deck):
        text = deck.read_text()
        self.decks.append(deck.name)

        # the last .temp, .param vdd and .param fsel win, header first, and FSEL is 0 where nothing sets it
        header = Path(re.search(r"^\.include (\S+)", text, re.M).group(1)).read_text()
        temp = float(re.findall(r"^\.temp (\S+)", header + text, re.M)[-1])
        vdd = float(re.findall(r"^\.param vdd=(\S+)", header + text, re.M)[-1])
        fsel = int(float((["0"] + re.findall(r"^\.param fsel=(\S+)", header + text, re.M))[-1]))

        codes = [int(re.findall(r"^\.param trim_code=(\d+)", text, re.M)[-1])]
        codes += [int(code) for code in re.findall(r"^alterparam trim_code=(\d+)", text, re.M)]
        files = re.findall(r"^wrdata (\S+) gain$", text, re.M)
        assert len(files) == len(codes)

        log = ["Circuit: " + text.splitlines()[0]]
        for code, name in zip(codes, files):
            fc = self.simulator(code, temp, vdd, fsel) * self.corner_scale
            analysis = f"Doing analysis at TEMP = {temp + self.temp_offset:f} and TNOM = 27.000000"
            log += [analysis, f"supply_{code} = {vdd + self.supply_offset:e}", f"pins_{code} = {float(code):e}"]
            if self.fsel_reading:
                log.append(f"fsel_{code} = {fsel + self.fsel_offset:e}")
            log += [analysis, "No. of Data Rows : 121"]
            if self.write_data:
                freq = np.logspace(5, 8, 121)
                gain = self.passband / np.polyval(BUTTERWORTH, 1j * freq / fc)
                rows = [f"{f:.8e} {g.real:.8e} {g.imag:.8e}" for f, g in zip(freq, gain)]
                (deck.parent / name).write_text("\n".join(rows) + "\n")
        return self.returncode, "\n".join(log) + "\n"


# f3db reads up to 0.17 % low on a Butterworth corner sampled at 40 points a decade
RELATIVE = 2.5e-3


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


@pytest.fixture
def project(tmp_path, monkeypatch):
    root = tmp_path / "project"
    (root / "bench").mkdir(parents=True)
    shutil.copy(CASES / "trim_codes.inc", root / "bench" / "trim_codes.inc")
    shutil.copy(CASES / "nodeset" / "nodeset.toml", root / "bench" / "nodeset.toml")
    monkeypatch.chdir(root)
    return root


@pytest.fixture
def condition(tmp_path, monkeypatch):
    """Signoff's environment for the slow corner at -40 C and 3.0 V, with FSEL set as signoff sets it when given."""
    monkeypatch.delenv("SIGNOFF_FSEL", raising=False)

    def set_condition(corner="slow", temp=-40, vdd=3.0, fsel=None):
        folder = tmp_path / f"run_{corner}_{temp}_{vdd}_{fsel}"
        folder.mkdir()
        header = folder / "header.spice"
        text = f"* {corner} temp={temp} vdd={vdd}\n.temp {temp}\n.param vdd={vdd}\n"
        if fsel is not None:
            text += f".param fsel={fsel}\n"
            monkeypatch.setenv("SIGNOFF_FSEL", str(fsel))
        header.write_text(text)
        netlist = folder / "cells.spice"
        netlist.write_text("* cells\n")
        for name, value in [("HEADER", header), ("NETLIST", netlist), ("DIR", folder), ("CORNER", corner),
                            ("TEMP", temp), ("VDD", vdd), ("PROCESS", "ss")]:
            monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
        return folder
    return set_condition


# decks

def test_deck_includes_and_code():
    text = deck_text("trim_16", INCLUDES, [16], pinned=True)
    lines = text.splitlines()
    assert lines[0].startswith("*")
    assert lines[1:5] == [f".include {path}" for path in INCLUDES]
    assert ".param trim_code=16" in lines
    assert "wrdata trim_16_code16.txt gain" in lines
    assert "set num_threads=1" in lines


def test_trim_deck_pins_trim_point():
    lines = deck_text("trim_16", INCLUDES, [16], pinned=True).splitlines()
    assert ".temp 27" in lines
    assert ".param vdd=3.3" in lines

    # the overrides come after every include, so they win over the header
    last_include = max(index for index, line in enumerate(lines) if line.startswith(".include"))
    assert lines.index(".temp 27") > last_include
    assert lines.index(".param vdd=3.3") > last_include


def test_held_deck_keeps_header():
    text = deck_text("held_25", INCLUDES, [25], pinned=False)
    assert not re.search(r"^\.temp", text, re.M)
    assert not re.search(r"^\.param vdd", text, re.M)
    assert ".param trim_code=25" in text.splitlines()


@pytest.mark.parametrize("pinned, fsel", [(True, 0), (False, 1), (True, 1)])
def test_every_deck_sets_fsel_after_the_surroundings(pinned, fsel):
    lines = deck_text("held_25", INCLUDES, [25], pinned, fsel).splitlines()
    last_include = max(index for index, line in enumerate(lines) if line.startswith(".include"))
    settings = [index for index, line in enumerate(lines) if line.startswith(".param fsel=")]
    assert [lines[index] for index in settings] == [f".param fsel={fsel}"]
    assert settings[0] > last_include
    assert f"FSEL = {fsel}" in lines[0]
    assert "let fsel_25 = v(fsel) / v(avdd)" in lines


def test_deck_runs_several_codes():
    lines = deck_text("trim_26_25_27", INCLUDES, [26, 25, 27], pinned=True).splitlines()
    assert ".param trim_code=26" in lines
    assert [line for line in lines if line.startswith("alterparam")] == ["alterparam trim_code=25",
                                                                        "alterparam trim_code=27"]
    assert lines.count("reset") == 2
    assert lines.count("ac dec 40 100k 100meg") == 3
    for code in (26, 25, 27):
        assert f"wrdata trim_26_25_27_code{code}.txt gain" in lines
        assert f"print supply_{code} pins_{code} fsel_{code}" in lines


def test_pins_are_read_from_the_sweeps_own_operating_point():
    lines = deck_text("trim_26_25", INCLUDES, [26, 25], pinned=True).splitlines()
    assert ".options keepopinfo" in lines

    # Newton with its power-up behind it for the first code, and again after the code's reset
    search = operating_point_lines("10n", trimbench.POWER_UP)
    first = lines.index(search[0])
    assert lines[first:first + len(search)] == search
    assert first < lines.index("ac dec 40 100k 100meg")
    change = lines.index("alterparam trim_code=25")
    assert lines[change:change + 2 + len(search)] == ["alterparam trim_code=25", "reset", *search]
    assert lines.count("op") == 2

    # each code: its sweep, then its operating point plot and the readings
    for code in (26, 25):
        sweep = lines.index(f"wrdata trim_26_25_code{code}.txt gain")
        assert lines[sweep + 1] == "setplot previous"
        assert lines[sweep + 2] == f"let supply_{code} = v(avdd)"


@pytest.mark.parametrize("code", [-1, 32, 16.0])
def test_bench_refuses_code(tmp_path, code):
    bench = trimbench.Bench(tmp_path, INCLUDES, TRIM_POINT, runner=StandInNgspice(None))
    with pytest.raises(BenchError, match="cannot be programmed"):
        bench(code, TRIM_TEMP, TRIM_VDD)


def test_bench_refuses_point_without_header(tmp_path):
    bench = trimbench.Bench(tmp_path, INCLUDES, (85.0, 3.6), runner=StandInNgspice(None))
    with pytest.raises(BenchError, match="no header"):
        bench(16, -40.0, 3.0)


# log checks

def test_log_at_27_accepted():
    check_log((CASES / "trim_log_27.log").read_text(), 27.0)


def test_log_at_85_accepted_for_85():
    check_log((CASES / "trim_log_85.log").read_text(), 85.0)


def test_log_at_other_temperature_rejected():
    with pytest.raises(BenchError, match="85"):
        check_log((CASES / "trim_log_85.log").read_text(), 27.0)


def test_log_without_temperature_rejected():
    with pytest.raises(BenchError, match="TEMP"):
        check_log((CASES / "trim_log_no_temp.log").read_text(), 27.0)


def test_log_with_error_rejected():
    with pytest.raises(BenchError, match="divide"):
        check_log((CASES / "trim_log_error.log").read_bytes().decode(), 27.0)


def test_failed_newton_with_its_power_up_accepted():
    text = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            f"{OP_FAILED}\n{OP_ABORTED}\n{POWER_UP_MARK}\nNote: Transient op started\n"
            "Note: Transient op finished successfully\n")
    check_log(text, 27.0)


def test_two_failed_newtons_with_one_power_up_rejected():
    text = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            f"{OP_FAILED}\n{OP_ABORTED}\n{POWER_UP_MARK}\n{OP_FAILED}\n{OP_ABORTED}\n")
    with pytest.raises(BenchError):
        check_log(text, 27.0)


def test_failed_newton_without_power_up_rejected():
    text = f"Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n{OP_FAILED}\n"
    with pytest.raises(BenchError, match="operating point"):
        check_log(text, 27.0)


def test_failed_power_up_after_newton_rejected():
    # the power-up fails as well, so its analysis prints a second failure for one mark
    text = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            f"{OP_FAILED}\n{POWER_UP_MARK}\nError: Transient op failed, timestep too small\n{OP_FAILED}\n")
    with pytest.raises(BenchError, match="ngspice reports"):
        check_log(text, 27.0)


def test_error_after_carriage_return_rejected():
    text = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            " Reference value :  0.00000e+00\rError: Transient op failed, timestep too small\n")
    with pytest.raises(BenchError, match="timestep"):
        check_log(text, 27.0)


# code table

def test_table_read():
    table = read_code_table(CASES / "trim_codes.inc")
    assert table == {"tt": 15, "slow": 27, "fast": 3}
    assert table_code(table, "slow") == 27


@pytest.mark.parametrize("name", [
    "trim_codes_garbled.inc",
    "trim_codes_out_of_range.inc",
    "trim_codes_short.inc",
    "missing.inc",
])
def test_table_rejected(name):
    with pytest.raises(BenchError):
        read_code_table(CASES / name)


def test_table_unknown_corner():
    table = read_code_table(CASES / "trim_codes.inc")
    with pytest.raises(BenchError, match="nokit"):
        table_code(table, "nokit")


# signoff entry

def test_main_end_to_end(project, condition, capsys):
    folder = condition()
    simulator = StandInSimulator(fc16=4.13e6, step=0.022, tempco=-1.5e-3, supply_coefficient=0.02)
    runner = StandInNgspice(simulator)

    assert main([], runner=runner) == 0
    printed = figures(capsys.readouterr().out)

    # same procedure and answer as the trim's own test: first code 26, lands on 25
    assert runner.decks == ["trim_16.sp", "trim_26_25_27.sp", "held_25_26_27.sp"]
    assert simulator.runs == [(16, TRIM_TEMP, TRIM_VDD, 0), (26, TRIM_TEMP, TRIM_VDD, 0), (25, TRIM_TEMP, TRIM_VDD, 0),
                              (27, TRIM_TEMP, TRIM_VDD, 0), (25, -40.0, 3.0, 0), (26, -40.0, 3.0, 0),
                              (27, -40.0, 3.0, 0)]
    assert printed["code"] == 25
    assert "fc_held_fsel_mhz" not in printed and "fc_trimmed_fsel_mhz" not in printed
    assert printed["fc_trimmed_mhz"] == pytest.approx(simulator.law(25) / 1e6, rel=RELATIVE)
    assert printed["fc_held_mhz"] == pytest.approx(simulator.law(25, -40.0, 3.0) / 1e6, rel=RELATIVE)
    assert printed["fc16_mhz"] == pytest.approx(4.13, rel=RELATIVE)
    assert printed["code_table_error"] == 2

    held = (folder / "held_25_26_27.sp").read_text()
    assert not re.search(r"^\.temp", held, re.M)
    assert (folder / "trim_26_25_27.log").is_file()

    # Newton starts from the slow corner's point at 27 C and 3.3 V, and from the corner's own when held
    for deck in ("trim_16.sp", "trim_26_25_27.sp"):
        assert re.findall(r"^\.param nodeset_corner=(\S+)", (folder / deck).read_text(), re.M) == ["11"]
    assert "nodeset_corner" not in held


def test_main_at_trim_point_reuses_trim_run(project, condition, capsys):
    condition(corner="tt", temp=27, vdd=3.3)
    simulator = StandInSimulator(fc16=5.16e6, step=0.018)
    runner = StandInNgspice(simulator)

    assert main([], runner=runner) == 0
    printed = figures(capsys.readouterr().out)

    assert runner.decks == ["trim_16.sp", "trim_14_13_15.sp"]
    assert printed["fc_held_mhz"] == printed["fc_trimmed_mhz"]
    assert printed["code"] == 14
    assert printed["code_table_error"] == 1


def test_main_clamps_at_bottom_code(project, condition, capsys):
    condition()
    runner = StandInNgspice(StandInSimulator(fc16=4.13e6, step=0.022), corner_scale=2.0)
    assert main([], runner=runner) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["fc16_mhz"] == pytest.approx(8.26, rel=RELATIVE)
    assert printed["code"] == 0


def test_main_at_fsel_1_trims_at_fsel_0(project, condition, capsys):
    folder = condition(corner="tt", temp=27, vdd=3.3, fsel="1.0")
    simulator = StandInSimulator(fc16=5.16e6, step=0.018, mode_error=0.012)
    runner = StandInNgspice(simulator)

    assert main([], runner=runner) == 0
    printed = figures(capsys.readouterr().out)

    # the header's FSEL = 1 reaches the held deck only
    assert runner.decks == ["trim_16.sp", "trim_14_13_15.sp", "held_fsel_14_15_16.sp"]
    assert simulator.runs == [(16, TRIM_TEMP, TRIM_VDD, 0), (14, TRIM_TEMP, TRIM_VDD, 0), (13, TRIM_TEMP, TRIM_VDD, 0),
                              (15, TRIM_TEMP, TRIM_VDD, 0), (14, TRIM_TEMP, TRIM_VDD, 1), (15, TRIM_TEMP, TRIM_VDD, 1),
                              (16, TRIM_TEMP, TRIM_VDD, 1)]
    assert printed["code"] == 14
    assert printed["fc_trimmed_mhz"] == pytest.approx(simulator.law(14) / 1e6, rel=RELATIVE)
    assert printed["fc_trimmed_fsel_mhz"] == pytest.approx(simulator.law(14) * 1.012 / 4e6, rel=RELATIVE)
    assert printed["fc_held_fsel_mhz"] == printed["fc_trimmed_fsel_mhz"]
    assert "fc_held_mhz" not in printed

    for name, code in (("trim_16", 16), ("trim_14_13_15", 14)):
        assert "FSEL = 0" in (folder / f"{name}.sp").read_text().splitlines()[0]
        assert f"fsel_{code} = 0.0" in (folder / f"{name}.log").read_text()
    assert ".param fsel=1" in (folder / "held_fsel_14_15_16.sp").read_text().splitlines()
    assert "fsel_14 = 1.0" in (folder / "held_fsel_14_15_16.log").read_text()


def test_main_at_fsel_1_holds_at_the_condition(project, condition, capsys):
    condition(fsel="1")
    simulator = StandInSimulator(fc16=4.13e6, step=0.022, tempco=-1.5e-3, supply_coefficient=0.02)
    runner = StandInNgspice(simulator)

    assert main([], runner=runner) == 0
    printed = figures(capsys.readouterr().out)

    assert runner.decks == ["trim_16.sp", "trim_26_25_27.sp", "held_fsel_25_26_27.sp"]
    assert simulator.runs[-3:] == [(25, -40.0, 3.0, 1), (26, -40.0, 3.0, 1), (27, -40.0, 3.0, 1)]
    assert all(run[1:] == (TRIM_TEMP, TRIM_VDD, 0) for run in simulator.runs[:-3])
    assert printed["fc_held_fsel_mhz"] == pytest.approx(simulator.law(25, -40.0, 3.0, 1) / 1e6, rel=RELATIVE)
    assert printed["fc_trimmed_mhz"] == pytest.approx(simulator.law(25) / 1e6, rel=RELATIVE)
    assert "fc_trimmed_fsel_mhz" not in printed and "fc_held_mhz" not in printed


class Ceiling(StandInSimulator):
    """The stand-in's law up to knee; above it each code adds only 0.2 %, as VTUNE nears its ceiling."""

    def __init__(self, knee, **law):
        super().__init__(**law)
        self.knee = knee

    def law(self, code, temp=TRIM_TEMP, vdd=TRIM_VDD, fsel=0):
        return super().law(min(code, self.knee), temp, vdd, fsel) * 1.002 ** max(code - self.knee, 0)


@pytest.mark.parametrize("simulator, steps", [
    # 1/fc linear in the code, so the second step is the larger: 0.802 to 0.780 to 0.758
    (StandInSimulator(fc16=4.13e6, step=0.022), (0.802 / 0.780 - 1, 0.780 / 0.758 - 1)),
    (Ceiling(26, fc16=4.13e6, step=0.022), (0.802 / 0.780 - 1, 0.002)),
])
def test_main_prints_the_smaller_tuning_step(project, condition, capsys, simulator, steps):
    condition(temp=85, vdd=3.0, fsel="1")
    assert main([], runner=StandInNgspice(simulator)) == 0
    printed = figures(capsys.readouterr().out)

    assert printed["code"] == 25
    assert printed["tuning_step_pct"] == pytest.approx(100 * min(steps), abs=0.05)


@pytest.mark.parametrize("fsel", ["2", "0.5", "one", "", "nan"])
def test_main_fails_on_garbled_fsel(project, condition, capsys, fsel):
    condition(fsel=fsel)
    runner = StandInNgspice(StandInSimulator(fc16=4.13e6, step=0.022))

    assert main([], runner=runner) == 1
    captured = capsys.readouterr()
    assert "SIGNOFF_FSEL" in captured.err
    assert captured.out == ""
    assert runner.decks == []


@pytest.mark.parametrize("fault, message", [
    (dict(returncode=1), "exited with 1"),
    (dict(write_data=False), "wrote no"),
    (dict(temp_offset=10.0), "analysis ran at"),
    (dict(supply_offset=-3.3), "AVDD was"),
    (dict(passband=1e-20), "not working"),
    (dict(fsel_offset=1.0), "FSEL read 1"),
    (dict(fsel_reading=False), "no FSEL reading"),
])
def test_main_fails_on_bad_run(project, condition, capsys, fault, message):
    condition()
    runner = StandInNgspice(StandInSimulator(fc16=4.13e6, step=0.022), **fault)
    assert main([], runner=runner) == 1
    captured = capsys.readouterr()
    assert message in captured.err
    assert "fc_trimmed_mhz" not in captured.out


def test_main_fails_without_corner(project, condition, capsys):
    condition()
    runner = StandInNgspice(StandInSimulator(fc16=4.13e6, step=0.022))

    # a sweep that never falls 3 dB
    runner.corner_scale = 1e3
    assert main([], runner=runner) == 1
    assert "3 dB" in capsys.readouterr().err


@pytest.mark.parametrize("table, corner", [
    ("trim_codes_garbled.inc", "slow"),
    ("trim_codes_short.inc", "fast"),
    ("trim_codes.inc", "nokit"),
])
def test_main_fails_on_table(project, condition, capsys, table, corner):
    shutil.copy(CASES / table, project / "bench" / "trim_codes.inc")
    condition(corner=corner)
    runner = StandInNgspice(StandInSimulator(fc16=4.13e6, step=0.022))

    assert main([], runner=runner) == 1
    assert capsys.readouterr().err.startswith("trimbench: ")
    assert runner.decks == []


def test_main_needs_signoff(project, monkeypatch, capsys):
    for name in ("CORNER", "HEADER", "NETLIST", "DIR", "TEMP", "VDD"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert main([], runner=StandInNgspice(StandInSimulator(fc16=4.13e6, step=0.022))) == 1
    assert "is not set" in capsys.readouterr().err


# tester entry

@pytest.fixture
def netlists(project, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    folder = project / "build" / "netlist"
    folder.mkdir(parents=True)
    for cell in trimbench.CELLS:
        (folder / f"{cell}.spice").write_text(f".subckt {cell}\n.ends {cell}\n")
    return folder


@pytest.mark.parametrize("process, corner", [("tt", "typ"), ("ss", "wcs"), ("ff", "bcs")])
def test_standalone_header(process, corner):
    lines = standalone_header(process, "/pdk").splitlines()
    models = "/pdk/ihp-sg13g2/libs.tech/ngspice/models"
    assert f".lib {models}/cornerMOShv.lib mos_{process}" in lines
    assert f".lib {models}/cornerRES.lib res_{corner}" in lines
    assert f".lib {models}/cornerCAP.lib cap_{corner}" in lines
    assert ".temp 27" in lines
    assert ".param vdd=3.3" in lines
    assert ".option method=gear reltol=1e-4" in lines


def test_tester_prints_steps(project, netlists, tmp_path, capsys):
    simulator = StandInSimulator(fc16=4.13e6, step=0.022)
    runner = StandInNgspice(simulator)
    folder = tmp_path / "tester"

    assert main(["--tester", "--process", "ss", "--dir", str(folder)], runner=runner) == 0
    lines = capsys.readouterr().out.splitlines()

    assert lines[0] == "process ss, 27 C, 3.3 V, trimmed at FSEL = 0"
    steps = [re.sub(r"\d+\.\d+ MHz", "MHz", line) for line in lines[1:]]
    assert steps == ["fc at code 16: MHz", "computed code: 26", "code 26: fc = MHz", "code 25: fc = MHz",
                     "code 27: fc = MHz", "code = 25", "FSEL = 0: fc = MHz", "FSEL = 1: fc = MHz"]
    expected = [(16, 0), None, (26, 0), (25, 0), (27, 0), None, (25, 0), (25, 1)]
    for line, point in zip(lines[1:], expected):
        if point is not None:
            value = float(re.search(r"(\d+\.\d+) MHz", line).group(1))
            assert value == pytest.approx(simulator.law(point[0], fsel=point[1]) / 1e6, rel=RELATIVE)

    # the trim at FSEL = 0, then the chosen code once more at FSEL = 1
    assert simulator.runs[:-1] == [(code, *TRIM_POINT) for code in (16, 26, 25, 27)]
    assert simulator.runs[-1] == (25, TRIM_TEMP, TRIM_VDD, 1)
    assert runner.decks[-1] == "held_fsel_25.sp"

    deck = (folder / "trim_16.sp").read_text()
    assert f".include {folder / 'header.spice'}" in deck
    for cell in trimbench.CELLS:
        assert f".include {netlists / (cell + '.spice')}" in deck
    assert "mos_ss" in (folder / "header.spice").read_text()


def test_tester_needs_netlists(project, netlists, tmp_path, capsys):
    (netlists / "trim_string.spice").unlink()
    runner = StandInNgspice(StandInSimulator(fc16=4.13e6, step=0.022))

    assert main(["--tester", "--process", "tt", "--dir", str(tmp_path / "tester")], runner=runner) == 1
    error = capsys.readouterr().err
    assert "build/netlist/trim_string.spice" in error
    assert "make netlist" in error
    assert runner.decks == []


def test_tester_needs_process(capsys):
    with pytest.raises(SystemExit):
        main(["--tester"])
    with pytest.raises(SystemExit):
        main(["--tester", "--process", "sf"])
