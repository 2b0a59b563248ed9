# ==============================================================================
# test_swing_study.py
# Output-branch variants of the gain study
# ==============================================================================
import importlib.util

import pytest

from haavo import ROOT, circuit, design, stage

spec = importlib.util.spec_from_file_location("swing_study", ROOT / "benches" / "swing_study.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)


@pytest.fixture(scope="module")
def base():
    return design.load()


def test_variant_changes_only_its_devices(base):
    before = dict(base["sizes"])
    sizes = study.variant(base, study.VARIANTS["top_half_small_cross"])["sizes"]
    assert (sizes["top_upper"].l, sizes["load_lower"].fingers, sizes["cross"].finger_w) == (16.0, 4, 1.0)
    assert sizes["input"] == before["input"]
    assert base["sizes"] == before


def test_equal_length_variant_is_the_earlier_output_branch(base):
    sizes = study.variant(base, study.VARIANTS["equal_length"])["sizes"]
    assert (sizes["top_upper"].l, sizes["load_lower"].fingers, sizes["load_upper"].fingers) == (8.0, 8, 5)
    assert (sizes["cross"].finger_w, sizes["cross"].fingers) == (2.0, 6)
    assert (sizes["cm_sense_p"].finger_w, sizes["cm_mirror_p"].finger_w) == (1.0, 4.0)


def test_replica_takes_the_load_geometry(base):
    sizes = study.variant(base, study.VARIANTS["top_half_l4"])
    found = study.with_replica(sizes, 6, 4, 3)["sizes"]
    assert (found["cm_diode_lower"].l, found["cm_diode_lower"].fingers) == (4.0, 6)
    assert (found["cm_diode_upper"].finger_w, found["cm_diode_upper"].fingers) == (4.0, 4)
    assert found["cm_bias_lower"].fingers == found["cm_bias_upper"].fingers == 3


def test_every_variant_builds_its_devices(base):
    for name, entry in study.VARIANTS.items():
        assert circuit.devices(study.variant(base, entry)), name


@pytest.mark.parametrize("order", [1, -1])
def test_best_replica_takes_the_least_worst_error(order):
    trials = [((4, 4, 2), [3.0, -12.5, 8.0]), ((6, 5, 3), [-9.0, 10.0, -11.0])][::order]
    replica, errors = study.best_replica(trials)
    assert replica == (6, 5, 3) and errors == [-9.0, 10.0, -11.0]


def test_best_replica_weighs_negative_errors_by_size():
    trials = [((4, 4, 2), [-15.0, 1.0, 1.0]), ((8, 8, 4), [14.0, 14.0, 14.0])]
    assert study.best_replica(trials)[0] == (8, 8, 4)


def test_best_replica_skips_a_failed_trial():
    trials = [((4, 4, 2), None), ((6, 5, 3), [20.0, 1.0, 1.0])]
    assert study.best_replica(trials)[0] == (6, 5, 3)


def test_no_solved_replica_fails():
    with pytest.raises(stage.StageError, match="no replica"):
        study.best_replica([((4, 4, 2), None), ((6, 5, 3), [])])


def test_unknown_variant_is_refused():
    with pytest.raises(SystemExit):
        study.main(["no_such_variant"])
