"""The datasheet's table maker against small run folders with known answers."""

import pytest

from doc import table

PSRR = {"name": "ota1_psrr", "min": 50, "unit": "dB", "samples": 3}
SETTLE = {"name": "int1_settle", "max": 220, "unit": "ns"}


def write_values(folder, lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return folder


def test_worst_sample_is_the_least_for_a_lower_limit():
    found = {"tt sample 1": 66.1, "tt sample 2": 72.4, "tt sample 3": 69.0}
    assert table.cells(PSRR, found) == ["66.1", "", "", ""]
    reordered = {"tt sample 1": 72.4, "tt sample 2": 66.1, "tt sample 3": 69.0}
    assert table.cells(PSRR, reordered) == ["66.1", "", "", ""]


def test_worst_sample_is_the_greatest_for_an_upper_limit():
    row = {"name": "x", "max": 1.0, "unit": "dB", "samples": 2}
    assert table.cells(row, {"tt sample 1": 0.2, "tt sample 2": 0.4})[0] == "0.4"
    assert table.cells(row, {"tt sample 1": 0.4, "tt sample 2": 0.2})[0] == "0.4"


def test_worst_sample_of_a_window_is_nearest_either_bound():
    row = {"name": "x", "min": -25, "max": 25, "unit": "mV", "samples": 3}
    assert table.cells(row, {"tt sample 1": -9.9, "tt sample 2": 17.7, "tt sample 3": 2.0})[0] == "17.7"
    assert table.cells(row, {"tt sample 1": 17.7, "tt sample 2": -18.5, "tt sample 3": 2.0})[0] == "-18.5"


def test_missing_sample_fails():
    with pytest.raises(SystemExit):
        table.cells(PSRR, {"tt sample 1": 66.1, "tt sample 2": 72.4})


def test_corners_in_order():
    found = {"ff_hot": 92.8, "tt": 95.9, "ss_hot": 115.3, "ss_cold": 94.5}
    assert table.cells(SETTLE, found) == ["95.9", "94.5", "115.3", "92.8"]


def test_a_row_at_typical_shows_typical_alone():
    row = {"name": "power", "max": 1.5, "unit": "mW", "corners": ["tt"]}
    assert table.cells(row, {"tt": 0.576, "ss_cold": 0.54}) == ["0.576", "", "", ""]
    with pytest.raises(SystemExit):
        table.cells(row, {"ss_cold": 0.54})


def test_missing_corner_fails():
    with pytest.raises(SystemExit):
        table.cells(SETTLE, {"tt": 95.9, "ss_cold": 94.5, "ss_hot": 115.3})


def test_read_values(tmp_path):
    folder = write_values(tmp_path / "a", ["int1_settle,tt,95.9,ns,layout", "int1_settle,ss_hot,115.3,ns,layout"])
    assert table.read_values([folder]) == {"int1_settle": {"tt": 95.9, "ss_hot": 115.3}}


def test_garbled_value_fails(tmp_path):
    folder = write_values(tmp_path / "a", ["int1_settle,tt,fast,ns,layout"])
    with pytest.raises(SystemExit):
        table.read_values([folder])


def test_missing_values_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        table.read_values([tmp_path / "none"])
    with pytest.raises(SystemExit):
        table.read_values([write_values(tmp_path / "empty", [])])


def test_printed_figures(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("noise\nsndr_db = 84.95\ndecision_errors = 0\n")
    assert table.read_printed(log) == {"sndr_db": 84.95, "decision_errors": 0.0}
    log.write_text("nothing here\n")
    with pytest.raises(SystemExit):
        table.read_printed(log)


def test_limits():
    assert table.limit_text({"name": "nonoverlap", "min": 3, "max": 10}) == "at least 3, at most 10"
    assert table.limit_text({"name": "power", "max": 1.5, "corners": ["tt"]}) == "at most 1.5, tt"
    assert table.limit_text({"name": "sndr_stretch", "min": 84, "stretch": True}) == "at least 84 (stretch)"


def test_every_row_has_a_label():
    names = [name for name, _ in table.rows_in_order()]
    assert "sndr" in names and "sinc3_hold" in names and len(names) == len(set(names))


def test_markers(tmp_path):
    text = f"head\n{table.BEGIN}\nold\n{table.END}\ntail\n"
    assert table.replace_between(text, table.BEGIN, table.END, "new") == f"head\n{table.BEGIN}\nnew\n{table.END}\ntail\n"
    with pytest.raises(SystemExit):
        table.replace_between("head\ntail\n", table.BEGIN, table.END, "new")


def test_a_refused_corner_needs_its_reason(tmp_path):
    row = {"name": "sndr", "figure": "model.sndr_db", "min": 78, "unit": "dB"}
    for corner, text in (("tt", "sndr_db = 80.8893\n"), ("ss_cold", "Traceback\nError: refused\n"),
                         ("ss_hot", "sndr_db = 80.307\n"), ("ff_hot", "sndr_db = 79.9007\n")):
        (tmp_path / "model" / corner).mkdir(parents=True)
        (tmp_path / "model" / corner / "command.log").write_text(text)
    source = {"folders": [tmp_path]}
    with pytest.raises(SystemExit):
        table.printed_by_corner(source, row)
    source["not_measured"] = {"model:ss_cold": "output common mode off"}
    found = table.printed_by_corner(source, row)
    assert found == {"tt": 80.8893, "ss_hot": 80.307, "ff_hot": 79.9007}
    assert table.cells(row, found, ["ss_cold"]) == ["80.9", "refused", "80.3", "79.9"]


def write_model_logs(folder, corners):
    for corner, figures in corners.items():
        (folder / "model" / corner).mkdir(parents=True)
        text = "".join(f"{name} = {value}\n" for name, value in figures.items())
        (folder / "model" / corner / "command.log").write_text("level sweep: 20 levels in 30.1 s\n" + text)


def range_figures(peak, level, maximum):
    figures = {"peak_sndr_db": peak, "peak_level_dbfs": level, "zero_sndr_level_dbfs": -86.74,
               "dynamic_range_db": level + 86.74}
    if maximum is not None:
        figures["max_input_dbfs"] = maximum
    return figures


@pytest.mark.parametrize("first, second", [(-1, -2), (-2, -1)])
def test_range_table_takes_the_least_maximum_input(tmp_path, first, second):
    write_model_logs(tmp_path, {"tt": range_figures(82.32, -3, first), "ss_cold": range_figures(82.0, -3, second),
                                "ss_hot": range_figures(81.5, -4, -1), "ff_hot": range_figures(80.9, -3, -1)})
    text = table.range_table({"extracted": {"folders": [tmp_path], "run": "run X"}})
    assert "| Peak SNDR (dB) | 82.3 | 82.0 | 81.5 | 80.9 |" in text
    assert "| Level of the peak (dBFS) | -3 | -3 | -4 | -3 |" in text
    assert "| Dynamic range (dB) | 83.7 | 83.7 | 82.7 | 83.7 |" in text
    assert "Maximum input at every corner: -2 dBFS." in text
    assert "Run: run X." in text


def test_range_table_reads_none_below_the_floor_and_fails_on_a_missing_figure(tmp_path):
    corners = {c: range_figures(82.0, -3, -1) for c in table.CORNERS}
    corners["ff_hot"] = range_figures(77.5, -3, None)
    write_model_logs(tmp_path / "a", corners)
    text = table.range_table({"extracted": {"folders": [tmp_path / "a"], "run": "A"}})
    assert "| -1 | -1 | -1 | none |" in text and "No maximum input holds 78 dB at every corner." in text
    corners["ff_hot"] = range_figures(80.0, -3, None)
    write_model_logs(tmp_path / "b", corners)
    with pytest.raises(SystemExit):
        table.range_table({"extracted": {"folders": [tmp_path / "b"], "run": "A"}})


def test_figure_of_merit_at_the_corner_of_least_sndr():
    extracted = {"sndr": {"tt": 81.9, "ss_cold": 80.8, "ss_hot": 80.5, "ff_hot": 80.9}, "power": {"tt": 0.5}}
    line = table.schreier_fom(extracted)
    assert "ss_hot" in line and "152.5 dB" in line
    extracted["sndr"] = {"tt": 80.5, "ss_cold": 80.8, "ss_hot": 81.9, "ff_hot": 80.9}
    assert "(tt, run A): 152.5 dB" in table.schreier_fom(extracted)
    with pytest.raises(SystemExit):
        table.schreier_fom({"sndr": {"tt": 81.9}, "power": {"tt": 0.5}})
