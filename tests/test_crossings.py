from pathlib import Path

import pytest

from zarvel import crossings

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def rows(monkeypatch):
    monkeypatch.chdir(CASES)
    return crossings.read_config("crossings/zarvel.toml")


def test_config_reads_include_and_own_rows(rows):
    assert rows["thd"] == (None, -42, "dB", False)
    assert rows["thd_stretch"][3] is True
    assert rows["q_biquad2"][:2] == (1.2805, 1.3327)


def test_values_by_row_crossing_and_mode():
    values = crossings.read_values([CASES / "crossings" / "values.csv"])
    assert values[("thd", "slow", 0)] == -50.0
    assert values[("thd_fsel", "fast_cold_high", 1)] == pytest.approx(-44.16)
    assert ("thd_fsel", "fast_cold_high", 0) not in values


def test_table_places_values_and_marks_misses(rows):
    values = crossings.read_values([CASES / "crossings" / "values.csv"])
    lines = crossings.table(rows, values, 0)
    text = "\n".join(lines)
    assert "thd_stretch" not in text
    # header cells, then the thd row: name, limit, then one cell per crossing in order
    start = lines.index("   * - thd")
    cells = lines[start + 2:start + 2 + len(crossings.CROSSINGS)]
    assert cells[0] == "     - -50"
    assert cells[3] == "     - -41.5 (missed)"
    assert cells[1] == "     -"
    start = lines.index("   * - q_biquad2")
    assert lines[start + 2 + 3] == "     - 1.273 (missed)"
    mode1 = "\n".join(crossings.table(rows, values, 1))
    assert "-44.16" in mode1 and "(missed)" not in mode1


def test_limit_text_both_ends_and_one():
    assert crossings.limit_text(1.2805, 1.3327, "") == "1.2805 to 1.3327 "
    assert crossings.limit_text(None, -42, "dB") == "at most -42 dB"
    assert crossings.limit_text(35, None, "dB") == "at least 35 dB"


def test_bad_inputs_fail():
    folder = CASES / "crossings"
    with pytest.raises(crossings.CrossingsError):
        crossings.read_values([folder / "garbled.csv"])
    with pytest.raises(crossings.CrossingsError):
        crossings.read_values([folder / "missing.csv"])
    with pytest.raises(crossings.CrossingsError):
        crossings.read_values([folder / "values.csv", folder / "twice.csv"])


def test_mode_without_values_fails(rows):
    with pytest.raises(crossings.CrossingsError):
        crossings.table(rows, {("thd", "slow", 0): -50.0}, 1)
