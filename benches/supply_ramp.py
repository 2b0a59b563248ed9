#!/usr/bin/env python3
# ==============================================================================
# supply_ramp.py
# Output common mode of the closed loop after a supply ramp
# ==============================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from haavo import ROOT, bench, measure  # noqa: E402

TEMPLATE = ROOT / "benches" / "supply_ramp.sp"

# Ramp, loop and band
BETA   = 0.1
RAMP   = 10e-6
HOLD   = 20e-6
STEP   = 20e-9
WINDOW = 10e-6
BAND   = 2e-3
RIPPLE = 2 * BAND

def deck(models, netlist, code, cell="amplifier", wave="supply_ramp.wave", solver=measure.SPARSE):
    params = [f".param bench_load={measure.LOAD:g} beta={BETA:g}", f".param ramp={RAMP:g} stop={RAMP + HOLD:g}"]
    fields = bench.transient_fields(models, netlist, code, cell, solver, params, wave, STEP, RAMP + HOLD)
    return measure.fill(TEMPLATE, fields, "benches/supply_ramp.py")


def read_wave(path):
    """Time, output common mode and output difference written by wrdata."""
    return bench.read_wave(path, 3)


def settle_time(time_points, cm, final, start=RAMP, band=BAND):
    """Time from start until cm stays within band of final, or None where it is
    outside at the end of the run."""
    return bench.settle_time(time_points, cm, start, final, band)


def ramp_figures(time_points, cm, vod):
    """Figures of one run. The final value is the last point of the run, and a
    common mode that leaves the band in the last 10 us prints no settling time."""
    end = time_points[-1]
    if end < RAMP + WINDOW:
        raise measure.BenchError(f"the run ends at {end * 1e6:.4g} us, less than 10 us after the ramp")
    final = cm[-1]
    window = time_points >= end - WINDOW
    stray = float(np.max(np.abs(cm[window] - final)))
    ripple = float(np.ptp(cm[window]))
    figures = {"ramp_cm_final_mv": float(final - measure.VOCM) * 1e3, "ramp_cm_ripple_mv": ripple * 1e3}
    notes = []
    settle = settle_time(time_points, cm, final)
    if ripple > RIPPLE or stray > BAND or settle is None:
        notes.append(f"the output common mode did not settle, moving {ripple * 1e3:.4g} mV peak to peak over the "
                     f"last 10 us and straying {stray * 1e3:.4g} mV from its final value (band {BAND * 1e3:g} mV)")
    else:
        figures["ramp_cm_settle_us"] = float(settle) * 1e6
    figures["ramp_vod_final_mv"] = float(vod[-1]) * 1e3
    return figures, notes


def main(argv=None):
    parser = bench.arguments("Ramp the supply of the amplifier, in a closed loop of gain 10, from 0 V in 10 us and "
                             "time the settling of its output common mode.")
    parser.add_argument("--code", type=int, help="hold this code instead of the predicted trimmed code")
    args = parser.parse_args(argv)
    try:
        netlist, models, folder, init = bench.setup(args, "supply_ramp")
        code, figures, notes = bench.trimmed_code(args, models, netlist, folder, init)
        name = f"supply_ramp_code{code:02d}_{models.temp:g}C_{models.vdd:g}V"
        measure.simulate_with(lambda solver: deck(models, netlist, code, args.cell, f"{name}.wave", solver), folder,
                              name, models.temp, init, bench.TRANSIENT_SOLVERS)
        found, more = ramp_figures(*read_wave(Path(folder) / f"{name}.wave"))
        figures |= found
        notes += more
    except bench.FAILURES as failure:
        print(f"supply ramp bench: {failure}", file=sys.stderr)
        return 1
    status = bench.finish(args, folder, notes, figures)
    return status if "ramp_cm_settle_us" in figures else 1


if __name__ == "__main__":
    sys.exit(main())
