# ==============================================================================
# test_size.py
# Sizing report: specification, worst figures and the written design
# ==============================================================================
import json
import math

import pytest

from haavo import ROOT, circuit, design, measure, size

LIMITS = {row: {"min": 1.0} for row in size.ROWS} | {"supply_current": {"max": 80.0}}


def figures(**changes):
    base = {"gain_mid_db": 65.0, "gain_swing_db": 56.0, "ugf_mhz": 10.0, "phase_margin_deg": 65.0,
            "supply_ua": 50.0, "rout_min_mohm": 5.0, "cm_error_mv": 5.0}
    return base | changes


# ------------------------------------------------------------------------------
# Specification
# ------------------------------------------------------------------------------
def test_specification_gives_corners_and_limits():
    corners, limits = size.specification()
    assert [corner["name"] for corner in corners] == ["tt", "ss_hot", "ff_cold"]
    assert limits["gain_swing"] == {"min": 54.0}
    assert limits["supply_current"] == {"max": 80.0}


@pytest.mark.parametrize("text, message", [
    (None, "No such file"),
    ("kind = [", "specification"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n', "needs"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n[[spec]]\nname = "gain_mid"\nmin = 60\n', "no rows"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n[[spec]]\nname = "gain_mid"\nmin = 60\n', "lacks"),
])
def test_bad_specification_fails(tmp_path, text, message):
    path = tmp_path / "amplifier.limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(size.SizeError, match=message):
        size.specification(path)


# ------------------------------------------------------------------------------
# Worst figures against the limits
# ------------------------------------------------------------------------------
def test_limits_just_past_are_unmet():
    _, limits = size.specification()
    inside = figures(gain_mid_db=60.01, gain_swing_db=54.01, ugf_mhz=5.01, phase_margin_deg=60.01,
                     supply_ua=79.99, rout_min_mohm=0.0011, cm_error_mv=19.99)
    outside = figures(gain_mid_db=59.99, gain_swing_db=53.99, ugf_mhz=4.99, phase_margin_deg=59.99,
                      supply_ua=80.01, rout_min_mohm=0.0009, cm_error_mv=20.01)
    assert all(verdict["met"] for verdict in size.judge({"tt": inside}, limits).values())
    missed = size.judge({"tt": outside}, limits)
    assert not any(verdict["met"] for verdict in missed.values()), missed


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_worst_corner_whatever_the_order(order):
    found = {"tt": figures(gain_swing_db=57.0, supply_ua=40.0), "ss_hot": figures(gain_swing_db=53.0, supply_ua=30.0)}
    verdicts = size.judge({name: found[name] for name in order}, LIMITS)
    assert verdicts["gain_swing"]["at"] == "ss_hot" and verdicts["gain_swing"]["value"] == 53.0
    assert verdicts["supply_current"]["at"] == "tt" and verdicts["supply_current"]["value"] == 40.0


@pytest.mark.parametrize("values", [[("a", 3.0), ("b", 1.0), ("c", 2.0)], [("c", 2.0), ("b", 1.0), ("a", 3.0)]])
def test_least_and_greatest_whatever_the_order(values):
    assert size.worst(values, {"min": 0}) == ("b", 1.0)
    assert size.worst(values, {"max": 0}) == ("a", 3.0)


@pytest.mark.parametrize("values", [[], [("a", math.nan)], [("a", "55")]])
def test_unjudged_values_fail(values):
    with pytest.raises(size.SizeError):
        size.worst(values, {"min": 0})


@pytest.mark.parametrize("name", ["ugf_mhz", "cm_error_mv"])
def test_missing_figure_fails(name):
    broken = figures()
    del broken[name]
    with pytest.raises(size.SizeError, match=name):
        size.judge({"tt": broken}, LIMITS)


# ------------------------------------------------------------------------------
# Design files
# ------------------------------------------------------------------------------
def test_missing_design_file_fails(tmp_path):
    with pytest.raises(design.DesignError, match="No such file"):
        size.run(design_path=tmp_path / "absent.toml", out=tmp_path / "amplifier.json")


def test_garbled_design_file_fails(tmp_path):
    path = tmp_path / "amplifier.toml"
    path.write_text("[device.load_lower\nkind = nmos\n")
    with pytest.raises(design.DesignError, match="amplifier.toml"):
        size.run(design_path=path, out=tmp_path / "amplifier.json")


@pytest.mark.parametrize("text, message", [(None, "run 'haavo size' first"), ("{", "amplifier.json"),
                                           ('{"sizes": []}', "needs conditions and sizes")])
def test_bad_sized_design_fails(tmp_path, text, message):
    path = tmp_path / "amplifier.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(design.DesignError, match=message):
        design.sized(path)


# ------------------------------------------------------------------------------
# The written design
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def written():
    return json.loads(design.SIZED.read_text())


def test_written_design_holds_every_size(written):
    assert design.sized()["sizes"] == design.load()["sizes"]
    assert [device.name for device in circuit.devices()] == [device.name for device in circuit.devices(design.load())]


def test_written_design_reports_every_level(written):
    for report in written["corners"]:
        assert len(report["levels"]) == len(measure.LEVELS)
        assert [level["outp_v"] for level in report["levels"]] == list(measure.LEVELS)
        assert report["trimmed_code"] == report["latch_code"] - 1 - written["guard_codes"]
        for level in report["levels"]:
            assert 0 < level["vx_v"] < 0.3 and level["cross_linear_mv"] > 0


def test_written_gain_follows_the_bench(tmp_path, written):
    tt = next(report for report in written["corners"] if report["corner"] == "tt")
    models = measure.Models(measure.kit_models("tt"), 27.0, 1.2)
    netlist = ROOT / "build" / "netlist" / "amplifier.spice"
    levels, _ = measure.run_code(models, netlist, tt["trimmed_code"], 27.0, 1.2, tmp_path)
    assert max(level.supply for level in levels) * 1e6 == pytest.approx(tt["figures"]["supply_ua"], rel=0.01)
    assert levels[0].rout / 1e6 == pytest.approx(tt["levels"][0]["rout_mohm"], rel=0.02)


# ------------------------------------------------------------------------------
# Drift grid
# ------------------------------------------------------------------------------
def point(process, temp, vdd, drift, latch=30):
    return {"process": process, "temp": temp, "vdd": vdd, "latch_code": None if drift is None else latch + drift,
            "drift_codes": drift}


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_drift_whatever_the_order(reverse):
    points = [point("tt", 27.0, 1.2, 0), point("ss", -40.0, 1.14, -2), point("ff", 125.0, 1.26, 1),
              point("tt", 125.0, 1.14, 2), point("ss", 27.0, 1.26, -1)]
    summary = size.drift_summary(points[::-1] if reverse else points, 2)
    assert summary["worst_down"] == {"codes": -2, "at": "ss -40 C 1.14 V"}
    assert summary["worst_up"] == {"codes": 2, "at": "tt 125 C 1.14 V"}


@pytest.mark.parametrize("drift, within", [(-2, True), (2, True), (-3, False), (3, False)])
def test_drift_just_inside_and_past_the_guard(drift, within):
    summary = size.drift_summary([point("tt", 27.0, 1.2, 0), point("ff", -40.0, 1.26, drift)], 2)
    assert summary["within_guard"] is within
    assert summary["past_guard"] == ([] if within else ["ff -40 C 1.26 V"])


def test_unsolved_point_counts_past_the_guard():
    unsolved = point("ss", -40.0, 1.14, None) | {"failure": "unsolved: no operating point"}
    summary = size.drift_summary([point("tt", 27.0, 1.2, 0), unsolved], 2)
    assert not summary["within_guard"]
    assert summary["past_guard"] == ["ss -40 C 1.14 V"]
    assert summary["worst_down"]["codes"] == 0
    lines = size.drift_lines(summary)
    assert any("unsolved" in line and line.startswith("ss") for line in lines)
    assert any(line.startswith("unsolved at ss -40 C 1.14 V: unsolved: no operating point") for line in lines)


@pytest.mark.parametrize("points", [[], [point("tt", 27.0, 1.2, 0) | {"drift_codes": 1.5}],
                                    [point("tt", 27.0, 1.2, 0) | {"drift_codes": "2"}]])
def test_garbled_drift_grid_fails(points):
    with pytest.raises(size.SizeError):
        size.drift_summary(points, 2)


def test_grid_point_that_does_not_solve_keeps_its_failure(monkeypatch):
    def no_point(*args, **kwargs):
        raise size.stage.StageError("no operating point at code 30")

    monkeypatch.setattr(size.stage, "latches", no_point)
    found = size.grid_point(({}, "ss", -40.0, 1.14, 30, None))
    assert found["drift_codes"] is None and found["latch_code"] is None
    assert found["failure"].startswith("unsolved: no operating point")


def test_grid_point_without_a_trim_is_unsolved(monkeypatch):
    monkeypatch.setattr(size.stage, "latches", lambda sizes, conditions, code, folder=None: code >= 25)
    found = size.grid_point(({}, "tt", 125.0, 1.14, None, None))
    assert found["latch_code"] == 25 and found["drift_codes"] is None
    assert size.grid_point(({}, "tt", 125.0, 1.14, 27, None))["drift_codes"] == -2


def test_written_design_holds_the_whole_grid(written):
    points = written["drift"]["points"]
    assert len(points) == len(size.GRID_PROCESSES) * len(size.GRID_TEMPS) * len(size.GRID_VDDS)
    for report in written["corners"]:
        trim_point = next(found for found in points if (found["process"], found["temp"], found["vdd"])
                          == (report["process"], measure.TRIM_TEMP, measure.TRIM_VDD))
        assert trim_point["drift_codes"] == 0
