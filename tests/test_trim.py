# ==============================================================================
# test_trim.py
# Latch search, trim codes and mismatch sampling
# ==============================================================================
import tomllib
from pathlib import Path

import pytest

from haavo import measure, trim
from haavo.views import spice


# ------------------------------------------------------------------------------
# Search on a synthetic monotone stage
# ------------------------------------------------------------------------------
def stage(edge):
    tried = []

    def latches(code):
        tried.append(code)
        return code >= edge

    return latches, tried


# the lowest edge leaves exactly the guard below its best code
@pytest.mark.parametrize("edge", [1 + trim.GUARD, 17, 32, 33, 62, 63])
def test_search_finds_the_edge(edge):
    latches, tried = stage(edge)
    search = trim.find_latch(latches)
    assert search.failure == ""
    # without a prediction the best code found stands in for the trimmed code
    assert (search.latch, search.best, search.predicted, search.trimmed) == (edge, edge - 1, None,
                                                                              edge - 1 - trim.GUARD)
    assert search.error is None
    assert search.measured == edge - 1 - trim.GUARD
    assert len(tried) == len(set(tried)) <= 9


def test_edge_is_confirmed_by_the_next_code():
    latches, tried = stage(40)
    trim.find_latch(latches)
    assert {39, 40, 41} <= set(tried)


def test_code_zero_latching_fails():
    latches, tried = stage(0)
    search = trim.find_latch(latches)
    assert search.failure == "code 0 already latches"
    assert search.latch is None and search.trimmed is None
    assert search.measured == 0
    assert tried == [0]


def test_no_latching_code_fails():
    latches, _ = stage(64)
    search = trim.find_latch(latches)
    assert search.failure == "code 63 does not latch"
    assert search.latch is None
    assert search.measured == 63


@pytest.mark.parametrize("edge", [1, 2])
def test_edge_too_low_for_the_guard_fails(edge):
    search = trim.find_latch(stage(edge)[0])
    assert search.latch == edge
    assert "guard" in search.failure
    assert search.trimmed is None and search.measured == 0


def test_edge_not_confirmed_fails():
    search = trim.find_latch(lambda code: code == 33 or code >= 35)
    assert search.latch == 33
    assert search.failure == "code 34 does not latch, although code 33 does"


@pytest.mark.parametrize("edge, start", [(32, 32), (32, 31), (32, 33), (32, 29), (32, 35), (32, 20), (32, 50),
                                         (1 + trim.GUARD, 10), (62, 55), (5, 0), (60, 63)])
def test_search_from_a_start_finds_the_edge(edge, start):
    latches, tried = stage(edge)
    search = trim.find_latch(latches, start=start)
    assert search.failure == "" and search.latch == edge
    assert {edge - 1, edge} <= set(tried)
    assert len(tried) == len(set(tried))


@pytest.mark.parametrize("start", [31, 32])
def test_good_start_needs_few_codes(start):
    latches, tried = stage(32)
    trim.find_latch(latches, start=start)
    assert len(tried) <= 3


@pytest.mark.parametrize("start", [0, 30, 63])
def test_search_from_a_start_reports_the_ends(start):
    assert trim.find_latch(stage(0)[0], start=start).failure == "code 0 already latches"
    assert trim.find_latch(stage(64)[0], start=start).failure == "code 63 does not latch"


@pytest.mark.parametrize("edge", [28, 29, 35, 36])
def test_search_around_a_prediction_finds_the_edge_within_four_codes(edge):
    latches, tried = stage(edge)
    search = trim.find_latch(latches, start=32, widen=False)
    assert search.failure == "" and search.latch == edge
    assert all(27 <= code <= 37 for code in tried)


@pytest.mark.parametrize("edge", [27, 37, 5, 60])
def test_search_around_a_prediction_reports_an_edge_past_four_codes(edge):
    latches, tried = stage(edge)
    search = trim.find_latch(latches, start=32, widen=False)
    assert search.latch is None and search.failure == "no latch edge within 4 codes of code 32"
    assert all(27 <= code <= 36 for code in tried)


def test_codes_of_a_predicted_search():
    search = trim.find_latch(stage(34)[0], start=32, widen=False)
    search.predicted = 31
    assert (search.best, search.trimmed, search.error) == (33, 31 - trim.GUARD, -2)
    search.predicted = 34
    assert (search.trimmed, search.error, search.measured) == (34 - trim.GUARD, 1, 34 - trim.GUARD)


def test_guard_of_four():
    """At least two codes, and four to hold the worst mismatch sample's own
    drift over the sizing step's grid (3 codes) with the largest positive
    code error of the schematic search (1 code)."""
    assert trim.GUARD == 4


# ------------------------------------------------------------------------------
# Printed code error
# ------------------------------------------------------------------------------
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "amplifier.limits.toml"


def predicted_figures(error):
    """The bench's figures for an edge at code 34 and a predicted latch code
    error codes away from it, searched as the bench searches."""
    predicted = 34 + error
    search = trim.find_latch(stage(34)[0], start=predicted, widen=False, predicted=predicted - 1)
    assert search.failure == ""
    return trim.search_figures(search)


def row_max(name):
    with LIMITS.open("rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    assert rows[name]["figure"] == "trim.code_error_lsb" and "min" not in rows[name]
    return rows[name]["max"]


@pytest.mark.parametrize("error, size", [(-2, 2), (-1, 1), (0, 0), (1, 1), (2, 2)])
def test_code_error_is_printed_by_size_and_by_sign(error, size):
    figures = predicted_figures(error)
    assert (figures["best_code"], figures["predicted_code"]) == (33, 33 + error)
    assert figures["code_error_lsb"] == size
    assert figures["code_error_signed_lsb"] == error
    assert all(type(value) is int for value in figures.values())


@pytest.mark.parametrize("name", ["trim_prediction", "trim_prediction_mismatch"])
@pytest.mark.parametrize("error, meets", [(-2, False), (-1, True), (0, True), (1, True), (2, False)])
def test_rows_hold_the_error_either_way(name, error, meets):
    assert (predicted_figures(error)["code_error_lsb"] <= row_max(name)) is meets


def test_search_without_a_prediction_prints_no_code_error():
    figures = trim.search_figures(trim.find_latch(stage(34)[0]))
    assert figures == {"latch_code": 34, "best_code": 33, "trimmed_code": 33 - trim.GUARD}


def test_missed_search_prints_no_code_error():
    search = trim.find_latch(stage(40)[0], start=32, widen=False, predicted=31)
    assert search.failure
    assert trim.search_figures(search) == {"predicted_code": 31, "trimmed_code": 31 - trim.GUARD}


@pytest.mark.parametrize("name, value", [("predicted", 33.0), ("predicted", "33"), ("predicted", True),
                                         ("latch", 34.0), ("latch", False)])
def test_code_that_is_not_whole_fails(name, value):
    search = trim.find_latch(stage(34)[0], start=34, widen=False, predicted=33)
    setattr(search, name, value)
    with pytest.raises(measure.BenchError, match="not a whole number"):
        trim.search_figures(search)


# ------------------------------------------------------------------------------
# Offset, psrr and cmrr of a run
# ------------------------------------------------------------------------------
REJECTION = "from_supply_re = 0.1\nfrom_supply_im = 0\nfrom_cm_re = 0.01\nfrom_cm_im = 0\n"


def mid_levels(rout=2e7, input_diff=-4e-4):
    return [measure.Level(outp, rout if index == measure.MID else 2e7, outp, 1.2 - outp, input_diff, 4e-5,
                          complex(1000.0, 0.0)) for index, outp in enumerate(measure.LEVELS)]


def test_offset_and_rejection_of_a_run():
    notes = []
    figures = trim.offset_and_rejection(mid_levels(), REJECTION, False, notes)
    assert figures == pytest.approx({"offset_mv": -0.4, "psrr_db": 80.0, "cmrr_db": 100.0})
    assert notes == []


def test_failed_search_fails_psrr_and_cmrr():
    figures = trim.offset_and_rejection(mid_levels(), REJECTION, True, [])
    assert figures["psrr_db"] == pytest.approx(-80.0) and figures["cmrr_db"] == pytest.approx(-100.0)
    assert figures["offset_mv"] == pytest.approx(-0.4)


def test_run_without_the_rejection_lines_prints_only_the_offset():
    notes = []
    figures = trim.offset_and_rejection(mid_levels(), REJECTION.replace("from_cm_re = 0.01\n", ""), False, notes)
    assert set(figures) == {"offset_mv"}
    assert notes == ["psrr and cmrr not measured: ngspice log lacks the rejection run's from_cm_re"]


def test_symmetric_run_prints_no_rejection():
    notes = []
    text = REJECTION.replace("0.1", "0").replace("0.01", "0")
    figures = trim.offset_and_rejection(mid_levels(), text, False, notes)
    assert set(figures) == {"offset_mv"}
    assert [note.split()[0] for note in notes] == ["psrr_db", "cmrr_db"]


def test_latched_mid_level_prints_no_offset():
    notes = []
    figures = trim.offset_and_rejection(mid_levels(rout=-1e6), REJECTION, False, notes)
    assert "offset_mv" not in figures
    assert notes == ["offset not measured: the mid level latches"]
    assert figures["psrr_db"] < 0 and figures["cmrr_db"] < 0


# ------------------------------------------------------------------------------
# Mismatch sample in separate processes
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def amplifier(tmp_path_factory):
    path = tmp_path_factory.mktemp("netlist") / "amplifier.spice"
    path.write_text(spice.netlist())
    return path


def offset(netlist, folder, seed, code):
    models = measure.Models(measure.kit_models("tt", seed), 27.0, 1.2)
    levels, _ = measure.run_code(models, netlist, code, 27.0, 1.2, folder, full=True)
    return levels[measure.MID].input_diff


def test_same_seed_gives_the_same_offset(amplifier, tmp_path):
    first = offset(amplifier, tmp_path / "first", 11, 20)
    second = offset(amplifier, tmp_path / "second", 11, 20)
    other = offset(amplifier, tmp_path / "other", 12, 20)
    assert first == second
    assert abs(first - other) > 1e-5


def test_predicted_code_too_low_for_the_guard_fails():
    search = trim.find_latch(stage(3)[0], start=3, widen=False, predicted=1)
    assert search.latch == 3 and search.trimmed is None and "guard" in search.failure
