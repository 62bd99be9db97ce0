from pathlib import Path

import pytest

from zarvel import nodeset
from zarvel.nodeset import NodesetError, choice, nodeset_text, read_log

CASES = Path(__file__).parent / "cases" / "nodeset"
LOGS = sorted(CASES.glob("*.log"))


def points():
    found = {}
    for path in LOGS:
        corner, fsel, voltages = read_log(path.read_text())
        found[(corner, fsel)] = voltages
    return found


def test_each_log_is_told_apart_by_its_own_readings():
    corner, fsel, voltages = read_log((CASES / "slow_fsel1.log").read_text())
    assert (corner, fsel) == ("slow", 1)
    assert voltages == {"avdd": 3.3, "xdut.a": 2.1, "xdut.b": 0.9, "trim0": 3.3}
    corner, fsel, _ = read_log((CASES / "fast_fsel0.log").read_text())
    assert (corner, fsel) == ("fast", 0)


def test_choice_puts_each_value_in_its_own_branch():
    values = {("tt", 0): 1.0, ("slow", 0): 2.0, ("fast", 0): 3.0, ("tt", 1): 4.0, ("slow", 1): 5.0, ("fast", 1): 6.0}
    assert choice(values) == ("{fsel ? (cap_carea > 1.6e-15 ? 5.0 : (cap_carea < 1.4e-15 ? 6.0 : 4.0))"
                              " : (cap_carea > 1.6e-15 ? 2.0 : (cap_carea < 1.4e-15 ? 3.0 : 1.0))}")


def test_text_sets_the_inner_nodes_and_leaves_the_driven_ones():
    text = nodeset_text(points())
    lines = [line for line in text.splitlines() if line.startswith(".nodeset")]
    assert [line.split("=")[0] for line in lines] == [".nodeset v(xdut.a)", ".nodeset v(xdut.b)"]
    assert lines[0].endswith("{fsel ? (cap_carea > 1.6e-15 ? 2.1 : (cap_carea < 1.4e-15 ? 2.2 : 2.0))"
                             " : (cap_carea > 1.6e-15 ? 1.1 : (cap_carea < 1.4e-15 ? 1.2 : 1.0))}")
    assert all(line.startswith("*") for line in text.splitlines() if line and not line.startswith(".nodeset"))


def test_missing_run_fails():
    found = points()
    del found[("fast", 1)]
    with pytest.raises(NodesetError, match="fast FSEL = 1"):
        nodeset_text(found)


def test_run_with_other_nodes_fails():
    found = points()
    found[("slow", 0)] = dict(found[("slow", 0)], extra=1.0)
    with pytest.raises(NodesetError, match="extra"):
        nodeset_text(found)


@pytest.mark.parametrize("old, new, message", [
    ("xdut.a = 1.000000e+00", "xdut.a = 1.0.0", "xdut.a"),
    ("xdut.a = 1.000000e+00", "xdut.a = nan", "xdut.a"),
    ("nodeset_fsel = 0", "nodeset_fsel = 2", "FSEL"),
    ("nodeset_fsel = 0\n", "", "nodeset_fsel"),
    ("op_end\n", "", "op_begin"),
    ("xdut.b = 2.000000e+00", "xdut.b 2.0", "unreadable line"),
])
def test_garbled_log_fails(old, new, message):
    text = (CASES / "tt_fsel0.log").read_text()
    assert old in text
    with pytest.raises(NodesetError, match=message):
        read_log(text.replace(old, new))


def test_second_run_of_one_corner_fails(tmp_path):
    with pytest.raises(SystemExit, match="second power-up"):
        nodeset.main(["nodeset", str(tmp_path / "out.inc"), *map(str, LOGS), str(CASES / "tt_fsel0.log")])


def test_main_writes_the_file(tmp_path):
    out = tmp_path / "nodeset.inc"
    nodeset.main(["nodeset", str(out), *map(str, LOGS)])
    assert out.read_text() == nodeset_text(points())
