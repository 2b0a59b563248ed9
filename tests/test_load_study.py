# ==============================================================================
# test_load_study.py
# Load and reference variants of the drift study
# ==============================================================================
import importlib.util

import pytest

from haavo import ROOT, design, stage

spec = importlib.util.spec_from_file_location("load_study", ROOT / "benches" / "load_study.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)


@pytest.fixture(scope="module")
def base():
    return design.load()


def test_bare_fingers_are_a_two_micron_device(base):
    sizes = study.variant(base, study.VARIANTS["x6_top"])["sizes"]
    assert (sizes["load_upper"].finger_w, sizes["load_upper"].l, sizes["load_upper"].fingers) == (2.0, 2.0, 6)
    assert (sizes["cm_diode_upper"].l, sizes["cm_diode_upper"].fingers) == (2.0, 10)


def test_variant_leaves_the_design_file_alone(base):
    before = dict(base["sizes"])
    found = study.variant(base, study.VARIANTS["built"])
    assert found["dac"]["reference"] == "replica_multiplier"
    assert found["sizes"]["load_upper"].l == 4.0 and found["sizes"]["bias_diode"].l == 2.0
    assert base["sizes"] == before and base["dac"]["reference"] == "top_copy"


def test_every_variant_builds_its_devices(base):
    from haavo import circuit
    for name, entry in study.VARIANTS.items():
        assert circuit.devices(study.variant(base, entry)), name


@pytest.mark.parametrize("edge", [0.8e-6, 3.3e-6, 11.0e-6])
def test_ideal_latch_current_brackets_upwards(monkeypatch, edge):
    monkeypatch.setattr(study.stage, "levels", lambda sizes, conditions, code, current, folder: current)
    monkeypatch.setattr(study.stage, "least_rout", lambda current: 1.0 if current < edge else -1.0)
    found = study.ideal_latch_current({}, None, None)
    assert found == pytest.approx(edge, rel=2e-4)


@pytest.mark.parametrize("edge, message", [(0.4e-6, "latches with"), (80e-6, "does not latch below")])
def test_ideal_latch_current_outside_the_bracket_fails(monkeypatch, edge, message):
    monkeypatch.setattr(study.stage, "levels", lambda sizes, conditions, code, current, folder: current)
    monkeypatch.setattr(study.stage, "least_rout", lambda current: 1.0 if current < edge else -1.0)
    with pytest.raises(stage.StageError, match=message):
        study.ideal_latch_current({}, None, None)


def test_unknown_variant_is_refused():
    with pytest.raises(SystemExit):
        study.arguments(["no_such_variant"], "study", study.VARIANTS)


def test_failed_variant_is_counted_and_writes_nothing(monkeypatch, tmp_path, capsys):
    def failing(name, spec, base, corners, folder, workers):
        raise stage.StageError("no operating point")

    args = study.arguments(["built"], "study", study.VARIANTS)
    assert study.run_variants(args, study.VARIANTS, failing, study.lines, tmp_path) == 1
    assert not list(tmp_path.glob("*.json"))
    assert "built: failed: no operating point" in capsys.readouterr().out


def test_solved_variant_writes_its_file(monkeypatch, tmp_path, capsys):
    result = {"variant": "built", "latch_current_ua": 6.19, "dac_diode_fingers": 52, "seconds": 1.0,
              "corners": [{"corner": "tt", "latch_code": 28, "figures": {"gain_swing_db": 57.0}}],
              "drift": {"points": []}}
    monkeypatch.setattr(study.size, "drift_lines", lambda summary: ["drift table"])
    args = study.arguments(["built"], "study", study.VARIANTS)
    assert study.run_variants(args, study.VARIANTS, lambda *job: result, study.lines, tmp_path) == 0
    assert (tmp_path / "built.json").exists()
    assert "gain_swing_db 57.00" in capsys.readouterr().out
