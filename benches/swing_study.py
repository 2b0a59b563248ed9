#!/usr/bin/env python3
# ==============================================================================
# swing_study.py
# Output-branch variants for the gain over the swing
# ==============================================================================
import copy
import itertools
import sys
import time
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import load_study  # noqa: E402
from haavo import BUILD, measure, size, stage, trim  # noqa: E402
from haavo import design as design_file  # noqa: E402

OUT = BUILD / "studies" / "swing"

# Each variant lists the devices that differ from the equal-length load of
# main at 2ca0d2a as (finger W, L, fingers), its common-mode sensing and
# replica included, so that a run gives the same figures whatever the design
# file now holds. The first trim of a variant runs with that replica, and its
# codes choose the replica and the cmfb standing current again. The DAC diode
# is re-centred.
EQUAL_LENGTH = {"top_lower": (8.0, 1.0, 2), "top_upper": (8.0, 8.0, 2), "load_lower": (3.0, 3.0, 8),
                "load_upper": (3.0, 3.0, 5), "cross": (2.0, 1.0, 6),
                "cm_sense_n": (0.3, 4.0, 1), "cm_sense_p": (1.0, 4.0, 1), "cm_ref_n": (0.3, 4.0, 2),
                "cm_ref_p": (1.0, 4.0, 2), "cm_mirror_p_diode": (4.0, 4.0, 1), "cm_mirror_p": (4.0, 4.0, 1),
                "cm_diode_lower": (3.0, 3.0, 6), "cm_diode_upper": (3.0, 3.0, 6), "cm_bias_lower": (8.0, 1.0, 3),
                "cm_bias_upper": (8.0, 4.0, 3), "dac_diode": (1.0, 4.0, 13)}
VARIANTS = {
    "equal_length":   EQUAL_LENGTH,
    "top_boost":      EQUAL_LENGTH | {"top_lower": (8.0, 4.0, 1), "top_upper": (8.0, 4.0, 4)},
    "top_boost_half": EQUAL_LENGTH | {"top_lower": (8.0, 8.0, 1), "top_upper": (8.0, 16.0, 4),
                                      "load_lower": (3.0, 3.0, 6), "load_upper": (3.0, 3.0, 3)},
    "top_half":       EQUAL_LENGTH | {"top_upper": (8.0, 16.0, 2), "load_lower": (3.0, 3.0, 6),
                                      "load_upper": (3.0, 3.0, 3)},
    "top_half_low_x": EQUAL_LENGTH | {"top_upper": (8.0, 16.0, 2), "load_lower": (3.0, 3.0, 8),
                                      "load_upper": (3.0, 3.0, 3)},
    "top_half_l4":    EQUAL_LENGTH | {"top_upper": (8.0, 16.0, 2), "load_lower": (4.0, 4.0, 4),
                                      "load_upper": (4.0, 4.0, 2)},
    "top_half_small": EQUAL_LENGTH | {"top_upper": (8.0, 16.0, 2), "load_lower": (3.0, 3.0, 4),
                                      "load_upper": (3.0, 3.0, 2)},
    "top_half_small_cross": EQUAL_LENGTH | {"top_upper": (8.0, 16.0, 2), "load_lower": (3.0, 3.0, 4),
                                            "load_upper": (3.0, 3.0, 2), "cross": (1.0, 1.0, 6)},
}

# Replica lower and upper fingers at the load's geometry, and cmfb standing units
REPLICAS = tuple(itertools.product((4, 6, 8), (4, 5, 6, 8, 10), (2, 3, 4)))
CM_LEVELS = (0.6, 0.3)


# ------------------------------------------------------------------------------
# Variant of the design
# ------------------------------------------------------------------------------
def variant(base, spec):
    sizes = copy.deepcopy(base)
    found = sizes["sizes"]
    for role, (width, length, fingers) in spec.items():
        found[role] = replace(found[role], finger_w=width, l=length, fingers=fingers)
    return sizes


def with_replica(sizes, lower, upper, units):
    found = copy.deepcopy(sizes)
    sizes_of = found["sizes"]
    for role, model, fingers in (("cm_diode_lower", "load_lower", lower), ("cm_diode_upper", "load_upper", upper)):
        sizes_of[role] = replace(sizes_of[role], finger_w=sizes_of[model].finger_w, l=sizes_of[model].l,
                                 fingers=fingers)
    for role in ("cm_bias_lower", "cm_bias_upper"):
        sizes_of[role] = replace(sizes_of[role], fingers=units)
    return found


# ------------------------------------------------------------------------------
# Replica choice
# ------------------------------------------------------------------------------
def cm_errors(sizes, corners, codes, folder):
    """Output common-mode error at mid-output and at the 0.3 V level of each
    corner, the larger in size of the two, mV."""
    found = []
    for corner, code in zip(corners, codes):
        conditions = stage.Conditions(corner["process"], corner["temp"], corner["vdd"])
        errors, start = [], None
        for outp in CM_LEVELS:
            point = stage.solve(sizes, conditions, code, outp, start=start, folder=folder)
            start = point.voltages
            errors.append((point.output_cm - measure.VOCM) * 1e3)
        found.append(max(errors, key=abs))
    return found


def best_replica(trials):
    """The trial whose largest error in size is least. trials holds
    (replica, errors) pairs; a trial without errors failed to solve."""
    solved = [(max(map(abs, errors)), replica, errors) for replica, errors in trials if errors]
    if not solved:
        raise stage.StageError("no replica solves at every corner")
    worst, replica, errors = min(solved, key=lambda entry: entry[0])
    return replica, errors


def choose_replica(sizes, corners, codes, folder):
    trials = []
    for replica in REPLICAS:
        try:
            trials.append((replica, cm_errors(with_replica(sizes, *replica), corners, codes, folder)))
        except stage.StageError:
            trials.append((replica, None))
    return best_replica(trials)


# ------------------------------------------------------------------------------
# One variant
# ------------------------------------------------------------------------------
def reports(sizes, corners, folder):
    return [size.corner_report((sizes, corner, folder)) for corner in corners]


def study(name, spec, base, corners, folder, workers):
    started = time.perf_counter()
    sizes = variant(base, spec)
    load_study.centre(sizes, folder)
    codes = [report.get("trimmed_code", 0) for report in reports(sizes, corners, folder)]
    replica, model_errors = choose_replica(sizes, corners, codes, folder)
    sizes = with_replica(sizes, *replica)
    latch, _ = load_study.centre(sizes, folder)
    found = reports(sizes, corners, folder)
    trims = {corner["process"]: report.get("latch_code") for corner, report in zip(corners, found)}
    summary = size.drift_summary(size.drift_grid(sizes, trims, folder, workers), trim.GUARD)
    return {
        "variant": name, "spec": spec, "replica": replica, "replica_errors_mv": model_errors,
        "latch_current_ua": latch * 1e6,
        "dac_diode_fingers": sizes["sizes"]["dac_diode"].fingers * sizes["sizes"]["dac_diode"].instances,
        "corners": [{key: report.get(key) for key in ("corner", "latch_code", "trimmed_code", "figures", "failure")}
                    for report in found],
        "drift": summary, "seconds": time.perf_counter() - started,
    }


def lines(result):
    lower, upper, units = result["replica"]
    return [f"{result['variant']}: latch current {result['latch_current_ua']:.2f} uA at tt, "
            f"DAC diode {result['dac_diode_fingers']} fingers, replica {lower}/{upper} with {units} units, "
            f"{result['seconds']:.0f} s"] + load_study.figure_lines(result)


def main(argv=None):
    args = load_study.arguments(argv, "Output-branch variants against the gain over the swing (model).", VARIANTS)
    OUT.mkdir(parents=True, exist_ok=True)
    if args.tables:
        load_study.study_tables(design_file.load(), OUT / "tables", VARIANTS, variant)
    return 1 if load_study.run_variants(args, VARIANTS, study, lines, OUT) else 0


if __name__ == "__main__":
    sys.exit(main())
