from pathlib import Path

import pytest

from zarvel import nodeset
from zarvel.nodeset import NodesetError, choice, nodeset_text, read_log, starts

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
    assert (corner, fsel) == (1, 1)
    assert voltages == {"avdd": 3.3, "xdut.a": 2.1, "xdut.b": 0.9, "xdut.xq2.c": 1.5, "trim0": 3.3}
    corner, fsel, _ = read_log((CASES / "fast_fsel0.log").read_text())
    assert (corner, fsel) == (2, 0)


def test_choice_puts_each_value_in_its_own_branch():
    values = {(0, 0): 1.0, (1, 0): 2.0, (4, 0): 3.0, (0, 1): 4.0, (1, 1): 5.0, (4, 1): 6.0}
    assert choice(values) == ("{fsel ? (nodeset_corner == 1 ? 5.0 : (nodeset_corner == 4 ? 6.0 : 4.0))"
                              " : (nodeset_corner == 1 ? 2.0 : (nodeset_corner == 4 ? 3.0 : 1.0))}")


def test_choice_leaves_out_branches_that_agree():
    values = {(0, 0): 1.0, (1, 0): 1.0, (4, 0): 3.0, (0, 1): 1.0, (1, 1): 1.0, (4, 1): 3.0}
    assert choice(values) == "{(nodeset_corner == 4 ? 3.0 : 1.0)}"
    values = {(0, 0): 1.0, (1, 0): 2.0, (0, 1): 1.5, (1, 1): 1.5}
    assert choice(values) == "{fsel ? 1.5 : (nodeset_corner == 1 ? 2.0 : 1.0)}"
    assert choice({(0, 0): 1.6, (0, 1): 1.6}) == "{1.6}"


def test_text_sets_the_inner_nodes_and_leaves_the_driven_ones():
    text = nodeset_text(points())
    lines = [line for line in text.splitlines() if line.startswith(".nodeset")]
    assert [line.split("=")[0] for line in lines] == [".nodeset v(xdut.a)", ".nodeset v(xdut.b)"]
    assert lines[0].endswith("{fsel ? (nodeset_corner == 1 ? 2.1 : (nodeset_corner == 2 ? 2.2 : 2.0))"
                             " : (nodeset_corner == 1 ? 1.1 : (nodeset_corner == 2 ? 1.2 : 1.0))}")
    assert all(line.startswith("*") for line in text.splitlines() if line and not line.startswith(".nodeset"))


def test_drawn_nodes_have_their_own_text():
    lines = [line for line in nodeset_text(points(), drawn=True).splitlines() if line.startswith(".nodeset")]
    assert lines == [".nodeset v(xdut.xq2.c)={fsel ? 1.5 : 0.5}"]
    assert "xdut.xq2" not in nodeset_text(points())


def test_missing_run_fails():
    found = points()
    del found[(2, 1)]
    with pytest.raises(NodesetError, match="corner 2 FSEL = 1"):
        nodeset_text(found)


def test_missing_tt_fails():
    found = {key: value for key, value in points().items() if key[0] != 0}
    with pytest.raises(NodesetError, match="corner 0 FSEL = 0"):
        nodeset_text(found)


def test_run_with_other_nodes_fails():
    found = points()
    found[(1, 0)] = dict(found[(1, 0)], extra=1.0)
    with pytest.raises(NodesetError, match="extra"):
        nodeset_text(found)


@pytest.mark.parametrize("old, new, message", [
    ("xdut.a = 1.000000e+00", "xdut.a = 1.0.0", "xdut.a"),
    ("xdut.a = 1.000000e+00", "xdut.a = nan", "xdut.a"),
    ("nodeset_fsel = 0", "nodeset_fsel = 2", "FSEL"),
    ("nodeset_fsel = 0\n", "", "nodeset_fsel"),
    ("nodeset_corner = 0", "nodeset_corner = 1.5", "whole number"),
    ("nodeset_corner = 0\n", "", "nodeset_corner"),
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
        nodeset.main(["nodeset", str(tmp_path / "out.inc"), str(tmp_path / "drawn.inc"), *map(str, LOGS),
                      str(CASES / "tt_fsel0.log")])


def test_main_writes_both_files(tmp_path):
    out, drawn = tmp_path / "nodeset.inc", tmp_path / "nodeset_biquad2.inc"
    nodeset.main(["nodeset", str(out), str(drawn), *map(str, LOGS)])
    assert out.read_text() == nodeset_text(points())
    assert drawn.read_text() == nodeset_text(points(), drawn=True)


# the trim bench's points

def test_starts_are_read_by_corner():
    assert starts(CASES / "nodeset.toml", "slow") == {(27.0, 3.3): 11, (85.0, 3.0): 12}
    assert starts(CASES / "nodeset.toml", "tt") == {(-40.0, 3.0): 10}
    assert starts(CASES / "nodeset.toml", "fast") == {}


@pytest.mark.parametrize("old, new, message", [
    ("vdd = 3.0\ntemp = 85\nparams = {nodeset_corner = 12}", "vdd = 3.6\ntemp = 85\nparams = {nodeset_corner = 12}", "runs at"),
    ("params = {nodeset_corner = 12}", "params = {nodeset_corner = 1.5}", "whole"),
    ("params = {nodeset_corner = 12}", "", "whole"),
    ('name = "slow_hot_low"', 'name = "slow_85C_3.0V"', "two corners"),
    ("[[corner]]", "[[corner", "nodeset.toml"),
])
def test_garbled_starts_fail(tmp_path, old, new, message):
    text = (CASES / "nodeset.toml").read_text()
    assert old in text
    config = tmp_path / "nodeset.toml"
    config.write_text(text.replace(old, new, 1))
    with pytest.raises(NodesetError, match=message):
        starts(config, "slow")


def test_missing_starts_file_fails(tmp_path):
    with pytest.raises(NodesetError, match="nodeset.toml"):
        starts(tmp_path / "nodeset.toml", "slow")
