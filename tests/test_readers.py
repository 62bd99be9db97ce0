import math
from pathlib import Path

import numpy as np
import pytest

from zarvel.measure import read_figures, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_wrdata_complex_vector():
    freq, real, imag = read_wrdata(CASES / "lpf_ac.wrdata", 3)
    assert freq.size == real.size == imag.size == 10
    assert freq[0] == 1e3 and freq[-1] == 2e7
    assert real[0] == pytest.approx(0.9999999)
    assert imag[0] == pytest.approx(-5.226252e-4)

    # the 5 MHz row sits on the corner of the fourth-order response
    corner = np.abs(real + 1j * imag)[freq == 5e6]
    assert corner == pytest.approx([1.0 / math.sqrt(2.0)], rel=1e-6)


def test_wrdata_two_real_vectors():
    time_p, outp, time_n, outn = read_wrdata(CASES / "lpf_tran.wrdata", 4)
    assert np.array_equal(time_p, time_n)
    assert time_p[1] == pytest.approx(25e-9)
    assert outp + outn == pytest.approx(np.full(8, 1.8))


@pytest.mark.parametrize("name", [
    "missing.wrdata",
    "wrdata_empty.wrdata",
    "wrdata_short_line.wrdata",
    "wrdata_garbled.wrdata",
])
def test_wrdata_rejects(name):
    with pytest.raises(ValueError):
        read_wrdata(CASES / name, 3)


def test_wrdata_wrong_column_count():
    with pytest.raises(ValueError):
        read_wrdata(CASES / "lpf_ac.wrdata", 2)


def test_figures_from_log():
    figures = read_figures((CASES / "ngspice_figures.log").read_text())
    assert figures == {
        "fc_hz": 5.012346e6,
        "gain_db": -0.12,
        "thd_db": -61.234,
        "tsettle": 9.21034e-8,
    }


def test_figures_single_line():
    assert read_figures("gain_db = -0.12") == {"gain_db": -0.12}


@pytest.mark.parametrize("text", ["gain_db = nan?", "gain_db = nan", "gain_db =", "gain_db = failed"])
def test_figures_rejects(text):
    with pytest.raises(ValueError):
        read_figures(text)
