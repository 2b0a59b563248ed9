# ==============================================================================
# test_mismatch_study.py
# Mismatch study: drift, worst picks, unsolved points and results files
# ==============================================================================
import csv
import importlib.util

import pytest

from haavo import ROOT, stage

spec = importlib.util.spec_from_file_location("mismatch_study", ROOT / "benches" / "mismatch_study.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

GUARD = study.trim.GUARD


def edge(latch):
    return lambda code: code >= latch


def row(process="tt", seed=1, predicted=31, drifts=None, **extra):
    """A results row, with a drift of 0 at every point that drifts does not name."""
    names = [study.point_name(*point) for point in study.POINTS[process]]
    if unknown := set(drifts or {}) - set(names):
        raise KeyError(f"no point {sorted(unknown)} at {process}")
    values = dict.fromkeys(names, 0) | (drifts or {})
    entry = {"process": process, "seed": seed, "predicted_latch": predicted, "failure": ""}
    entry |= {f"drift_{name}": value for name, value in values.items()}
    return entry | extra


def write(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, study.FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    return path


def parsed(rows):
    return [study.parse_row({key: str(entry.get(key, "")) for key in study.FIELDS}, "found_latch" in entry)
            for entry in rows]


# ------------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------------
def test_points_are_the_sizing_grid_less_the_trim():
    grid = {(temp, vdd) for temp in study.size.GRID_TEMPS for vdd in study.size.GRID_VDDS}
    for process in study.PROCESSES:
        assert set(study.POINTS[process]) == grid - {(27.0, 1.2)}
        assert len(study.POINTS[process]) == 8
    assert set(study.PROCESSES) == set(study.size.GRID_PROCESSES)
    assert len(study.COLUMNS) == len(set(study.COLUMNS)) == 8


# ------------------------------------------------------------------------------
# Drift at one point
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("latch, reference, found", [(33, 31, 2), (29, 31, -2), (31, 31, 0)])
def test_drift_is_the_point_less_the_trim(latch, reference, found):
    assert study.drift(latch, reference) == found


@pytest.mark.parametrize("value", [None, 31.0, True, "31"])
def test_drift_of_a_code_that_is_not_whole_fails(value):
    with pytest.raises(study.StudyError, match="not a whole number"):
        study.drift(value, 31)
    with pytest.raises(study.StudyError, match="not a whole number"):
        study.drift(31, value)


@pytest.mark.parametrize("latch, found", [(27, -4), (31, 0), (35, 4), (50, 19)])
def test_point_drift_from_the_predicted_code(latch, found):
    assert study.point_drift(edge(latch), 31) == found


def test_point_that_does_not_solve_is_unsolved():
    def fails(code):
        raise stage.StageError(f"no operating point at code {code}")

    assert study.point_drift(fails, 31).startswith("unsolved: no operating point at code")
    assert study.point_drift(lambda code: False, 31) == "unsolved: code 63 does not latch"
    # a code above the edge that holds again
    assert study.point_drift(lambda code: code == 33, 31).startswith("unsolved: code 34 does not latch")


def test_unsolved_point_stays_in_the_row(monkeypatch, tmp_path):
    prediction = study.predict.Prediction(31, "operating point", shifts={"cross_p": 1e-3})
    monkeypatch.setattr(study.design_file, "sized", lambda: {})
    monkeypatch.setattr(study.measure, "kit_models", lambda process, seed: ())
    monkeypatch.setattr(study.operating, "run_op", lambda *args: None)
    monkeypatch.setattr(study.predict, "sample", lambda *args: prediction)

    def latches(design, conditions, code, shifts, folder, resistance):
        if conditions.temp == 125.0:
            raise stage.StageError("singular operating point")
        return code >= 31

    monkeypatch.setattr(study.stage, "latches", latches)
    found = study.one(("netlist", "ff", 7, str(tmp_path), False))
    hot = [found[f"drift_125C_{vdd}V"] for vdd in ("1.14", "1.2", "1.26")]
    assert hot == ["unsolved: singular operating point"] * 3
    assert found["drift_-40C_1.14V"] == found["drift_27C_1.26V"] == 0

    rows = study.read_rows(write(tmp_path / "run.csv", [found]), ["ff"], [7])
    assert rows[0]["drifts"]["125C_1.2V"].startswith("unsolved")
    assert not study.within_guard(rows[0])
    assert study.worst(study.drifts(rows), -1) == (0, "ff", 7, "-40C_1.14V")
    with pytest.raises(study.StudyError, match="3 points unsolved"):
        study.least_guard(rows, [])


def test_failed_prediction_leaves_every_point_unsolved(monkeypatch, tmp_path):
    def fails(*args):
        raise study.measure.BenchError("ngspice did not converge")

    monkeypatch.setattr(study.design_file, "sized", lambda: {})
    monkeypatch.setattr(study.measure, "kit_models", lambda process, seed: ())
    monkeypatch.setattr(study.operating, "run_op", fails)
    found = study.one(("netlist", "ss", 4, str(tmp_path), False))
    assert found["failure"] == "prediction: ngspice did not converge"
    cells = [found[f"drift_{study.point_name(*point)}"] for point in study.POINTS["ss"]]
    assert cells == ["unsolved: no prediction"] * 8
    rows = study.read_rows(write(tmp_path / "run.csv", [found]), ["ss"], [4])
    assert not study.within_guard(rows[0]) and not study.bracketed(rows)


# ------------------------------------------------------------------------------
# Worst, least and greatest
# ------------------------------------------------------------------------------
def test_worst_drift_in_both_orders():
    rows = parsed([row(seed=1, drifts={"-40C_1.14V": -1, "-40C_1.26V": 2, "27C_1.26V": -3, "125C_1.26V": 1}),
                   row(seed=2, drifts={"-40C_1.2V": 4, "125C_1.14V": -2, "125C_1.2V": 3})])
    for order in (rows, rows[::-1]):
        assert study.worst(study.drifts(order), -1) == (-3, "tt", 1, "27C_1.26V")
        assert study.worst(study.drifts(order), 1) == (4, "tt", 2, "-40C_1.2V")


def test_worst_of_equal_drifts_is_the_lowest_seed():
    rows = parsed([row(seed=9, drifts={"-40C_1.14V": -4}), row(seed=3, drifts={"125C_1.26V": -4})])
    for order in (rows, rows[::-1]):
        assert study.worst(study.drifts(order), -1) == (-4, "tt", 3, "125C_1.26V")
    assert study.worst([], -1) is None


def test_latch_range_in_both_orders():
    rows = parsed([row(seed=1, predicted=31), row(seed=2, predicted=17), row(seed=3, predicted=45)])
    assert study.latch_range(rows) == ((17, 2), (45, 3))
    assert study.latch_range(rows[::-1]) == ((17, 2), (45, 3))


@pytest.mark.parametrize("drifts, within", [({"-40C_1.14V": GUARD, "125C_1.26V": -GUARD}, True),
                                            ({"-40C_1.14V": GUARD + 1}, False),
                                            ({"125C_1.26V": -GUARD - 1}, False)])
def test_guard_just_inside_and_just_past(drifts, within):
    assert study.within_guard(parsed([row(drifts=drifts)])[0]) is within


@pytest.mark.parametrize("predicted, inside", [(4, True), (59, True), (3, False), (60, False)])
def test_range_just_inside_and_just_past_the_spare(predicted, inside):
    assert study.bracketed(parsed([row(predicted=31), row(seed=2, predicted=predicted)])) is inside


def test_least_guard_from_drift_and_code_error():
    first, second = {"-40C_1.14V": -GUARD - 2, "27C_1.14V": 1}, {"125C_1.26V": -1}
    rows = parsed([row(seed=1, drifts=first), row(seed=2, drifts=second)])
    searched = parsed([row(seed=1, drifts=first, found_latch=31, code_error_signed_lsb=0),
                       row(seed=2, drifts=second, found_latch=30, code_error_signed_lsb=1)])
    assert study.least_guard(rows, searched) == GUARD + 3
    assert study.least_guard(rows[::-1], searched[::-1]) == GUARD + 3
    assert study.least_guard(rows[1:], searched[:1]) == GUARD
    assert study.error_counts(searched) == ({0: 1, 1: 1}, 0)


@pytest.mark.parametrize("low, error, past", [(-GUARD, 0, 0), (-GUARD - 1, 0, 1), (-GUARD, 1, 1), (0, -1, 0)])
def test_least_guard_just_at_and_just_past_the_guard(low, error, past):
    drifts = {"125C_1.14V": low}
    rows = parsed([row(drifts=drifts)])
    searched = parsed([row(drifts=drifts, found_latch=31, code_error_signed_lsb=error)])
    assert study.least_guard(rows, searched) == GUARD + past


def test_least_guard_without_every_code_error_fails():
    rows = parsed([row()])
    searched = parsed([row(found_latch="", failure="search: code 63 does not latch")])
    assert study.error_counts(searched) == ({}, 1)
    with pytest.raises(study.StudyError, match="1 of 1 searches"):
        study.least_guard(rows, searched)


# ------------------------------------------------------------------------------
# Missing and garbled results
# ------------------------------------------------------------------------------
def test_results_are_read_back(tmp_path):
    path = write(tmp_path / "run.csv", [row(seed=1, drifts={"-40C_1.14V": 1, "125C_1.2V": 2, "27C_1.26V": -2}),
                                        row(seed=2)])
    rows = study.read_rows(path, ["tt"], [1, 2])
    assert [entry["drifts"]["27C_1.26V"] for entry in rows] == [-2, 0]


def test_missing_file_fails(tmp_path):
    with pytest.raises(study.StudyError, match="No such file"):
        study.read_rows(tmp_path / "none.csv", ["tt"], [1])
    assert study.main(["--summary", str(tmp_path / "none.csv"), "--seeds", "1"]) == 1


@pytest.mark.parametrize("change, message", [
    ({"drift_27C_1.14V": "two"}, "not a whole number"),
    ({"drift_27C_1.14V": "1.5"}, "not a whole number"),
    ({"drift_27C_1.14V": ""}, "no drift at 27C_1.14V"),
    ({"predicted_latch": ""}, "neither a predicted latch code nor a failure"),
    ({"process": "sf"}, "process 'sf'"),
    ({"seed": ""}, "seed is ''"),
])
def test_garbled_row_fails(tmp_path, change, message):
    path = write(tmp_path / "run.csv", [row() | change])
    with pytest.raises(study.StudyError, match=message):
        study.read_rows(path, ["tt"], [1])


def test_drift_at_a_point_the_process_does_not_run_fails(monkeypatch, tmp_path):
    path = write(tmp_path / "run.csv", [row()])
    monkeypatch.setitem(study.POINTS, "tt", study.SHARED[1:])
    with pytest.raises(study.StudyError, match="drift at -40C_1.14V, which the study does not run at tt"):
        study.read_rows(path, ["tt"], [1])


def test_missing_duplicate_or_extra_row_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no row of tt seed 2"):
        study.read_rows(write(tmp_path / "one.csv", [row()]), ["tt"], [1, 2])
    with pytest.raises(study.StudyError, match="appears twice"):
        study.read_rows(write(tmp_path / "twice.csv", [row(), row()]), ["tt"], [1])
    with pytest.raises(study.StudyError, match="not asked for, tt seed 2"):
        study.read_rows(write(tmp_path / "extra.csv", [row(), row(seed=2)]), ["tt"], [1])


def test_garbled_header_or_short_line_fails(tmp_path):
    path = write(tmp_path / "run.csv", [row()])
    text = path.read_text()
    (tmp_path / "header.csv").write_text(text.replace("predicted_latch", "latch", 1))
    with pytest.raises(study.StudyError, match="the header is not"):
        study.read_rows(tmp_path / "header.csv", ["tt"], [1])
    (tmp_path / "short.csv").write_text(text.splitlines()[0] + "\ntt,1,31\n")
    with pytest.raises(study.StudyError, match="fields expected"):
        study.read_rows(tmp_path / "short.csv", ["tt"], [1])
    (tmp_path / "empty.csv").write_text("")
    with pytest.raises(study.StudyError, match="the header is not"):
        study.read_rows(tmp_path / "empty.csv", ["tt"], [1])


def test_search_row_without_its_code_fails(tmp_path):
    path = write(tmp_path / "search.csv", [row(found_latch="31", code_error_signed_lsb="")])
    with pytest.raises(study.StudyError, match="code error is ''"):
        study.read_rows(path, ["tt"], [1], searched=True)
    path = write(tmp_path / "search.csv", [row()])
    with pytest.raises(study.StudyError, match="neither a found latch code nor a failure"):
        study.read_rows(path, ["tt"], [1], searched=True)


def test_runs_that_disagree_fail():
    rows = parsed([row(drifts={"125C_1.14V": 1})])
    searched = parsed([row(drifts={"125C_1.14V": 2}, found_latch=31, code_error_signed_lsb=0)])
    with pytest.raises(study.StudyError, match="predict differently"):
        study.agree(rows, searched)
