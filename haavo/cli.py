# ==============================================================================
# cli.py
# Command line of the haavo tool
# ==============================================================================
import argparse
import sys

from haavo.design import DesignError
from haavo.layout.lef import LefError
from haavo.measure import KIT, BenchError
from haavo.operating import OperatingError
from haavo.pending import PendingError
from haavo.predict import PredictError
from haavo.size import SizeError
from haavo.stage import StageError
from haavo.tables import TableError


def _views(args):
    from haavo import circuit
    from haavo.layout import amplifier, lef
    from haavo.views import spice

    print(f"wrote {spice.write()}")
    print(f"wrote {spice.LVS_NETLIST}")
    layout = amplifier.build()
    print(f"wrote {layout}")
    print(f"wrote {lef.write(layout, circuit.PORTS)}")


def _tables(args):
    from haavo import bipolar, tables

    if args.bipolar:
        paths = bipolar.build(args.corners or bipolar.CORNERS, kit=args.kit)
    else:
        paths = tables.build(args.corners or tables.CORNERS, kit=args.kit)
    for path in paths:
        print(f"wrote {path}")


def _model(args):
    from haavo import design, measure, stage

    if args.process is None or args.temp is None or args.vdd is None:
        raise StageError("model needs --process, --temp and --vdd")
    sizes = design.sized()
    trimming = stage.Conditions(args.process, measure.TRIM_TEMP, measure.TRIM_VDD)
    conditions = stage.Conditions(args.process, args.temp, args.vdd)
    figures = {}
    if args.code is None:
        search = stage.latch_search(sizes, trimming)
        if search.failure:
            raise StageError(f"the model's trim at 27 C failed: {search.failure}")
        figures |= {"latch_current_trim_ua": stage.latch_current(sizes, trimming) * 1e6, "latch_code": search.latch,
                    "best_code": search.best, "trimmed_code": search.trimmed}
        code = search.trimmed
    else:
        code = figures["code"] = args.code
    points = stage.levels(sizes, conditions, code)
    try:
        figures["latch_current_ua"] = stage.latch_current(sizes, conditions) * 1e6
    except StageError as error:
        print(f"note: no latch current at the corner: {error}")
    figures |= stage.figures(points)
    figures["cross_current_ua"] = points[measure.MID].cross_current * 1e6

    # Poles in the right half-plane: real where a level latches, pairs where a loop rings
    rising = [pole for point in points for pole in point.unstable()]
    figures["unstable_levels"] = sum(bool(point.unstable()) for point in points)
    figures["rising_pair_mhz"] = max((abs(pole.imag) / 1e6 for pole in rising if pole.imag > 0), default=0.0)

    # The paper's per-side form, which holds at mid-output only
    middle = points[measure.MID].stage()
    figures |= {
        "d_mid_us": middle.p.d * 1e6,
        "g_load_mid_us": middle.p.g_load * 1e6,
        "g_top_mid_us": middle.p.g_top * 1e6,
        "share_mid": middle.p.share,
        "ratio_mid": middle.p.ratio,
        "pole_x_mid_mhz": middle.p.pole_x / 1e6,
    }
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")


def _size(args):
    from haavo import size

    data, path = size.run()
    for line in size.summary(data):
        print(line)
    print(f"wrote {path}")


def _stretch(args):
    from haavo import pending

    lines = pending.check()
    print("stretch rows against signoff/pending:")
    for line in lines:
        print(f"  {line}")


def _predict(args):
    """Trim codes of a process corner from the model, or of a mismatch sample
    from one operating point of a netlist."""
    import tempfile
    import time
    from pathlib import Path

    from haavo import design, measure, operating, predict

    if args.process is None:
        raise predict.PredictError("predict needs --process")
    sizes = design.sized()
    started = time.perf_counter()
    if args.seed is None:
        prediction = predict.corner(sizes, args.process)
    else:
        if not args.netlist:
            raise predict.PredictError("predict of a mismatch sample needs --netlist and --seed")
        models = measure.Models(measure.kit_models(args.process, args.seed), measure.TRIM_TEMP, measure.TRIM_VDD)
        folder = Path(args.dir) if args.dir else Path(tempfile.mkdtemp(prefix="haavo-predict-"))
        prediction = predict.sample(sizes, args.process, operating.run_op(models, args.netlist, folder, sizes))
    seconds = time.perf_counter() - started
    print(f"prediction from the {prediction.source} of {args.process}"
          + ("" if args.seed is None else f" seed {args.seed}") + f", in {seconds:.2f} s")
    for name in ("latch", "best", "trimmed"):
        print(f"predicted_{name}_code = {getattr(prediction, name)}")


def _layout(args):
    from haavo.layout import amplifier

    print(f"wrote {amplifier.build()}")


COMMANDS = {"views": _views, "layout": _layout, "tables": _tables, "model": _model, "stretch": _stretch, "size": _size,
            "predict": _predict}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="haavo")
    parser.add_argument("command", choices=sorted(COMMANDS))
    parser.add_argument("--corners", nargs="+", help="tables: process corners (default tt ff ss, or typ bcs wcs)")
    parser.add_argument("--bipolar", action="store_true", help="tables: the npn13G2 tables in place of the MOS tables")
    parser.add_argument("--kit", default=KIT, help=f"tables: kit under PDK_ROOT (default {KIT})")
    parser.add_argument("--process", help="model: process corner of the tables (tt, ff, ss)")
    parser.add_argument("--temp", type=float, help="model: temperature, C")
    parser.add_argument("--vdd", type=float, help="model: supply, V")
    parser.add_argument("--code", type=int, help="model: trim code; without it the model trims at 27 C and 1.2 V")
    parser.add_argument("--netlist", help="predict: netlist of a mismatch sample")
    parser.add_argument("--seed", type=int, help="predict: mismatch sample; without it the corner")
    parser.add_argument("--dir", help="predict: folder of the operating point's deck and log")
    args = parser.parse_args(argv)
    try:
        COMMANDS[args.command](args)
    except (DesignError, TableError, StageError, BenchError, PendingError, SizeError, PredictError, OperatingError,
            LefError) as error:
        print(f"haavo: {error}", file=sys.stderr)
        return 2
    return 0
