#!/usr/bin/env python3
# ==============================================================================
# mismatch_study.py
# Latch-code drift of mismatch samples over temperature and supply
# ==============================================================================
# Outside CI. Each sample's shifts are inferred once, at 27 C and 1.2 V, and
# held at every other point, so the drift is the model's and not a search's.
import argparse
import csv
import os
import sys
import time
from pathlib import Path

# One BLAS thread a worker, or each worker's numpy takes every core
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from haavo import bench, measure, operating, predict, size, stage, tables, trim  # noqa: E402
from haavo import design as design_file  # noqa: E402
from haavo.views.spice import NETLIST as SCHEMATIC  # noqa: E402
from prediction_study import search_from, seeds, write_rows  # noqa: E402

PROCESSES = ("tt", "ss", "ff")
# every point of the sizing step's drift grid but the trim's own
SHARED    = tuple((temp, vdd) for temp in size.GRID_TEMPS for vdd in size.GRID_VDDS
                  if (temp, vdd) != (measure.TRIM_TEMP, measure.TRIM_VDD))
POINTS    = dict.fromkeys(PROCESSES, SHARED)
SPARE     = 4
UNSOLVED  = "unsolved"


def point_name(temp, vdd):
    return f"{temp:g}C_{vdd:g}V"


NAMES   = [point_name(*point) for point in SHARED]
COLUMNS = [f"drift_{name}" for name in NAMES]
FIELDS  = ("process", "seed", "predicted_latch", *COLUMNS, "found_latch", "code_error_signed_lsb", "op_s",
           "predict_s", "drift_s", "search_s", "search_codes", "failure")


class StudyError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Drift at one point
# ------------------------------------------------------------------------------
def drift(latch, reference):
    """Latch code at a point less the latch code at 27 C and 1.2 V."""
    for name, value in (("latch", latch), ("reference", reference)):
        if isinstance(value, bool) or not isinstance(value, int):
            raise StudyError(f"the {name} code is {value!r}, not a whole number")
    return latch - reference


def unsolved(reason):
    return f"{UNSOLVED}: {' '.join(str(reason).split())}"


def point_drift(latches, start):
    """Drift from start of the lowest latching code, or the reason it was not found."""
    try:
        search = trim.find_latch(latches, start=start)
    except (stage.StageError, tables.TableError) as error:
        return unsolved(error)
    # a code above the edge that holds means no single edge
    if search.latch is None or not search.checked.get(search.latch + 1, True):
        return unsolved(search.failure)
    return drift(search.latch, start)


def model_drift(design, process, shifts, latch, temp, vdd, folder=tables.FOLDER):
    conditions = stage.Conditions(process, temp, vdd)

    def latches(code):
        return stage.latches(design, conditions, code, shifts, folder, predict.output_resistance)

    return point_drift(latches, latch)


# ------------------------------------------------------------------------------
# One sample
# ------------------------------------------------------------------------------
def one(job):
    netlist, process, seed, folder, search = job
    row = {"process": process, "seed": seed, "failure": ""}
    row |= {f"drift_{point_name(*point)}": unsolved("no prediction") for point in POINTS[process]}
    folder = Path(folder) / f"{process}_seed{seed}"

    # prediction
    started = time.perf_counter()
    try:
        design = design_file.sized()
        models = measure.Models(measure.kit_models(process, seed), measure.TRIM_TEMP, measure.TRIM_VDD)
        reading = operating.run_op(models, netlist, folder, design)
        row["op_s"] = round(time.perf_counter() - started, 2)
        started = time.perf_counter()
        prediction = predict.sample(design, process, reading)
    except bench.FAILURES as error:
        return row | {"failure": f"prediction: {error}"}
    row["predict_s"] = round(time.perf_counter() - started, 2)
    row["predicted_latch"] = prediction.latch

    # model drift
    started = time.perf_counter()
    for point in POINTS[process]:
        row[f"drift_{point_name(*point)}"] = model_drift(design, process, prediction.shifts, prediction.latch, *point)
    row["drift_s"] = round(time.perf_counter() - started, 2)
    if not search:
        return row

    # schematic search
    return row | search_from(models, netlist, folder, prediction)


def run(args):
    jobs = [(args.netlist, process, seed, args.dir, args.search) for process in args.process for seed in args.seeds]
    started = time.perf_counter()
    write_rows(args.out, FIELDS, one, jobs, args.workers)
    print(f"{len(jobs)} samples in {time.perf_counter() - started:.0f} s")
    return 0


# ------------------------------------------------------------------------------
# Reading the results
# ------------------------------------------------------------------------------
def whole(text, name):
    try:
        return int(text)
    except (TypeError, ValueError):
        raise StudyError(f"{name} is {text!r}, not a whole number") from None


def parse_row(raw, searched=False):
    """Codes of one CSV row. A drift is a whole number or 'unsolved: reason';
    a point outside the sample's process must be empty."""
    process = raw.get("process")
    if process not in POINTS:
        raise StudyError(f"row of process {process!r}, which the study does not run")
    seed = whole(raw.get("seed"), f"{process} seed")
    place = f"{process} seed {seed}"
    row = {"process": process, "seed": seed, "failure": raw.get("failure") or "", "drifts": {}}
    predicted = raw.get("predicted_latch")
    row["predicted_latch"] = whole(predicted, f"{place} predicted_latch") if predicted else None
    if row["predicted_latch"] is None and not row["failure"]:
        raise StudyError(f"{place} has neither a predicted latch code nor a failure")
    applies = {point_name(*point) for point in POINTS[process]}
    for name in NAMES:
        text = raw.get(f"drift_{name}")
        if text is None:
            raise StudyError(f"{place} has no column drift_{name}")
        if name not in applies:
            if text:
                raise StudyError(f"{place} holds a drift at {name}, which the study does not run at {process}")
            continue
        if text.startswith(f"{UNSOLVED}:"):
            row["drifts"][name] = text
        elif text:
            row["drifts"][name] = whole(text, f"{place} drift at {name}")
        else:
            raise StudyError(f"{place} has no drift at {name}")
    if searched:
        found = raw.get("found_latch")
        row["found_latch"] = whole(found, f"{place} found_latch") if found else None
        row["error"] = whole(raw.get("code_error_signed_lsb"), f"{place} code error") if found else None
        if found is None or (row["found_latch"] is None and not row["failure"]):
            raise StudyError(f"{place} has neither a found latch code nor a failure")
    return row


def places(keys):
    return ", ".join(f"{process} seed {seed}" for process, seed in keys)


def read_rows(path, processes, wanted, searched=False):
    """Rows of a results file, exactly one for each process and seed wanted."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            raw = list(reader)
            header = reader.fieldnames
    except OSError as error:
        raise StudyError(f"results {path}: {error.strerror}") from None
    except csv.Error as error:
        raise StudyError(f"results {path}: {error}") from None
    if header is None or tuple(header) != FIELDS:
        raise StudyError(f"results {path}: the header is not {','.join(FIELDS)}")
    rows = {}
    for line, entry in enumerate(raw, 2):
        if None in entry or None in entry.values():
            raise StudyError(f"results {path}, line {line}: {len(FIELDS)} fields expected")
        try:
            row = parse_row(entry, searched)
        except StudyError as error:
            raise StudyError(f"results {path}, line {line}: {error}") from None
        key = (row["process"], row["seed"])
        if key in rows:
            raise StudyError(f"results {path}: {key[0]} seed {key[1]} appears twice")
        rows[key] = row
    expected = {(process, seed) for process in processes for seed in wanted}
    if missing := sorted(expected - set(rows)):
        raise StudyError(f"results {path}: no row of {places(missing)}")
    if extra := sorted(set(rows) - expected):
        raise StudyError(f"results {path}: rows not asked for, {places(extra)}")
    return [rows[key] for key in sorted(expected, key=lambda key: (processes.index(key[0]), key[1]))]


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------
def drifts(rows):
    """(drift, process, seed, point) of every solved point."""
    return [(value, row["process"], row["seed"], name) for row in rows for name, value in row["drifts"].items()
            if isinstance(value, int)]


def unsolved_points(rows):
    return [(row["process"], row["seed"], name, value) for row in rows for name, value in row["drifts"].items()
            if not isinstance(value, int)]


def worst(entries, sense):
    """The entry of least drift for sense -1, of greatest for +1; of equal
    drifts, the first process and the lowest seed."""
    if not entries:
        return None
    return min(entries, key=lambda entry: (-sense * entry[0], PROCESSES.index(entry[1]), entry[2]))


def latch_range(rows):
    """((least, seed), (greatest, seed)) of the predicted latch codes."""
    found = [(row["predicted_latch"], row["seed"]) for row in rows if row["predicted_latch"] is not None]
    if not found:
        return None
    return min(found, key=lambda pair: (pair[0], pair[1])), max(found, key=lambda pair: (pair[0], -pair[1]))


def within_guard(row, guard=trim.GUARD):
    """Every point of the sample solved and within guard codes either way."""
    values = row["drifts"].values()
    return row["predicted_latch"] is not None and all(isinstance(value, int) and abs(value) <= guard
                                                      for value in values)


def bracketed(rows, spare=SPARE):
    """Every predicted latch code at least spare codes inside the DAC's range.
    A sample without a prediction fails it."""
    return bool(rows) and all(row["predicted_latch"] is not None
                              and trim.LOWEST + spare <= row["predicted_latch"] <= trim.HIGHEST - spare
                              for row in rows)


def error_counts(rows):
    """Samples of each signed code error, and the searches without one."""
    counts, failed = {}, 0
    for row in rows:
        if row.get("error") is None:
            failed += 1
        else:
            counts[row["error"]] = counts.get(row["error"], 0) + 1
    return dict(sorted(counts.items())), failed


def least_guard(rows, searched, guard=trim.GUARD):
    """Least guard, not below guard, that keeps the trimmed code (predicted
    best code plus the largest positive code error, less the guard) below
    the latch code at every point."""
    if points := unsolved_points(rows):
        raise StudyError(f"{len(points)} points unsolved, the first {points[0][0]} seed {points[0][1]} at "
                         f"{points[0][2]}")
    if missing := [row for row in rows if row["predicted_latch"] is None]:
        raise StudyError(f"{len(missing)} samples without a prediction")
    _, failed = error_counts(searched)
    if failed or not searched:
        raise StudyError(f"{failed} of {len(searched)} searches found no code error")
    high = max(0, max(row["error"] for row in searched))
    low = min(entry[0] for entry in drifts(rows))
    return max(guard, high - low)


def agree(rows, searched):
    """The search run's own predictions and drifts must equal the drift run's."""
    known = {(row["process"], row["seed"]): row for row in rows}
    for row in searched:
        other = known.get((row["process"], row["seed"]))
        if other and (other["predicted_latch"], other["drifts"]) != (row["predicted_latch"], row["drifts"]):
            raise StudyError(f"{row['process']} seed {row['seed']}: the two runs predict differently")


def summary_lines(rows, searched, processes):
    lines = [f"{'process':8} {'samples':>7}  {'predicted latch':29}  {'worst down':24}  {'worst up':25}  within guard"]
    for process in processes:
        own = [row for row in rows if row["process"] == process]
        span = latch_range(own)
        down, up = worst(drifts(own), -1), worst(drifts(own), 1)
        cells = [f"{process:8} {len(own):7}",
                 "none" if span is None else f"{span[0][0]:2} (seed {span[0][1]:2}) to {span[1][0]:2} "
                                             f"(seed {span[1][1]:2})",
                 "none" if down is None else f"{down[0]:+d} (seed {down[2]}, {down[3]})",
                 "none" if up is None else f"{up[0]:+d} (seed {up[2]}, {up[3]})",
                 f"{sum(within_guard(row) for row in own)}/{len(own)}"]
        lines.append(f"{cells[0]}  {cells[1]:29}  {cells[2]:24}  {cells[3]:25}  {cells[4]}")
    for process, seed, name, reason in unsolved_points(rows):
        lines.append(f"{process} seed {seed} at {name}: {reason}")
    for row in rows:
        if row["failure"]:
            lines.append(f"{row['process']} seed {row['seed']}: {row['failure']}")
    for sense, words in ((-1, "worst down"), (1, "worst up")):
        found = worst(drifts(rows), sense)
        lines.append(f"{words}: " + ("none solved" if found is None else
                                     f"{found[0]:+d} codes at {found[1]} seed {found[2]}, {found[3]}"))
    verdict = "brackets" if bracketed(rows) else "does NOT bracket"
    lines.append(f"range: the DAC {verdict} every predicted latch code with {SPARE} codes to spare")
    if searched:
        for process in processes:
            counts, failed = error_counts([row for row in searched if row["process"] == process])
            lines.append(f"{process} code error: " + ", ".join(f"{error:+d}: {count}" if error else f"0: {count}"
                                                       for error, count in counts.items())
                         + (f", failed: {failed}" if failed else ""))
        try:
            lines.append(f"least guard: {least_guard(rows, searched)} codes")
        except StudyError as error:
            lines.append(f"least guard: not found, {error}")
    else:
        lines.append("least guard: not found, no search results")
    return lines


def summarize(args):
    try:
        rows = read_rows(args.summary, args.process, args.seeds)
        searched = read_rows(args.searched, args.process, args.searched_seeds, True) if args.searched else []
        agree(rows, searched)
    except StudyError as error:
        print(f"mismatch study: {error}", file=sys.stderr)
        return 1
    print("\n".join(summary_lines(rows, searched, args.process)))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Latch-code drift of mismatch samples with their shifts held.")
    parser.add_argument("--netlist", default=str(SCHEMATIC), help="netlist under test (default: the schematic)")
    parser.add_argument("--process", nargs="+", default=list(PROCESSES), choices=PROCESSES)
    parser.add_argument("--seeds", type=seeds, required=True, help="mismatch samples, as 1-60")
    parser.add_argument("--search", action="store_true", help="also search the netlist from the prediction")
    parser.add_argument("--workers", type=int, default=1, help="runs side by side, one ngspice thread each")
    parser.add_argument("--dir", help="run folder")
    parser.add_argument("--out", help="CSV file of the results")
    parser.add_argument("--summary", help="summarize this CSV file of a run instead")
    parser.add_argument("--searched", help="with --summary, the CSV file of a run with --search")
    parser.add_argument("--searched-seeds", type=seeds, help="the samples of --searched")
    args = parser.parse_args(argv)
    if args.summary:
        if args.searched and not args.searched_seeds:
            parser.error("--searched needs --searched-seeds")
        return summarize(args)
    if not args.dir or not args.out:
        parser.error("a run needs --dir and --out")
    return run(args)


if __name__ == "__main__":
    sys.exit(main())
