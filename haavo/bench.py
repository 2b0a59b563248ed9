# ==============================================================================
# bench.py
# Set-up and printing shared by the command benches
# ==============================================================================
import argparse
import math
import os
import tempfile
import time
from pathlib import Path

import numpy as np

from haavo import design, measure, operating, predict, stage, tables

# What a bench reports as a failed run, never as a figure
FAILURES = (measure.BenchError, predict.PredictError, operating.OperatingError, design.DesignError, tables.TableError,
            stage.StageError)


def arguments(description):
    """Parser with the options of every command bench."""
    parser = argparse.ArgumentParser(description=f"{description} Without --netlist it runs under signoff and reads "
                                     "the SIGNOFF_* variables.")
    parser.add_argument("--netlist", help="netlist that defines the amplifier")
    parser.add_argument("--process", help="process corner of the kit models (tt, ss, ff, sf, fs)")
    parser.add_argument("--temp", type=float, help="temperature of the measurement, C")
    parser.add_argument("--vdd", type=float, help="supply of the measurement, V")
    parser.add_argument("--seed", type=int, help="mismatch sample, 1 or more")
    parser.add_argument("--capacitors", default="typ", choices=measure.CAPACITOR_CORNERS,
                        help="corner of the MIM capacitors, for the crossings")
    parser.add_argument("--dir", help="folder for decks and logs")
    parser.add_argument("--osdi", action="append", default=[],
                        help="further OSDI model for ngspice to load, such as the amplifier's Verilog-A model")
    parser.add_argument("--cell", default="amplifier", help=argparse.SUPPRESS)
    return parser


def setup(args, name):
    """Netlist, models, run folder and ngspice start-up folder."""
    if args.netlist:
        if args.process is None or args.temp is None or args.vdd is None:
            raise measure.BenchError("--netlist needs --process, --temp and --vdd")
        lines = measure.kit_models(args.process, args.seed, args.capacitors)
        folder = Path(args.dir) if args.dir else Path(tempfile.mkdtemp(prefix=f"haavo-{name}-"))
        folder.mkdir(parents=True, exist_ok=True)
        init = measure.kit_init(folder / "init", args.osdi) if args.osdi else None
        return args.netlist, measure.Models(lines, args.temp, args.vdd), folder, init

    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SPICE_USERINIT_DIR")
    if missing := [variable for variable in names if not os.environ.get(variable)]:
        raise measure.BenchError(f"give --netlist, or run under signoff ({', '.join(missing)} not set)")
    models = measure.read_header(os.environ["SIGNOFF_HEADER"])
    for variable, value in (("SIGNOFF_TEMP", models.temp), ("SIGNOFF_VDD", models.vdd)):
        if os.environ.get(variable) and not math.isclose(float(os.environ[variable]), value, abs_tol=1e-9):
            raise measure.BenchError(f"{variable} is {os.environ[variable]}, and the header says {value:g}")
    return os.environ["SIGNOFF_NETLIST"], models, Path(os.environ["SIGNOFF_DIR"]), os.environ["SPICE_USERINIT_DIR"]


def finish(args, folder, notes, figures):
    """The run folder of a study, then the report."""
    if args.netlist:
        print(f"decks and logs in {folder}")
    report(notes, figures)
    return 0


def report(notes, figures):
    """Notes, then one 'name = value' line a figure, as signoff reads them."""
    for note in notes:
        print(note)
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")


def trimmed_code(args, models, netlist, folder, init):
    """The code a bench holds, the predicted trimmed code unless --code gives
    one, with its figures and a note of the prediction."""
    if args.code is not None:
        return args.code, {"code": args.code}, []
    started = time.perf_counter()
    prediction = predict.for_bench(design.sized(), models, netlist, folder, init, args.cell)
    note = (f"predicted latch code {prediction.latch} from the {prediction.source}, "
            f"in {time.perf_counter() - started:.1f} s")
    return prediction.trimmed, {"predicted_code": prediction.best, "trimmed_code": prediction.trimmed}, [note]


# ------------------------------------------------------------------------------
# Transient decks
# ------------------------------------------------------------------------------
# Transients run on the sparse solver: with KLU the recovery transient stopped
# within the first femtoseconds on the extracted netlist (timestep too small at
# ibias) at tt and ff_cold.
TRANSIENT_SOLVERS = (measure.SPARSE, ".option reltol=1e-5")


def transient_fields(models, netlist, code, cell, solver, params, wave, step, stop):
    """Fields of a transient deck of the amplifier at a code: the supply,
    temperature, trim bits and bias conditions, then the bench's own .param
    lines."""
    conditions = [
        solver,
        f".temp {models.temp:g}",
        f".param vdd={models.vdd:g}",
        ".param " + " ".join(f"bit{bit}={value}" for bit, value in enumerate(measure.bits(code))),
        f".param bench_vocm={measure.VOCM:g} bench_input_cm={measure.INPUT_CM:g} bench_ibias={measure.IBIAS:g}",
        *params,
    ]
    return {
        "models": "\n".join(models.lines),
        "conditions": "\n".join(conditions),
        "instance": f".include {Path(netlist).resolve()}\n{measure.instance(netlist, cell)}",
        "wave": wave,
        "step": f"{step:g}",
        "stop": f"{stop:g}",
    }


def read_wave(path, columns):
    """Columns of a wave written by wrdata, time first, which must not run backwards."""
    data = measure.read_columns(path, "waveform", columns, least=10)
    if np.any(np.diff(data[:, 0]) < 0):
        raise measure.BenchError(f"{path}: time runs backwards")
    return tuple(data[:, column] for column in range(columns))


def settle_time(time_points, values, start, final, limit):
    """Time from start until values stay within limit of final, or None where
    they are outside at the end of the run. The last crossing of the band's
    edge is interpolated."""
    outside = np.abs(values - final) > limit
    if outside[-1]:
        return None
    late = np.nonzero(outside & (time_points >= start))[0]
    if len(late) == 0:
        return 0.0
    last = late[-1]
    first_error, second_error = abs(values[last] - final) - limit, abs(values[last + 1] - final) - limit
    share = first_error / (first_error - second_error)
    crossing = time_points[last] + share * (time_points[last + 1] - time_points[last])
    return max(crossing - start, 0.0)
