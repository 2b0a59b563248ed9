# ==============================================================================
# test_datasheet.py
# Datasheet tables against the sign-off run they name
# ==============================================================================
import importlib.util
import json

import pytest

from haavo import ROOT

SCRIPT = ROOT / "doc" / "datasheet" / "make_datasheet.py"
spec = importlib.util.spec_from_file_location("make_datasheet", SCRIPT)
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


@pytest.fixture(scope="module")
def data():
    return datasheet.load()


def rows_text():
    return (datasheet.TABLES / "rows.rst").read_text()


# ------------------------------------------------------------------------------
# The committed datasheet
# ------------------------------------------------------------------------------
def test_every_row_agrees_with_the_run(data):
    assert datasheet.row_differences(data, rows_text()) == []


@pytest.mark.parametrize("name", datasheet.TABLE_WRITERS)
def test_each_table_is_current(data, name):
    written = datasheet.HEADER.format(source=data["source"].splitlines()[0]) + "\n" + datasheet.TABLE_WRITERS[name](data)
    assert (datasheet.TABLES / f"{name}.rst").read_text() == written, \
        "run python3 doc/datasheet/make_datasheet.py --tables-only"


def test_the_named_run_passed(data):
    assert data["report"]["verdict"] == "PASS"
    assert data["source"]


def test_the_plots_are_made_again(data, tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "FIGURES", tmp_path)
    datasheet.write_figures(data)
    assert sorted(path.name for path in tmp_path.iterdir()) == \
        ["bode_tt.png", "gain_levels.png", "latch_temperature.png", "prediction_error.png"]


# ------------------------------------------------------------------------------
# The check of the rows table
# ------------------------------------------------------------------------------
def changed(text, about, column, value):
    rows = datasheet.cells(text)
    header = rows[0]
    lines = text.splitlines()
    start = lines.index(f"   * - {about}")
    index = start + header.index(column)
    lines[index] = f"     - {value}"
    return "\n".join(lines) + "\n"


def first_number(data, about, column):
    rows = datasheet.cells(rows_text())
    row = next(row for row in rows if row[0] == about)
    return row[rows[0].index(column)]


def test_a_figure_just_past_its_precision_fails(data):
    about = "DC gain at mid-output"
    cell = first_number(data, about, "tt")
    step = 2 * datasheet.tolerance(cell)
    text = changed(rows_text(), about, "tt", f"{float(cell) + step:.{len(cell.partition('.')[2])}f}")
    assert any(found.startswith("gain_mid at tt") for found in datasheet.row_differences(data, text))


def test_a_figure_within_its_precision_passes(data):
    about = "DC gain at mid-output"
    cell = first_number(data, about, "tt")
    assert datasheet.row_differences(data, changed(rows_text(), about, "tt", cell)) == []


def test_a_missing_row_fails(data):
    about = "Phase margin"
    lines = rows_text().splitlines()
    start = lines.index(f"   * - {about}")
    columns = len(datasheet.cells(rows_text())[0])
    text = "\n".join(lines[:start] + lines[start + columns:]) + "\n"
    assert "phase_margin: no row in the table" in datasheet.row_differences(data, text)


def test_a_garbled_figure_fails(data):
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.row_differences(data, changed(rows_text(), "Phase margin", "ss_hot", "sixty"))


def test_a_figure_missing_from_the_table_fails(data):
    text = changed(rows_text(), "Phase margin", "ff_cold", "")
    assert any(found.startswith("phase_margin at ff_cold: none in the table")
               for found in datasheet.row_differences(data, text))


def test_a_run_that_did_not_pass_is_refused(tmp_path):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps({"verdict": "FAIL"}))
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(datasheet.DatasheetError, match="not a passing sign-off"):
        datasheet.collect(folder, "test", tmp_path / "study.csv")


def test_a_garbled_bench_figure_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("gain_mid_db = 72.1\nugf_mhz = fast\n")
    with pytest.raises(datasheet.DatasheetError, match="ugf_mhz is not a number"):
        datasheet.printed(log)
