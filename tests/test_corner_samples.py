# ==============================================================================
# test_corner_samples.py
# Mismatch samples of the trim bench at one corner
# ==============================================================================
import importlib.util
import math

import pytest

from haavo import ROOT

spec = importlib.util.spec_from_file_location("corner_samples", ROOT / "benches" / "corner_samples.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

PRINTED = """\
predicted_code = 26
best_code = 26
trimmed_code = 22
code_error_signed_lsb = 0
gain_mid_db = 68.5
gain_swing_db = 55.9
rout_min_mohm = 17.8
supply_ua = 35.1
cm_error_mv = 6.2
"""


def row(seed, swing, cm):
    return {"corner": "ss_hot", "seed": seed, "gain_swing_db": swing, "cm_error_mv": cm, "failure": ""}


def test_figures_are_read_from_the_bench():
    found = study.figures(PRINTED)
    assert found["gain_swing_db"] == 55.9 and found["cm_error_mv"] == 6.2 and found["trimmed_code"] == 22


def test_missing_figure_fails():
    with pytest.raises(study.StudyError, match="cm_error_mv"):
        study.figures(PRINTED.replace("cm_error_mv = 6.2\n", ""))


def test_garbled_figure_fails():
    with pytest.raises(study.StudyError, match="unreadable"):
        study.figures(PRINTED.replace("gain_swing_db = 55.9", "gain_swing_db = 55.9dB"))


@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_least_gain_and_largest_error(order):
    rows = [row(3, 55.2, 11.0), row(7, 54.1, 19.9), row(9, 56.0, 4.0)][::order]
    found = study.summary(rows)
    assert (found["least_gain_swing_db"], found["least_seed"]) == (54.1, 7)
    assert (found["largest_cm_error_mv"], found["largest_seed"]) == (19.9, 7)


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_a_spoiled_gain_as_the_least(order):
    rows = [row(1, 55.0, 8.0), row(2, -56.0, 20.4)][::order]
    found = study.summary(rows)
    assert found["least_seed"] == 2 and found["largest_seed"] == 2


def test_summary_with_a_failed_sample_fails():
    rows = [row(1, 55.0, 8.0), {"corner": "ss_hot", "seed": 2, "failure": "trim bench: no operating point"}]
    with pytest.raises(study.StudyError, match="samples without figures: 2"):
        study.summary(rows)


def test_summary_of_nothing_fails():
    with pytest.raises(study.StudyError, match="no sample"):
        study.summary([])


def test_summary_with_a_nan_fails():
    with pytest.raises(study.StudyError, match="not a number"):
        study.summary([row(1, math.nan, 8.0)])
