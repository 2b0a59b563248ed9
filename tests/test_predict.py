# ==============================================================================
# test_predict.py
# Trim prediction: codes, worst errors, failures, a hand calculation and ngspice
# ==============================================================================
import copy
import dataclasses
import math

import pytest

from haavo import measure, operating, predict, stage, tables, trim
from haavo import design as design_file
from haavo.views import spice


@pytest.fixture(scope="module")
def design():
    return design_file.sized()


# ------------------------------------------------------------------------------
# Codes and errors
# ------------------------------------------------------------------------------
def test_codes_follow_the_latch_code():
    prediction = predict.Prediction(31, "model")
    assert (prediction.best, prediction.trimmed) == (30, 30 - trim.GUARD)


@pytest.mark.parametrize("predicted, found, error, hit", [(30, 30, 0, True), (31, 30, 1, True), (29, 30, -1, True),
                                                          (32, 30, 2, False), (28, 30, -2, False)])
def test_error_just_inside_and_just_outside_one_lsb(predicted, found, error, hit):
    assert predict.error_lsb(predicted, found) == error
    assert predict.hit(error) is hit


@pytest.mark.parametrize("value", [None, 30.0, True, "30"])
def test_error_of_a_code_that_is_not_whole_fails(value):
    with pytest.raises(predict.PredictError, match="not a whole number"):
        predict.error_lsb(value, 30)
    with pytest.raises(predict.PredictError, match="not a whole number"):
        predict.error_lsb(30, value)


def test_worst_error_in_both_orders():
    errors = [("tt", 0), ("ss_hot", -2), ("ff_cold", 1)]
    assert predict.worst_error(errors) == ("ss_hot", -2)
    assert predict.worst_error(errors[::-1]) == ("ss_hot", -2)
    # of equal sizes, the one that sets the trimmed code nearer the latch
    assert predict.worst_error([("tt", -1), ("ss", 1)]) == ("ss", 1)
    assert predict.worst_error([("ss", 1), ("tt", -1)]) == ("ss", 1)


@pytest.mark.parametrize("errors", [[], [("tt", None)], [("tt", 1.5)]])
def test_worst_error_of_nothing_or_garbage_fails(errors):
    with pytest.raises(predict.PredictError):
        predict.worst_error(errors)


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------
def test_missing_table_fails(design, tmp_path):
    with pytest.raises(predict.PredictError, match="no tables of tt at 27 C"):
        predict.corner(design, "tt", folder=tmp_path)


def test_design_without_the_dac_fails(design):
    broken = copy.deepcopy(design)
    del broken["dac"]
    with pytest.raises(predict.PredictError, match="no \\[dac\\]"):
        predict.corner(broken, "tt")


# ------------------------------------------------------------------------------
# Threshold shifts
# ------------------------------------------------------------------------------
def test_shift_gives_back_the_measured_current(design):
    """A shift found from a current that the table gives at a 10 mV higher
    threshold is 10 mV, for an NMOS and a PMOS."""
    table = tables.load("tt", 27.0)
    parts, _ = stage.elements(design, operating.OP_CODE, 1.2)
    for name, voltages in (("load_lower_p", {"d": 0.08, "g": 0.29, "s": 0.0, "b": 0.0}),
                           ("cross_p", {"d": 0.08, "g": 0.08, "s": 0.75, "b": 1.2})):
        part = next(part for part in parts if part.names[0] == name)
        sign = part.sign
        vgs, vds = sign * (voltages["g"] - voltages["s"]), sign * (voltages["d"] - voltages["s"])
        vsb = sign * (voltages["s"] - voltages["b"])
        current = table.point(part.geometry, vgs - 0.010, vds, vsb, part.fingers)["id"]
        assert predict._shift(table, part, (current, voltages)) == pytest.approx(0.010, abs=1e-6)
        # drain and source given the other way round: the same device
        turned = voltages | {"d": voltages["s"], "s": voltages["d"]}
        assert predict._shift(table, part, (current, turned)) == pytest.approx(0.010, abs=1e-6)


def test_shift_beyond_its_limit_fails(design):
    table = tables.load("tt", 27.0)
    parts, _ = stage.elements(design, operating.OP_CODE, 1.2)
    part = next(part for part in parts if part.names[0] == "load_lower_p")
    with pytest.raises(predict.PredictError, match="no threshold shift of load_lower_p"):
        predict._shift(table, part, (1.0, {"d": 0.08, "g": 0.29, "s": 0.0, "b": 0.0}))


# ------------------------------------------------------------------------------
# Hand calculation of the latch condition at mid-output
# ------------------------------------------------------------------------------
def margin(point):
    """gm of one cross device less what it must cancel at X, by hand from the
    table values of the point: the lower, input and cross devices' gds at X, and
    the top source's conductance seen through the upper device,
    Gtop (gm2 + gds2) / (Gtop + gds2). The stage latches where it is positive."""
    values = {name: point.element(name)[1] for name in ("load_lower_p", "input_n", "cross_p", "load_upper_p",
                                                        "top_lower_p", "top_upper_p")}
    top_gm = values["top_upper_p"]["gm"] + values["top_upper_p"]["gmb"]
    g_top = values["top_lower_p"]["gds"] * values["top_upper_p"]["gds"] / (
        values["top_lower_p"]["gds"] + top_gm + values["top_upper_p"]["gds"])
    gm2 = values["load_upper_p"]["gm"] + values["load_upper_p"]["gmb"]
    gds2 = values["load_upper_p"]["gds"]
    at_x = values["load_lower_p"]["gds"] + values["input_n"]["gds"] + values["cross_p"]["gds"]
    return values["cross_p"]["gm"] - at_x - g_top * (gm2 + gds2) / (g_top + gds2)


def test_prediction_agrees_with_a_hand_calculation(design):
    """The corner's predicted latch code is the first code at which the hand
    condition holds at mid-output, where the stage latches first. The hand
    condition reads the same table values, so a factor of 2 in the conductance
    that the model gives the cross pair would move the predicted code by tens of
    codes away from it. A pair drawn twice as wide is a fault of the sizes, which
    the search in ngspice below catches instead."""
    prediction = predict.corner(design, "tt")
    conditions = stage.Conditions("tt", 27.0, 1.2)
    below = stage.solve(design, conditions, prediction.best, measure.LEVELS[measure.MID])
    at = stage.solve(design, conditions, prediction.latch, measure.LEVELS[measure.MID])
    assert margin(below) < 0 < margin(at)
    # the margin is a small part of the cross pair's gm, so half or twice it fails
    gm = at.element("cross_p")[1]["gm"]
    assert abs(margin(at)) < 0.05 * gm and abs(margin(below)) < 0.05 * gm


def test_equation_3_gives_the_stage_output_resistance(design):
    point = stage.solve(design, stage.Conditions("tt", 27.0, 1.2), 27, 0.4)
    assert predict.output_resistance(point) == pytest.approx(point.rout(), rel=1e-6)
    load, negative = point.negative_resistance()
    assert 0 < load < negative


def test_load_resistance_against_the_per_side_model(design):
    """At mid-output the load's Rout, with the cross pair's gm taken out of the
    matrix, is twice 1 / (Gtop + Gload) of one side with D of the load alone."""
    point = stage.solve(design, stage.Conditions("tt", 27.0, 1.2), 27, measure.LEVELS[measure.MID])
    side = dataclasses.replace(point.stage().p, gm_cross=0.0)
    assert point.load_rout() == pytest.approx(2 / side.g_out, rel=1e-4)
    # with the pair in, the resistance is many times larger near the latch
    assert point.rout() > 10 * point.load_rout()


# ------------------------------------------------------------------------------
# Against ngspice on the schematic
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    path = tmp_path_factory.mktemp("netlist") / "amplifier.spice"
    path.write_text(spice.netlist())
    return path


def found_best(schematic, folder, process, seed, start):
    models = measure.Models(measure.kit_models(process, seed), 27.0, 1.2)
    search = trim.find_latch(trim.latch_test(models, schematic, folder, None, "amplifier", 27.0), start=start)
    assert search.latch is not None, search.failure
    return search.best


def test_corner_prediction_matches_the_search(design, schematic, tmp_path):
    """The prediction test of the fault model_sign_flipped: the tt corner's code from
    the model alone, against the schematic's search in ngspice."""
    try:
        prediction = predict.corner(design, "tt")
    except predict.PredictError as error:
        pytest.fail(f"prediction at tt: failed, {error}")
    found = found_best(schematic, tmp_path, "tt", None, prediction.latch)
    error = predict.error_lsb(prediction.best, found)
    assert predict.hit(error), f"prediction at tt: missed, predicted best code {prediction.best}, found {found}"


def test_sample_prediction_matches_the_search(design, schematic, tmp_path):
    """One mismatch sample of the schematic, from its operating point."""
    models = measure.Models(measure.kit_models("tt", 3), 27.0, 1.2)
    prediction = predict.sample(design, "tt", operating.run_op(models, schematic, tmp_path / "op", design))
    assert prediction.shifts and max(abs(shift) for shift in prediction.shifts.values()) > 1e-3
    found = found_best(schematic, tmp_path / "search", "tt", 3, prediction.latch)
    error = predict.error_lsb(prediction.best, found)
    assert predict.hit(error), f"prediction missed at tt seed 3: predicted best code {prediction.best}, found {found}"


def test_nominal_operating_point_gives_no_shift(design, schematic, tmp_path):
    """The tables come from the same models, so a sample without mismatch reads as
    shifts of less than 0.1 mV."""
    models = measure.Models(measure.kit_models("tt"), 27.0, 1.2)
    shifts = predict.infer_shifts(design, "tt", operating.run_op(models, schematic, tmp_path, design))
    assert max(abs(shift) for shift in shifts.values()) < 1e-4
    assert math.isfinite(sum(shifts.values()))


# ------------------------------------------------------------------------------
# Search of the model
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("edge, most", [(37, 7), (31, 3), (32, 3), (30, 4), (25, 7), (63, 8), (1, 10)])
def test_bracket_doubles_towards_the_edge(edge, most):
    """From code 31, an edge some codes away is bracketed in steps of 1, 2, 4
    and so on, either way, and the search then finds it exactly."""
    calls = []

    def latches(code):
        calls.append(code)
        return code >= edge

    low, high = predict._bracket(latches, 31)
    assert low < edge <= high or (high == trim.HIGHEST and edge > high)
    search = trim.find_latch(latches, low, high)
    assert search.latch == edge
    assert len(set(calls)) <= most, sorted(set(calls))


@pytest.mark.parametrize("edge, failure", [(0, "code 0 already latches"), (64, "code 63 does not latch")])
def test_bracket_leaves_the_range_ends_to_the_search(edge, failure):
    def latches(code):
        return code >= edge

    search = trim.find_latch(latches, *predict._bracket(latches, 31))
    assert search.latch is None and failure in search.failure

