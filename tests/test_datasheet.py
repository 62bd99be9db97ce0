import shutil
from pathlib import Path

import pytest

from zarvel import datasheet
from zarvel.datasheet import (DatasheetError, Spec, Value, build, least_greatest, load_config, read_curves,
                              read_figure_log, read_pending, read_records, read_report, read_summary,
                              read_trim_steps, read_values, row_results, stale_inputs, typical_text)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
RUN = CASES / "datasheet_run"
SIGNOFF = CASES / "datasheet_signoff"
RECORDS = CASES / "datasheet_records" / "records"
CODES = CASES / "datasheet_trim_codes.inc"


def spec(name="thd", minimum=None, maximum=-42.0, unit="dB", stretch=False, corners=()):
    return Spec(name=name, figure=f"bench.{name}", minimum=minimum, maximum=maximum, unit=unit, about="",
                stretch=stretch, own=False, corners=corners, samples=0, out_of_reach=())


def value(row, where, number, unit="dB"):
    corner, conditions, sample = datasheet.parse_where(where, "test")
    return Value(row, where, corner, conditions, sample, number, unit)


def report(name, items, figures=None, verdict="OPEN"):
    return {"version": "test", "name": name, "verdict": verdict, "figures": figures or {},
            "checks": {"spec": {"status": "open", "items": items}}, "inputs": {}}


def config(*specs):
    corners = {name: {"name": name, "process": name, "vdd": 3.3, "temp": 27} for name in datasheet.CORNERS}
    return datasheet.Config(name="zarvel", path=Path("zarvel.toml"), corners=corners, specs=specs)


def copy_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    return run


def build_standin(tmp_path, run=RUN, records=RECORDS, signoff=SIGNOFF):
    return build(ROOT, run, records, signoff, tmp_path / "doc", CODES)


# least, typical, greatest

@pytest.mark.parametrize("values", [[-44.4, -48.5, -46.7], [-48.5, -46.7, -44.4], [-46.7, -44.4, -48.5]])
def test_least_greatest_in_any_order(values):
    assert least_greatest(values) == (-48.5, -44.4)


def test_least_greatest_of_nothing():
    with pytest.raises(DatasheetError):
        least_greatest([])


def test_typical_single_samples_and_conditions():
    nominal = {"temp": 27.0, "vdd": 3.3}
    assert typical_text([value("thd", "slow", -44.4), value("thd", "tt", -46.7)], nominal) == "-46.7"
    samples = [value("cm", f"tt sample {index}", number) for index, number in enumerate((18.2, 2.1, 6.5), 1)]
    assert typical_text(samples, nominal) == "6.5 (median)"
    held = [value("fc", "tt temp=85 vdd=3.0", 4.88), value("fc", "tt temp=-40 vdd=3.6", 5.03)]
    assert typical_text(held, nominal) == "4.88 to 5.03"
    held.append(value("fc", "tt temp=27 vdd=3.3", 4.97))
    assert typical_text(held, nominal) == "4.97"


# judging rows

def test_settling_rows_name_their_sources():
    results = [datasheet.RowResult(spec=Spec(name=name, figure=figure, minimum=None, maximum=50.0, unit="us",
                                             about="settles", stretch=False, own=False, corners=(), samples=0,
                                             out_of_reach=()),
                                   config="zarvel", source="transistors", values=(), status="met", pending=None)
               for name, figure in (("startup", "startup.settle_us"), ("fsel_settle", "fsel_settle.settle_us"),
                                    ("thd", "thd.thd_db"))]
    startup, fsel, thd = (datasheet.definition(result, results) for result in results)
    assert startup.startswith("settles; AVDD ramped from 0 V") and "5 Mohm from AVDD" in startup
    assert fsel.startswith("settles; from the filter settled in the other mode") and "5 Mohm from AVDD" in fsel
    assert thd == "settles"


def test_row_met_and_missed():
    rows = (spec("thd", maximum=-42.0), spec("noise", maximum=350.0, unit="uVrms"))
    values = [value("thd", "tt", -46.7), value("thd", "slow", -44.4), value("thd", "fast", -48.5),
              value("noise", "tt", 243.0, "uVrms"), value("noise", "slow", 351.5, "uVrms"),
              value("noise", "fast", 281.0, "uVrms")]
    items = [{"name": "thd", "status": "pass"}, {"name": "noise", "status": "fail"}]
    results = row_results(config(*rows), values, report("zarvel", items), {}, "transistors", "run")

    thd, noise = results
    assert (thd.status, thd.least, thd.greatest) == ("met", -48.5, -44.4)
    assert (noise.status, noise.least, noise.greatest) == ("missed", 243.0, 351.5)


def test_row_missed_but_pending_is_open():
    rows = (spec("noise", maximum=350.0, unit="uVrms"),)
    values = [value("noise", corner, number, "uVrms") for corner, number in (("tt", 360.0), ("slow", 1.0),
                                                                              ("fast", 2.0))]
    items = [{"name": "noise", "status": "fail"}]
    pending = {"zarvel:spec:noise": "the noise is being reduced"}
    (result,) = row_results(config(*rows), values, report("zarvel", items), pending, "transistors", "run")
    assert (result.status, result.pending) == ("open", "the noise is being reduced")


def test_row_that_disagrees_with_the_report_fails():
    rows = (spec("thd"),)
    values = [value("thd", corner, -50.0) for corner in datasheet.CORNERS]
    with pytest.raises(DatasheetError, match="report says"):
        row_results(config(*rows), values, report("zarvel", [{"name": "thd", "status": "fail"}]), {}, "", "run")


def test_row_without_values_must_be_pending():
    rows = (spec("thd"),)
    items = [{"name": "thd", "status": "fail"}]
    other = [value("noise", "tt", 1.0)]
    with pytest.raises(DatasheetError, match="not in"):
        row_results(config(*rows), other, report("zarvel", items), {}, "", "run")
    with pytest.raises(DatasheetError, match="no values for row thd"):
        row_results(config(*rows), [], report("zarvel", items), {}, "", "run")
    (result,) = row_results(config(*rows), [], report("zarvel", items), {"zarvel:spec:*": "later"}, "", "run")
    assert result.status == "not measured"


def test_row_missing_a_corner_fails():
    rows = (spec("thd"),)
    values = [value("thd", "tt", -46.7), value("thd", "fast", -48.5)]
    with pytest.raises(DatasheetError, match="no value at slow"):
        row_results(config(*rows), values, report("zarvel", [{"name": "thd", "status": "pass"}]), {}, "", "run")


@pytest.mark.parametrize("worst, matches", [(-44.4, True), (-48.5, True), (-46.7, False)])
def test_report_worst_must_be_least_or_greatest(worst, matches):
    rows = (spec("thd"),)
    values = [value("thd", "tt", -46.7), value("thd", "slow", -44.4), value("thd", "fast", -48.5)]
    run_report = report("zarvel", [{"name": "thd", "status": "pass"}], {"spec.thd": worst})
    if matches:
        row_results(config(*rows), values, run_report, {}, "", "run")
    else:
        with pytest.raises(DatasheetError, match="worst"):
            row_results(config(*rows), values, run_report, {}, "", "run")


# readers

def test_values_of_the_standin_run():
    values = read_values(RUN / "zarvel" / "spec" / "values.csv")
    held = [entry for entry in values if entry.row == "fc_held"]
    assert held[0].corner == "tt" and dict(held[0].conditions) == {"temp": -40.0, "vdd": 3.3}
    samples = [entry for entry in values if entry.sample is not None]
    assert [entry.sample for entry in samples] == [1, 2, 3]


@pytest.mark.parametrize("line", ["thd,tt,-46.7,dB", "thd,tt,,dB,schematic", "thd,tt,minus 46,dB,schematic",
                                  "thd,tt,nan,dB,schematic", "thd,tt temp85,-46.7,dB,schematic"])
def test_garbled_values_line_fails(tmp_path, line):
    path = tmp_path / "values.csv"
    path.write_text(f"row,where,value,unit,netlist\nthd,slow,-44.4,dB,schematic\n{line}\n")
    with pytest.raises(DatasheetError, match=":3:"):
        read_values(path)


def test_garbled_log_line_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("fc_error_pct = 0.8\ntrim_dnl_lsb = \n")
    with pytest.raises(DatasheetError, match=":2:"):
        read_figure_log(path)
    path.write_text("fc_error_pct = 0.8\nTraceback (most recent call last):\n")
    with pytest.raises(DatasheetError, match=":2:"):
        read_figure_log(path)


def test_records_skip_comment_and_header(tmp_path):
    path = tmp_path / "thd.csv"
    path.write_text("# model THD\ncorner,out_vppd,thd_db\ntt,0.8,-40\ntt,0.4,-52\n")
    assert [fields for _, fields in read_records(path, ("corner", "out_vppd", "thd_db"))] == [
        ["tt", "0.8", "-40"], ["tt", "0.4", "-52"]]


@pytest.mark.parametrize("text", ["# THD\ntt,0.4,-52,1\n", "# THD\ntt,0.4,loud\n", "# THD\ntypical,0.4,-52\n"])
def test_garbled_records_fail(tmp_path, text):
    path = tmp_path / "thd.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError):
        read_curves(path, "out_vppd", "thd_db")


def test_records_must_open_with_their_comment(tmp_path):
    path = tmp_path / "thd.csv"
    path.write_text("corner,out_vppd,thd_db\ntt,0.4,-52\ntt,0.8,-40\n")
    with pytest.raises(DatasheetError, match="comment"):
        read_curves(path, "out_vppd", "thd_db")


def test_pending_line_without_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("zarvel:spec:thd  still open\nzarvel:spec:noise\n")
    with pytest.raises(DatasheetError, match="pending:2"):
        read_pending(path)


def test_curves_are_sorted_by_amplitude():
    curves = read_curves(RECORDS / "thd.csv", "out_vppd", "thd_db")
    amplitude, _ = curves["slow"]
    assert list(amplitude) == sorted(amplitude)


def test_summary_needs_every_name(tmp_path):
    text = (RECORDS / "summary.csv").read_text()
    path = tmp_path / "summary.csv"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("fast,fom_aj")) + "\n")
    with pytest.raises(DatasheetError, match="fast has no fom_aj"):
        read_summary(path)


def test_pending_and_report():
    assert read_pending(SIGNOFF / "pending")["stand_in_part"] == "a part that is not built"
    with pytest.raises(DatasheetError, match="expected 'zarvel_biquad'"):
        read_report(RUN / "zarvel" / "report.json", "zarvel_biquad")


def test_limits_come_before_own_rows():
    loaded = load_config(SIGNOFF / "zarvel.toml", ROOT)
    names = [(entry.name, entry.own) for entry in loaded.specs]
    assert names[0] == ("fc_after_trim", False) and names[-1] == ("output_cm_mismatch", True)


def test_trim_steps_keep_the_nearest():
    # tt keeps the code below its first code, slow keeps the first code itself
    tt = read_trim_steps(RUN / "zarvel" / "spec" / "trim" / "tt_temp_27_vdd_3.3", "tt")
    assert (tt.first, [code for code, _ in tt.measured], tt.code) == (18, [18, 17, 19], 17)
    slow = read_trim_steps(RUN / "zarvel" / "spec" / "trim" / "slow_temp_27_vdd_3.3", "slow")
    assert (slow.first, slow.code) == (27, 27)


def test_stale_inputs(tmp_path):
    (tmp_path / "a.sp").write_text("* a\n")
    digest = "0" * 64
    assert stale_inputs({"inputs": {"bench/../a.sp": digest, "b.sp": digest}}, tmp_path) == ["a.sp", "b.sp"]


# whole datasheet

def test_standin_datasheet(tmp_path):
    files = build_standin(tmp_path)
    doc = tmp_path / "doc"
    assert sorted(path.name for path in files) == ["datasheet.rst", "fc_code.png", "noise.png", "response.png",
                                                    "thd_amplitude.png"]
    for name in ("fc_code.png", "noise.png", "response.png", "thd_amplitude.png"):
        png = files[doc / name]
        assert png.startswith(b"\x89PNG") and len(png) < 80_000
        assert (int.from_bytes(png[16:20], "big"), int.from_bytes(png[20:24], "big")) == (640, 400)

    text = files[doc / "datasheet.rst"]
    assert text.startswith(".. Generated by make datasheet")
    assert "SIGNOFF OPEN" in text and "SIGNOFF PASS" in text
    assert "``zarvel:spec:model_fc_agreement``" in text
    thd = text[text.index("   * - ``thd``"):]
    assert thd.split("\n")[3:8] == ["     - -48.5", "     - -46.7", "     - -44.4", "     - at most -42", "     - met"]
    # the stretch row is reported at its worst point
    assert "-44.4 dB at slow, against at most -50" in text


@pytest.mark.parametrize("missing", ["zarvel/report.json", "zarvel/spec/values.csv",
                                     "zarvel/spec/model/fast/filter_code4.txt", "zarvel/spec/model/tt/command.log",
                                     "zarvel_biquad/spec/values.csv"])
def test_missing_run_file_fails(tmp_path, missing):
    run = copy_run(tmp_path)
    (run / missing).unlink()
    with pytest.raises(DatasheetError, match="missing"):
        build_standin(tmp_path, run=run)


def test_missing_records_fail(tmp_path):
    records = tmp_path / "records"
    shutil.copytree(RECORDS, records)
    (records / "two_tone.csv").unlink()
    with pytest.raises(DatasheetError, match="two_tone.csv is missing"):
        build_standin(tmp_path, records=records)


def test_main_writes_nothing_on_failure(tmp_path, monkeypatch, capsys):
    run = copy_run(tmp_path)
    path = run / "zarvel" / "spec" / "model" / "slow" / "command.log"
    path.write_text(path.read_text().replace("noise_uvrms = 204.0", "noise_uvrms = n/a"))
    doc = tmp_path / "doc"
    monkeypatch.chdir(ROOT)
    status = datasheet.main(["--run", str(run), "--records", str(RECORDS), "--signoff", str(SIGNOFF),
                             "--codes", str(CODES), "--doc", str(doc)])
    assert status == 1
    assert "noise_uvrms" in capsys.readouterr().err
    assert not doc.exists()


def test_main_writes_the_standin_datasheet(tmp_path, monkeypatch):
    doc = tmp_path / "doc"
    monkeypatch.chdir(ROOT)
    status = datasheet.main(["--run", str(RUN), "--records", str(RECORDS), "--signoff", str(SIGNOFF),
                             "--codes", str(CODES), "--doc", str(doc)])
    assert status == 0
    assert sorted(path.name for path in doc.iterdir()) == ["datasheet.rst", "fc_code.png", "noise.png",
                                                           "response.png", "thd_amplitude.png"]


def test_where_with_conditions_and_sample():
    assert datasheet.parse_where("tt fsel=1 sample 12", "test") == ("tt", (("fsel", 1.0),), 12)
    assert datasheet.parse_where("tt sample 3", "test") == ("tt", (), 3)
    assert datasheet.parse_where("slow fsel=1 temp=-40", "test") == ("slow", (("fsel", 1.0), ("temp", -40.0)), None)


def test_where_garbled_sample_fails():
    for where in ("tt fsel=1 sample x", "tt sample", "tt fsel sample 2"):
        with pytest.raises(datasheet.DatasheetError):
            datasheet.parse_where(where, "test")
