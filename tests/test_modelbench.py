import re
from pathlib import Path

import numpy as np
import pytest

from zarvel import modelbench
from zarvel.model import FIT_CODES, fc_of_code
from zarvel.ngspice import POWER_UP_MARK
from zarvel.trimbench import BenchError

ROOT = Path(__file__).resolve().parent.parent
INCLUDES = [Path("/run/header.spice"), Path("/run/cells.spice"), Path("/root/netlist/zarvel.sp"),
            Path("/root/bench/source.inc")]
ANALYSES = re.compile(r"^(op|ac|noise|tran|dc)\b", re.M)
BUTTERWORTH = [1.0, 2.613126, 3.414214, 2.613126, 1.0]
STEPS = (0.018, 0.035, 0.069, 0.138, 0.267)


def test_codes_hold_the_fit_the_check_and_the_shipped_code_once():
    codes = modelbench.transistor_codes(27)
    assert codes[:len(FIT_CODES)] == list(FIT_CODES)
    assert {15, 31, 27} <= set(codes)
    assert len(codes) == len(set(codes))
    assert modelbench.transistor_codes(17).count(17) == 1


@pytest.mark.parametrize("deck", [modelbench.response_deck, modelbench.supply_deck, modelbench.noise_deck])
def test_every_filter_deck_holds_one_analysis(deck):
    text = deck(INCLUDES, 4)

    # Newton's op, then the deck's own analysis, with a reset only where a power-up takes over
    assert [match.group(1) for match in ANALYSES.finditer(text)][0] == "op"
    assert len(ANALYSES.findall(text)) == 2
    lines = [line.strip() for line in text.splitlines()]
    assert lines.count("reset") == 1
    assert lines[lines.index("reset") - 1] == f"echo {POWER_UP_MARK}"
    assert ".param trim_code=4" in text
    assert "alterparam" not in text
    for path in INCLUDES:
        assert f".include {path}" in text


class StandIn:
    """Answers the model bench's decks from a known fc law, as ngspice would write them."""

    def __init__(self, fc_mid=5e6, steps=STEPS, model_scale=1.0, c3=-0.1, temp=27.0, vdd=3.3, fail=None, fsel=0):
        self.fc_mid = fc_mid
        self.fsel = fsel
        self.steps = steps
        self.model_scale = model_scale
        self.c3 = c3
        self.temp = temp
        self.vdd = vdd
        self.fail = fail

    def response(self, folder, name, fc):
        freq = np.logspace(5, 8, 301)
        gain = 0.98 / np.polyval(BUTTERWORTH, 1j * freq / fc)
        rows = [f"{f:.8e} {g.real:.8e} {g.imag:.8e}" for f, g in zip(freq, gain)]
        (folder / name).write_text("\n".join(rows) + "\n")

    def __call__(self, deck):
        text = deck.read_text()
        folder = deck.parent
        log = [f"Doing analysis at TEMP = {self.temp:f} and TNOM = 27.000000"]
        if self.fail == deck.stem:
            return 1, "\n".join(log)
        code = re.search(r"^\.param trim_code=(\d+)", text, re.M)
        if deck.stem.startswith("filter_code"):
            self.response(folder, f"{deck.stem}.txt", fc_of_code(int(code.group(1)), self.fc_mid, self.steps))
        elif deck.stem == "supply":
            log += ["supply_gain = 1.0e-4", f"supply_{code.group(1)} = {self.vdd}", f"pins_{code.group(1)} = {code.group(1)}",
                    f"fsel_{code.group(1)} = {self.fsel}", "vtune_volts = 2.3", "vcmc_volts = 0.95", "supply_amps = 1.76e-3"]
        elif deck.stem == "noise":
            log += ["noise_uvrms = 243.0"]
            freq = np.logspace(3, 7, 81)
            density = 80e-9 * np.sqrt(1 + 3e4 / freq) / np.abs(np.polyval(BUTTERWORTH, 1j * freq / 5e6))
            (folder / "filter_noise.txt").write_text("".join(f"{f:.8e} {d:.8e}\n" for f, d in zip(freq, density)))
        elif deck.stem == "sweep":
            vd = np.arange(-0.4, 0.4001, 0.01)
            current = 1e-4 * (vd + self.c3 * vd ** 3)
            (folder / "sweep.txt").write_text("".join(f"{v:.8e} {i:.8e}\n" for v, i in zip(vd, current)))
        elif deck.stem == "model":
            assert "pre_osdi" in text and ".model zarvel_fit zarvel" in text
            codes = [int(code.group(1))] + [int(c) for c in re.findall(r"^alterparam trim_code=(\d+)", text, re.M)]
            for name in re.findall(r"^wrdata (model_code\d+\.txt) gain$", text, re.M):
                value = int(re.search(r"\d+", name).group())
                self.response(folder, name, fc_of_code(value, self.fc_mid, self.steps) * self.model_scale)
            freq = np.logspace(3, 7, 81)
            (folder / "model_noise.txt").write_text("".join(f"{f:.8e} 8.0e-08\n" for f in freq))
            assert codes
        return 0, "\n".join(log)


@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n.temp 27\n.param vdd=3.3\n")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setattr(modelbench, "compile_model", lambda root, folder: folder / "zarvel.osdi")
    return tmp_path


def printed(capsys):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M)}


def test_a_model_that_matches_gives_no_error(signoff_run, capsys):
    modelbench.bench(ROOT, StandIn())
    figures = printed(capsys)
    assert figures["fc_error_pct"] == pytest.approx(0.0, abs=0.02)
    assert figures["fc_mid_mhz"] == pytest.approx(5.0, rel=2e-4)
    assert figures["step3_pct"] == pytest.approx(13.8, abs=0.03)
    assert figures["c3_per_v2"] == pytest.approx(-0.1, rel=1e-3)
    assert figures["supply_gain_db"] == pytest.approx(-80.0, abs=0.01)


def test_a_model_two_percent_high_is_seen(signoff_run, capsys):
    modelbench.bench(ROOT, StandIn(model_scale=1.02))
    assert printed(capsys)["fc_error_pct"] == pytest.approx(2.0, abs=0.05)


def test_exchanged_bits_show_in_the_dnl(signoff_run, capsys):
    modelbench.bench(ROOT, StandIn(steps=(0.018, 0.069, 0.035, 0.138, 0.267)))
    assert printed(capsys)["trim_dnl_lsb"] < -3


@pytest.mark.parametrize("stem", ["filter_code31", "noise", "sweep", "model"])
def test_a_failed_run_fails_the_bench(signoff_run, stem):
    with pytest.raises(BenchError, match="exited with 1"):
        modelbench.bench(ROOT, StandIn(fail=stem))


def test_a_run_at_the_wrong_temperature_fails(signoff_run):
    with pytest.raises(BenchError, match="expected 27"):
        modelbench.bench(ROOT, StandIn(temp=85.0))


def test_a_missing_print_fails(signoff_run, monkeypatch):
    standin = StandIn()
    original = standin.__call__

    def without_noise(deck):
        code, log = original(deck)
        return code, log.replace("noise_uvrms = 243.0", "")

    with pytest.raises(BenchError, match="noise_uvrms"):
        modelbench.bench(ROOT, without_noise)


def test_supply_deck_reads_the_sweeps_operating_point():
    lines = modelbench.supply_deck(INCLUDES, 27).splitlines()
    assert ".options keepopinfo" in lines
    sweep = lines.index("ac lin 1 1meg 1meg")
    assert lines[sweep + 3] == "setplot previous"
    assert lines.index("print supply_27 pins_27 fsel_27") > sweep + 3
    assert lines.index("print vtune_volts vcmc_volts supply_amps") > sweep + 3


def test_a_run_at_the_wrong_fsel_fails(signoff_run):
    with pytest.raises(BenchError, match="FSEL read 1"):
        modelbench.bench(ROOT, StandIn(fsel=1))


@pytest.mark.parametrize("fsel, error, message", [
    ("1", BenchError, "FSEL = 0 only"),
    ("1.0", BenchError, "FSEL = 0 only"),
    ("low", ValueError, "SIGNOFF_FSEL"),
])
def test_the_model_bench_runs_at_fsel_0_only(signoff_run, monkeypatch, fsel, error, message):
    monkeypatch.setenv("SIGNOFF_FSEL", fsel)
    with pytest.raises(error, match=message):
        modelbench.bench(ROOT, StandIn())
    assert not list(signoff_run.glob("*.sp"))
