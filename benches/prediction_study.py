#!/usr/bin/env python3
# ==============================================================================
# prediction_study.py
# Predicted against found latch code over process corners and mismatch samples
# ==============================================================================
# Outside CI. For each sample: one operating point and the prediction, then the
# trim step's search from the predicted code, widened to the whole range where
# the edge is not within reach, so that the true latch code is always found.
# Without --seeds the corner itself is predicted from the model alone.
import argparse
import csv
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from haavo import measure, operating, predict, trim  # noqa: E402
from haavo import design as design_file  # noqa: E402
from haavo.views.spice import NETLIST as SCHEMATIC  # noqa: E402

FIELDS = ("process", "seed", "predicted_latch", "found_latch", "code_error_signed_lsb", "predict_s", "op_s",
          "search_s", "search_codes", "failure")


def seeds(text):
    """'1-60' or '3,5,9'."""
    found = []
    for part in text.split(","):
        low, _, high = part.partition("-")
        found.extend(range(int(low), int(high or low) + 1))
    return found


def one(job):
    netlist, process, seed, folder = job
    design = design_file.sized()
    models = measure.Models(measure.kit_models(process, seed), measure.TRIM_TEMP, measure.TRIM_VDD)
    folder = Path(folder) / f"{process}_{'corner' if seed is None else f'seed{seed}'}"
    row = {"process": process, "seed": "" if seed is None else seed, "failure": ""}
    started = time.perf_counter()
    try:
        if seed is None:
            prediction = predict.corner(design, process)
            row["op_s"] = 0.0
        else:
            reading = operating.run_op(models, netlist, folder, design)
            row["op_s"] = round(time.perf_counter() - started, 2)
            prediction = predict.sample(design, process, reading)
    except (predict.PredictError, operating.OperatingError, measure.BenchError) as error:
        return row | {"failure": f"prediction: {error}"}
    row["predict_s"] = round(time.perf_counter() - started, 2)
    row["predicted_latch"] = prediction.latch
    return row | search_from(models, netlist, folder, prediction)


def search_from(models, netlist, folder, prediction):
    """The trim step's search of the netlist from the predicted code, widened to
    the whole range where the edge is not within reach, as row fields."""
    started = time.perf_counter()
    try:
        search = trim.find_latch(trim.latch_test(models, netlist, folder, None, "amplifier", measure.TRIM_TEMP),
                                 start=prediction.latch)
    except measure.BenchError as error:
        return {"failure": f"search: {error}"}
    found = {"search_s": round(time.perf_counter() - started, 2), "search_codes": len(search.checked)}
    if search.latch is None:
        return found | {"failure": f"search: {search.failure}"}
    return found | {"found_latch": search.latch,
                    "code_error_signed_lsb": predict.error_lsb(prediction.best, search.best)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=str(SCHEMATIC), help="netlist under test (default: the schematic)")
    parser.add_argument("--process", nargs="+", default=["tt", "ss", "ff"])
    parser.add_argument("--seeds", type=seeds, help="mismatch samples, as 1-60; without, the corners")
    parser.add_argument("--workers", type=int, default=1, help="runs side by side, one ngspice thread each")
    parser.add_argument("--dir", required=True, help="run folder")
    parser.add_argument("--out", required=True, help="CSV file of the results")
    args = parser.parse_args(argv)
    jobs = [(args.netlist, process, seed, args.dir) for process in args.process for seed in (args.seeds or [None])]
    write_rows(args.out, FIELDS, one, jobs, args.workers)
    return 0


def write_rows(out, fields, job, jobs, workers):
    """Runs the jobs side by side and writes each row to the CSV file and the
    terminal as it arrives. Returns the rows."""
    rows = []
    with open(out, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fields)
        writer.writeheader()
        with ProcessPoolExecutor(workers) as pool:
            for row in pool.map(job, jobs):
                rows.append(row)
                writer.writerow(row)
                handle.flush()
                print(" ".join(f"{key}={row.get(key, '')}" for key in fields), flush=True)
    return rows


if __name__ == "__main__":
    sys.exit(main())
