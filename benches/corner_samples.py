#!/usr/bin/env python3
# ==============================================================================
# corner_samples.py
# Trim-bench rows of mismatch samples at one corner
# ==============================================================================
# Outside CI. The sign-off measures its gain rows on samples at tt only, so
# this runs the trim bench on samples at ss_hot or ff_cold and reports the
# least gain over the swing and the largest common-mode error.
import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from prediction_study import seeds, write_rows  # noqa: E402

from haavo.views.spice import NETLIST as SCHEMATIC  # noqa: E402

BENCH = Path(__file__).resolve().parent / "trim.py"
CORNERS = {"tt": ("tt", 27.0, 1.2), "ss_hot": ("ss", 125.0, 1.14), "ff_cold": ("ff", -40.0, 1.26)}
FIGURES = ("trimmed_code", "code_error_signed_lsb", "gain_mid_db", "gain_swing_db", "rout_min_mohm",
           "cm_error_mv", "supply_ua")
FIELDS = ("corner", "seed", *FIGURES, "failure")
LINE = re.compile(r"^(\w+) = (\S+)$")


class StudyError(ValueError):
    pass


# ------------------------------------------------------------------------------
# One sample
# ------------------------------------------------------------------------------
def figures(text):
    """The bench's figures of interest, each a float, from its output."""
    found = {}
    for line in text.splitlines():
        if match := LINE.match(line.strip()):
            found[match.group(1)] = match.group(2)
    if missing := [name for name in FIGURES if name not in found]:
        raise StudyError(f"the bench printed no {', '.join(missing)}")
    try:
        return {name: float(found[name]) for name in FIGURES}
    except ValueError as error:
        raise StudyError(f"unreadable figure: {error}") from None


def one(job):
    netlist, corner, seed, folder = job
    process, temp, vdd = CORNERS[corner]
    run = Path(folder) / f"{corner}_seed{seed}"
    row = {"corner": corner, "seed": seed, "failure": ""}
    done = subprocess.run([sys.executable, str(BENCH), "--netlist", str(netlist), "--process", process,
                           "--temp", f"{temp:g}", "--vdd", f"{vdd:g}", "--seed", str(seed), "--dir", str(run)],
                          capture_output=True, text=True)
    if done.returncode:
        return row | {"failure": (done.stderr.strip().splitlines() or ["bench failed"])[-1]}
    try:
        return row | figures(done.stdout)
    except StudyError as error:
        return row | {"failure": str(error)}


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------
def summary(rows):
    """Least gain over the swing and largest common-mode error with their
    samples. The bench prints a spoiled or latched gain negative, so it is the
    least. A failed sample makes the summary fail, because its row has no
    figure to compare."""
    if not rows:
        raise StudyError("no sample was run")
    failed = [str(row["seed"]) for row in rows if row.get("failure")]
    if failed:
        raise StudyError(f"samples without figures: {', '.join(failed)}")
    for row in rows:
        if not all(math.isfinite(row[name]) for name in ("gain_swing_db", "cm_error_mv")):
            raise StudyError(f"sample {row['seed']} has a figure that is not a number")
    least = min(rows, key=lambda row: row["gain_swing_db"])
    largest = max(rows, key=lambda row: row["cm_error_mv"])
    return {"least_gain_swing_db": least["gain_swing_db"], "least_seed": least["seed"],
            "largest_cm_error_mv": largest["cm_error_mv"], "largest_seed": largest["seed"]}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim-bench rows of mismatch samples at one corner.")
    parser.add_argument("--netlist", default=str(SCHEMATIC), help="netlist under test (default: the schematic)")
    parser.add_argument("--corner", choices=sorted(CORNERS), required=True)
    parser.add_argument("--seeds", type=seeds, required=True, help="mismatch samples, as 1-20")
    parser.add_argument("--workers", type=int, default=1, help="runs side by side, one ngspice thread each")
    parser.add_argument("--dir", required=True, help="run folder")
    parser.add_argument("--out", required=True, help="CSV file of the results")
    args = parser.parse_args(argv)
    jobs = [(args.netlist, args.corner, seed, args.dir) for seed in args.seeds]
    rows = write_rows(args.out, FIELDS, one, jobs, args.workers)
    try:
        found = summary(rows)
    except StudyError as error:
        print(f"corner samples: {error}", file=sys.stderr)
        return 1
    print(f"least gain over the swing {found['least_gain_swing_db']:.2f} dB (seed {found['least_seed']}), "
          f"largest common-mode error {found['largest_cm_error_mv']:.2f} mV (seed {found['largest_seed']})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
