#!/usr/bin/env python3
# ==============================================================================
# recovery.py
# Overload recovery of the amplifier in a closed loop of gain 10
# ==============================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from haavo import ROOT, bench, design, measure, operating, stage, tables  # noqa: E402

TEMPLATE = ROOT / "benches" / "recovery.sp"

# Source and loop
BETA      = 0.1
HELD_IN   = 0.01
OVER_IN   = 0.5
START      = 2e-6
OVERLOAD   = 10e-6
EDGE       = 1e-9
AFTER      = 10e-6
STEP       = 20e-9
BAND       = 0.01
RAIL_SHARE = 0.8

# The first solver starts Newton from the model's operating point at the held
# output, because at ff_cold source stepping failed and ngspice's transient
# operating point then ran for minutes; from the model's nodes the operating
# point took 10 s there, to the same output within 1e-7.
GUESSED = ".option reltol=1e-5 gminsteps=0 srcsteps=100"
SOLVERS = bench.TRANSIENT_SOLVERS


def solvers(models, netlist, code, cell="amplifier"):
    """The bench's solvers, behind one that starts from the model's nodes, where
    the model has an operating point at the held output."""
    try:
        process, _ = operating.process_of(models)
        conditions = stage.Conditions(process, models.temp, models.vdd)
        held = measure.VOCM + HELD_IN / BETA / 2
        lines = operating.nodesets(design.sized(), process, netlist, cell, conditions, code, held)
    except (operating.OperatingError, stage.StageError, tables.TableError, design.DesignError):
        return SOLVERS
    return ("\n".join([GUESSED, *lines]), *SOLVERS)


def deck(models, netlist, code, cell="amplifier", wave="recovery.wave", solver=measure.SPARSE):
    params = [
        f".param bench_load={measure.LOAD:g} beta={BETA:g} held_in={HELD_IN:g} over_in={OVER_IN:g}",
        f".param start={START:g} edge={EDGE:g} release={START + OVERLOAD:g}",
    ]
    fields = bench.transient_fields(models, netlist, code, cell, solver, params, wave, STEP, START + OVERLOAD + AFTER)
    return measure.fill(TEMPLATE, fields, "benches/recovery.py")


def read_wave(path):
    """Time and output difference written by wrdata."""
    return bench.read_wave(path, 2)


def settle_time(time_points, vod, release, held, band=BAND):
    """Time from release until the output stays within band of held, or None
    where it is outside at the end of the run. The last crossing of the band's
    edge is interpolated."""
    if not held:
        raise measure.BenchError("the held output is zero, so the band has no width")
    if not (time_points >= release).any():
        raise measure.BenchError("the run ends before the release")
    return bench.settle_time(time_points, vod, release, held, band * abs(held))


def recovery_figures(time_points, vod, held_op, vdd):
    """Figures of one run: the held output against the ideal closed-loop output,
    the overload's peak, and the settling time. A run that does not settle, or
    that holds another value than the loop should, prints no settling time."""
    ideal = HELD_IN / BETA
    before = (time_points > START - 1e-6) & (time_points < START)
    if not before.any():
        raise measure.BenchError("no time point in the microsecond before the overload")
    held = float(np.mean(vod[before]))
    overload = (time_points > START + EDGE) & (time_points < START + OVERLOAD)
    peak = float(np.max(np.abs(vod[overload]))) if overload.any() else 0.0
    figures = {"held_vod_mv": held * 1e3, "held_error_pct": (held - ideal) / ideal * 100,
               "overload_vod_v": peak}
    notes = []
    if abs(held - held_op) > 0.1 * BAND * abs(ideal):
        notes.append(f"the output before the overload ({held * 1e3:.4g} mV) is not the operating point's "
                     f"({held_op * 1e3:.4g} mV)")
    elif not abs(held - ideal) <= BAND * abs(ideal):
        notes.append(f"the held output {held * 1e3:.4g} mV is not within 1 % of the closed-loop "
                     f"{ideal * 1e3:.4g} mV")
    elif peak < RAIL_SHARE * vdd:
        notes.append(f"the overload took the outputs only to {peak:.3g} V apart, short of the rails")
    else:
        settle = settle_time(time_points, vod, START + OVERLOAD + EDGE, held)
        if settle is None:
            notes.append(f"the output ends at {vod[-1] * 1e3:.4g} mV, outside 1 % of {held * 1e3:.4g} mV")
        else:
            figures["settle_us"] = settle * 1e6
    return figures, notes


def main(argv=None):
    parser = bench.arguments("Drive the amplifier, in a closed loop of gain 10, into the rails for 10 us and time "
                             "its recovery.")
    parser.add_argument("--code", type=int, help="hold this code instead of the predicted trimmed code")
    args = parser.parse_args(argv)
    try:
        netlist, models, folder, init = bench.setup(args, "recovery")
        code, figures, notes = bench.trimmed_code(args, models, netlist, folder, init)
        name = f"recovery_code{code:02d}_{models.temp:g}C_{models.vdd:g}V"
        log = measure.simulate_with(lambda solver: deck(models, netlist, code, args.cell, f"{name}.wave", solver), folder,
                                     name, models.temp, init, solvers(models, netlist, code, args.cell))
        held_op = measure._number(_printed(log, "held_vod"), "held_vod")
        found, more = recovery_figures(*read_wave(Path(folder) / f"{name}.wave"), held_op, models.vdd)
        figures |= found
        notes += more
    except bench.FAILURES as failure:
        print(f"recovery bench: {failure}", file=sys.stderr)
        return 1
    return bench.finish(args, folder, notes, figures)


def _printed(log, name):
    found = [line.split("=", 1)[1].strip() for line in log.splitlines() if line.strip().startswith(f"{name} =")]
    if len(found) != 1:
        raise measure.BenchError(f"ngspice log prints {name} {len(found)} times, not once")
    return found[0]


if __name__ == "__main__":
    sys.exit(main())
