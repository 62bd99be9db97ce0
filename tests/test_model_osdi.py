import shutil
import subprocess
from pathlib import Path

import pytest

from zarvel.measure import read_figures
from zarvel.model import fc_of_code

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BINARY = (0.017, 0.034, 0.068, 0.136, 0.272)


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    # A missing compiler or simulator must fail here, never skip, because the model bench needs both.
    folder = tmp_path_factory.mktemp("model")
    assert shutil.which("openvaf") is not None, "openvaf is not on PATH"
    assert shutil.which("ngspice") is not None, "ngspice is not on PATH"
    built = subprocess.run(["openvaf", str(ROOT / "model" / "zarvel.va"), "-o", str(folder / "zarvel.osdi")],
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=120)
    assert built.returncode == 0, built.stdout
    shutil.copy(CASES / "model_response.sp", folder)
    result = subprocess.run(["ngspice", "-b", "model_response.sp"], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, timeout=120)
    assert result.returncode == 0, result.stdout
    return read_figures(result.stdout)


def test_outputs_sit_at_vref(figures):
    assert figures["v(outp)"] == pytest.approx(1.6, abs=1e-9)
    assert figures["v(outn)"] == pytest.approx(1.6, abs=1e-9)
    # the bias input's 10 uA comes from AVDD too
    assert figures["i(vavdd)"] == pytest.approx(-1.81e-3, rel=1e-4)


def test_fc_follows_the_code(figures):
    assert figures["passband"] == pytest.approx(0.9, rel=1e-3)
    assert figures["fc16"] == pytest.approx(5e6, rel=2e-3)
    assert figures["fc31"] == pytest.approx(fc_of_code(31, 5e6, BINARY), rel=2e-3)


def test_fc_stops_at_the_ceiling(figures):
    # code 31's law gives 6.87 MHz, which the 6.2 MHz ceiling holds just under 6.2 MHz
    assert figures["fc31c"] == pytest.approx(fc_of_code(31, 5e6, BINARY, 6.2e6), rel=2e-3)
    assert figures["fc31c"] < 6.2e6 < figures["fc31"]


def test_noise_and_supply_gain(figures):
    assert figures["density"] == pytest.approx(50e-9, rel=1e-2)
    assert figures["ripple"] == pytest.approx(1e-3, rel=1e-2)
