#!/usr/bin/env python3
# ==============================================================================
# trim.py
# Trim bench of the amplifier, for signoff and studies
# ==============================================================================
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from haavo import bench, cmloop, measure, operating, predict, trim  # noqa: E402
from haavo import design as design_file  # noqa: E402


def _arguments(argv):
    parser = bench.arguments("Trim the amplifier at 27 C and 1.2 V, then measure it.")
    parser.add_argument("--code", type=int, help="measure at this code and skip the trim")
    parser.add_argument("--search-only", action="store_true", help="find the codes and measure nothing")
    parser.add_argument("--trim-temp", type=float, help="search at this temperature, C, for drift studies (needs --netlist)")
    parser.add_argument("--no-predict", action="store_true",
                        help="bisect the whole range instead of searching around the predicted code (studies)")
    return parser.parse_args(argv)


def _setup(args):
    if args.trim_temp is not None and not args.netlist:
        raise measure.BenchError("--trim-temp is for studies with --netlist; signoff trims at 27 C")
    return bench.setup(args, "trim")


def _noise(models, netlist, report, folder, init, cell):
    if not report.response or report.levels[measure.MID].latched or not report.levels[measure.MID].held:
        report.notes.append("noise not measured: the mid level latches or is not held")
        return {}
    try:
        spectrum = measure.run_noise(models, netlist, report.code, folder, init, cell)
        figures, notes = measure.noise_figures(*spectrum, report.response)
    except measure.BenchError as failure:
        report.notes.append(f"noise not measured: {failure}")
        return {}
    report.notes.extend(notes)
    return figures


def main(argv=None):
    args = _arguments(argv)
    try:
        netlist, models, folder, init = _setup(args)
        trim_temp = measure.TRIM_TEMP if args.trim_temp is None else args.trim_temp
        predicted, notes = None, []
        if args.code is None and args.trim_temp is None and not args.no_predict:
            started = time.perf_counter()
            prediction = predict.for_bench(design_file.sized(), models, netlist, folder, init, args.cell)
            predicted = prediction.latch
            notes.append(f"predicted latch code {prediction.latch} from the {prediction.source}, "
                         f"in {time.perf_counter() - started:.1f} s")
        report = trim.trim_and_measure(netlist, models, folder, init, args.cell, args.code, args.search_only, trim_temp,
                                       predicted)
        report.notes[:0] = notes

        # The common-mode loop is a row of the corners alone, so samples skip it.
        # A failed probe leaves its row without a figure and the others standing.
        sample = operating.process_of(models)[1]
        if not args.search_only and args.cell == "amplifier" and not sample:
            try:
                report.figures |= cmloop.run(models, netlist, report.code, Path(folder) / "cmloop",
                                             design_file.sized(), init, args.cell)
            except measure.BenchError as failure:
                report.notes.append(f"common-mode probe failed: {failure}")

        # Offset, psrr and cmrr are printed at every run, samples included.
        # The nominal netlist is symmetric, so psrr and cmrr measure only the
        # mismatch of a sample and, after extraction, the layout's asymmetry.
        # Noise is a row of the corners alone, and a failed noise run leaves
        # the other figures standing.
        if not args.search_only and not sample:
            report.figures |= _noise(models, netlist, report, folder, init, args.cell)
    except bench.FAILURES as failure:
        print(f"trim bench: {failure}", file=sys.stderr)
        return 1
    return bench.finish(args, folder, report.notes, report.figures)


if __name__ == "__main__":
    sys.exit(main())
