import shutil
import subprocess
from pathlib import Path

import pytest

from zarvel.measure import read_figures

CASES = Path(__file__).parent / "cases"


def run_ngspice(deck):
    # A missing ngspice must fail here, never skip, because the bench runs the same lines.
    ngspice = shutil.which("ngspice")
    assert ngspice is not None, "ngspice is not on PATH"
    result = subprocess.run([ngspice, "-b", deck], cwd=CASES, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout
    return result.stdout


def test_q_of_ideal_sections():
    figures = read_figures(run_ngspice("biquad_q_ideal.sp"))
    assert figures["q_biquad1"] == pytest.approx(0.5412, rel=2e-3)
    assert figures["q_biquad2"] == pytest.approx(1.3066, rel=2e-3)
    assert figures["f0_biquad1"] == pytest.approx(4.1e6, rel=2e-3)
    assert figures["f0_biquad2"] == pytest.approx(6.3e6, rel=2e-3)


def test_no_phase_crossing_gives_no_q():
    log = run_ngspice("biquad_q_first_order.sp")
    assert "peak_biquad1" in log and "failed" in log
    with pytest.raises(ValueError, match="q_biquad1"):
        read_figures(log)
