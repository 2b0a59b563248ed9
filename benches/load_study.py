#!/usr/bin/env python3
# ==============================================================================
# load_study.py
# Load geometries and DAC references against the drift grid
# ==============================================================================
import argparse
import copy
import json
import sys
import time
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from haavo import BUILD, measure, size, stage, tables, trim  # noqa: E402
from haavo import design as design_file  # noqa: E402

OUT = BUILD / "studies" / "load"

# Latch near code 31 of the 72 base units and 63 codes
CENTRE_UNITS = 72 + 31.5

# Variants: the load's lower and upper devices as (finger W, L, fingers), the
# cmfb replica the same way, the DAC's reference, and other devices that
# differ from the design file. A bare number of fingers is a 2/2 um device.
# The first pair are the sized design before the equal-length load (main at
# 885d549); the 2/2 um rows keep its bias and cmfb standing current. Every
# top-source copy is the design file's, cascoded.
EARLIER = {"bias_diode": (2.0, 2.0, 2), "bias_mirror": (2.0, 2.0, 2), "cm_bias_lower": (8.0, 1.0, 2),
           "cm_bias_upper": (8.0, 4.0, 2)}
AS_BUILT = {"load": (12, (4.0, 4.0, 4)), "replica": (5, (4.0, 4.0, 5)), "other": EARLIER}
EQUAL_2 = {"other": EARLIER, "reference": "top_copy"}
EQUAL_3 = {"reference": "top_copy"}
VARIANTS = {
    "built":            AS_BUILT | {"reference": "replica_multiplier"},
    "built_top":        AS_BUILT | {"reference": "top_copy"},
    "x4_top":           EQUAL_2 | {"load": (12, 4), "replica": (5, 5)},
    "x6_top":           EQUAL_2 | {"load": (12, 6), "replica": (4, 10)},
    "x6_multiplier":    EQUAL_2 | {"load": (12, 6), "replica": (4, 10), "reference": "replica_multiplier"},
    "x6_ibias":         EQUAL_2 | {"load": (12, 6), "replica": (4, 10), "reference": "ibias_copy"},
    "x7_top":           EQUAL_2 | {"load": (12, 7), "replica": (5, 9)},
    "x8_top":           EQUAL_2 | {"load": (12, 8), "replica": (5, 10)},
    "x12_top":          EQUAL_2 | {"load": (12, 12), "replica": (5, 15)},
    "l16_x8_top":       EQUAL_2 | {"load": (16, 8), "replica": (5, 10)},
    "l3_x6_top":        EQUAL_3 | {"load": ((3.0, 3.0, 12), (3.0, 3.0, 6)), "replica": ((3.0, 3.0, 6), (3.0, 3.0, 6))},
    "l3_8_x4_top":      EQUAL_3 | {"load": ((3.0, 3.0, 8), (3.0, 3.0, 4)), "replica": ((3.0, 3.0, 6), (3.0, 3.0, 5))},
    "l3_8_x5_top":      EQUAL_3 | {"load": ((3.0, 3.0, 8), (3.0, 3.0, 5)), "replica": ((3.0, 3.0, 6), (3.0, 3.0, 6))},
    "l3_8_x5_multiplier": EQUAL_3 | {"load": ((3.0, 3.0, 8), (3.0, 3.0, 5)), "replica": ((3.0, 3.0, 6), (3.0, 3.0, 6)),
                                     "reference": "replica_multiplier"},
    "l3_8_x5_ibias":    EQUAL_3 | {"load": ((3.0, 3.0, 8), (3.0, 3.0, 5)), "replica": ((3.0, 3.0, 6), (3.0, 3.0, 6)),
                                   "reference": "ibias_copy"},
    "l3_8_x6_top":      EQUAL_3 | {"load": ((3.0, 3.0, 8), (3.0, 3.0, 6)), "replica": ((3.0, 3.0, 6), (3.0, 3.0, 7))},
    "l4_8_x5_top":      EQUAL_3 | {"load": ((4.0, 4.0, 8), (4.0, 4.0, 5)), "replica": ((4.0, 4.0, 6), (4.0, 4.0, 6))},
    "l4_x6_top":        EQUAL_3 | {"load": ((4.0, 4.0, 12), (4.0, 4.0, 6)), "replica": ((4.0, 4.0, 6), (4.0, 4.0, 7))},
}

# Devices of the replica multiplier of the sized design before the top-source
# reference (main at 885d549), which the design file no longer holds
REFERENCE_SIZES = {
    "track_diode":   ("nmos", 2.0, 2.0, 1, "unit side of the tracking beta multiplier"),
    "track_ratio":   ("nmos", 2.0, 2.0, 4, "four-unit side of the beta multiplier"),
    "track_replica": ("nmos", 0.7, 2.0, 1, "replica finger of the lower load device"),
    "track_mirror":  ("pmos", 1.0, 4.0, 4, "PMOS mirror of the tracking multiplier"),
    "start_load":    ("pmos", 1.0, 4.0, 1, "weak pull-up of the start-up node"),
    "start_sense":   ("nmos", 2.0, 2.0, 4, "holds the start-up node low"),
    "start_kick":    ("nmos", 0.3, 4.0, 1, "pulls vbt down while the multiplier is off"),
}


# ------------------------------------------------------------------------------
# Variant of the design
# ------------------------------------------------------------------------------
def variant(base, spec):
    sizes = copy.deepcopy(base)
    found = sizes["sizes"]
    for group, (lower_role, upper_role) in (("load", ("load_lower", "load_upper")),
                                            ("replica", ("cm_diode_lower", "cm_diode_upper"))):
        for role, size in zip((lower_role, upper_role), spec[group]):
            width, length, fingers = (2.0, 2.0, size) if isinstance(size, int) else size
            found[role] = replace(found[role], finger_w=width, l=length, fingers=fingers)
    for role, (kind, width, length, fingers, reason) in REFERENCE_SIZES.items():
        found.setdefault(role, design_file.Size(role, kind, width, length, fingers, 1, reason))
    for role, (width, length, fingers) in spec.get("other", {}).items():
        found[role] = replace(found[role], finger_w=width, l=length, fingers=fingers)
    # the multiplier's PMOS mirror equals the DAC diode
    found["track_mirror"] = replace(found["track_mirror"], fingers=found["dac_diode"].fingers * found["dac_diode"].instances)
    sizes["dac"] = dict(sizes.get("dac", {}), reference=spec["reference"])
    return sizes


def study_tables(base, folder, variants=None, build=None):
    """Tables of every geometry that the variants use, in the study's own
    folder. variants and build default to this study's own."""
    union = copy.deepcopy(base)
    for name, spec in (variants or VARIANTS).items():
        for role, found in (build or variant)(base, spec)["sizes"].items():
            union["sizes"][f"{name}.{role}"] = found
    tables.build(design=union, folder=folder)
    return folder


def ideal_latch_current(sizes, conditions, folder, low=0.5e-6, tolerance=1e-4):
    """Latch current with an ideal cross-pair current, bracketed upwards in
    steps of 1.5 from low, because far above it the stage reads latch-free."""
    def latches(current):
        return stage.least_rout(stage.levels(sizes, conditions, 0, current, folder)) <= 0

    if latches(low):
        raise stage.StageError(f"the stage latches with {low * 1e6:g} uA in the cross pair")
    high = low * 1.5
    while not latches(high):
        low, high = high, high * 1.5
        if high > 60e-6:
            raise stage.StageError("the stage does not latch below 60 uA in the cross pair")
    return stage.bisect(latches, low, high, tolerance)


def centre(sizes, folder):
    """Scales the DAC diode so that the latch sits near code 31 at tt, 27 C and
    1.2 V. The multiplier's mirror, where there is one, scales with it, so its
    current stays put."""
    conditions = stage.Conditions("tt", measure.TRIM_TEMP, measure.TRIM_VDD)
    latch = ideal_latch_current(sizes, conditions, folder)
    point = stage.solve(sizes, conditions, 0, measure.VOCM, folder=folder)
    element, values = point.element("dac_diode")
    unit = abs(values["id"]) / element.fingers
    found = sizes["sizes"]
    fingers = max(1, round(found["dac_diode"].fingers * unit * CENTRE_UNITS / latch))
    found["dac_diode"] = replace(found["dac_diode"], fingers=fingers)
    if "track_mirror" in found:
        found["track_mirror"] = replace(found["track_mirror"], fingers=fingers * found["dac_diode"].instances)
    return latch, fingers * found["dac_diode"].instances


# ------------------------------------------------------------------------------
# One variant
# ------------------------------------------------------------------------------
def study(name, spec, base, corners, folder, workers):
    started = time.perf_counter()
    sizes = variant(base, spec)
    latch, fingers = centre(sizes, folder)
    reports = [size.corner_report((sizes, corner, folder)) for corner in corners]
    failures = [f"{report['corner']}: {report['failure']}" for report in reports if "failure" in report]
    trims = {corner["process"]: report.get("latch_code") for corner, report in zip(corners, reports)}
    summary = size.drift_summary(size.drift_grid(sizes, trims, folder, workers), trim.GUARD)
    return {
        "variant": name, "spec": spec, "latch_current_ua": latch * 1e6, "dac_diode_fingers": fingers,
        "corners": [{key: report.get(key) for key in ("corner", "latch_code", "trimmed_code", "figures", "failure")}
                    for report in reports],
        "failures": failures, "drift": summary, "seconds": time.perf_counter() - started,
    }


def figure_lines(result):
    """Each corner's figures and the drift table of a variant, for the terminal."""
    found = []
    for report in result["corners"]:
        figures = report.get("figures") or {}
        found.append(f"  {report['corner']:8} latch {report.get('latch_code')} "
                     + "  ".join(f"{key} {value:.2f}" for key, value in figures.items()
                                 if key in ("gain_mid_db", "gain_swing_db", "ugf_mhz", "phase_margin_deg",
                                            "cm_error_mv", "supply_ua", "rout_min_mohm")))
    return found + ["  " + line for line in size.drift_lines(result["drift"])]


def lines(result):
    return [f"{result['variant']}: latch current {result['latch_current_ua']:.2f} uA at tt, "
            f"DAC diode {result['dac_diode_fingers']} fingers, {result['seconds']:.0f} s"] + figure_lines(result)


# ------------------------------------------------------------------------------
# Runs of the variants
# ------------------------------------------------------------------------------
def arguments(argv, description, variants):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("variants", nargs="*", default=list(variants))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--tables", action="store_true", help="build the study's tables first")
    args = parser.parse_args(argv)
    if unknown := sorted(set(args.variants) - set(variants)):
        parser.error(f"unknown variants: {', '.join(unknown)}")
    return args


def run_variants(args, variants, study, lines, out):
    """Each named variant in turn: its JSON file in out and its lines on the
    terminal. Returns how many failed."""
    base = design_file.load()
    corners, _ = size.specification()
    folder = Path(out) / "tables"
    failed = 0
    for name in args.variants:
        try:
            result = study(name, variants[name], base, corners, folder, args.workers)
        except (stage.StageError, size.SizeError, design_file.DesignError) as error:
            print(f"{name}: failed: {error}")
            failed += 1
            continue
        (Path(out) / f"{name}.json").write_text(json.dumps(result, indent=1, default=size._plain) + "\n")
        print("\n".join(lines(result)), flush=True)
    return failed


def main(argv=None):
    args = arguments(argv, "Drift grid and rows of load and reference variants (model).", VARIANTS)
    OUT.mkdir(parents=True, exist_ok=True)
    if args.tables:
        study_tables(design_file.load(), OUT / "tables")
    return 1 if run_variants(args, VARIANTS, study, lines, OUT) else 0


if __name__ == "__main__":
    sys.exit(main())
