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
