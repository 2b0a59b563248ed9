#!/usr/bin/env python3
# ==============================================================================
# model_study.py
# Model of the stage beside the schematic simulation
# ==============================================================================
import argparse
import json
import math
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from haavo import BUILD, circuit, design, measure, stage, trim  # noqa: E402
from haavo.views import spice  # noqa: E402

CORNERS = {"tt": ("tt", 27.0, 1.2), "ss_hot": ("ss", 125.0, 1.14), "ff_cold": ("ff", -40.0, 1.26)}


# ------------------------------------------------------------------------------
# Schematic with the DAC replaced by an ideal current
# ------------------------------------------------------------------------------
def ideal_current_netlist(path, current):
    """The DAC's current leaves its compliance as a tanh of the headroom to vdd,
    because a stiff source drives ccs far past the rails during source stepping."""
    devices = [device for device in circuit.devices()
               if device.group not in ("dac", "dac_switch") or device.name.startswith("dac_diode")]
    text = spice.netlist(devices).replace(".ends amplifier", f"Bcross vdd ccs i = {current:.9g} * tanh(v(vdd, ccs) / 0.025)\n.ends amplifier")
    Path(path).write_text(text)
    return path


def dac_bracket(sizes, conditions):
    """The DAC's lowest and highest cross current in the model. Far above the
    latch current the stage reads as latch-free again (review case 30), so the
    search keeps to the DAC's own range."""
    return tuple(stage.solve(sizes, conditions, code, measure.VOCM).cross_current
                 for code in (0, 2 ** measure.BITS - 1))


# With the ideal tail source, source stepping failed into ngspice's transient
# operating point with KLU (a singular matrix at the servo) and with the sparse
# solver, so ngspice's own gmin stepping goes first. The schematic's latch
# current then took 24 s against 175 s.
IDEAL_SOLVERS = (".option reltol=1e-5", measure.SPARSE)


def schematic_latch_current(models, folder, low, high, tolerance=1e-4):
    Path(folder).mkdir(parents=True, exist_ok=True)
    netlist = Path(folder) / "ideal_current.spice"

    def latches(current):
        ideal_current_netlist(netlist, current)
        levels, _ = measure.run_code(models, netlist, 0, models.temp, models.vdd, folder, full=False,
                                     solvers=IDEAL_SOLVERS)
        return any(level.latched for level in levels)

    if latches(low) or not latches(high):
        raise measure.BenchError(f"the schematic's latch current is not between {low * 1e6:g} and {high * 1e6:g} uA")
    return stage.bisect(latches, low, high, tolerance)


# ------------------------------------------------------------------------------
# One corner
# ------------------------------------------------------------------------------
def signed_db(gain, rout):
    return math.copysign(20 * math.log10(abs(gain)), rout)


def corner(name, folder):
    process, temp, vdd = CORNERS[name]
    sizes = design.load()
    folder = Path(folder) / name
    found = {"corner": name}

    # schematic, trimmed at 27 C and measured at the corner
    started = time.monotonic()
    models = measure.Models(measure.kit_models(process), temp, vdd)
    report = trim.trim_and_measure(spice.NETLIST, models, folder / "trim")
    figures = report.figures
    code = report.code
    found["schematic"] = {key: value for key, value in figures.items()}
    trimming = measure.Models(models.lines, measure.TRIM_TEMP, measure.TRIM_VDD)
    bracket = dac_bracket(sizes, stage.Conditions(process, measure.TRIM_TEMP, measure.TRIM_VDD))
    found["schematic"]["latch_current_trim_ua"] = schematic_latch_current(trimming, folder / "latch_trim", *bracket) * 1e6
    bracket = dac_bracket(sizes, stage.Conditions(process, temp, vdd))
    found["schematic"]["latch_current_ua"] = schematic_latch_current(models, folder / "latch", *bracket) * 1e6
    found["schematic_seconds"] = time.monotonic() - started

    # model at the schematic's trimmed code
    started = time.monotonic()
    conditions = stage.Conditions(process, temp, vdd)
    trim_conditions = stage.Conditions(process, measure.TRIM_TEMP, measure.TRIM_VDD)
    points = stage.levels(sizes, conditions, code)
    crossing, margin = points[measure.MID].crossing()
    found["model"] = {
        "latch_code": stage.latch_search(sizes, trim_conditions).latch,
        "latch_current_trim_ua": stage.latch_current(sizes, trim_conditions) * 1e6,
        "latch_current_ua": stage.latch_current(sizes, conditions) * 1e6,
        "ugf_mhz": crossing / 1e6,
        "phase_margin_deg": margin,
        "formula_ugf_mhz": points[measure.MID].stage().unity_gain / 1e6,
        "formula_phase_margin_deg": points[measure.MID].stage().phase_margin,
    }
    for index, point in enumerate(points, 1):
        found["model"][f"gain_db_L{index}"] = signed_db(point.gain(), point.rout())
        found["model"][f"formula_gain_db_L{index}"] = signed_db(point.stage().gain, point.stage().rout)
        found["model"][f"rout_mohm_L{index}"] = point.rout() / 1e6
        found["model"][f"formula_rout_mohm_L{index}"] = point.stage().rout / 1e6
        found["model"][f"cm_mv_L{index}"] = point.output_cm * 1e3
    found["model_seconds"] = time.monotonic() - started
    found["code"] = code
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the table model of the stage with the schematic")
    parser.add_argument("--corner", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--dir", default=str(BUILD / "study" / "model"), help="folder for decks, logs and results")
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)
    results = []
    for name in args.corner:
        try:
            results.append(corner(name, folder))
        except (measure.BenchError, stage.StageError) as failure:
            print(f"model study: {name}: {failure}", file=sys.stderr)
            return 1
        (folder / "results.json").write_text(json.dumps(results, indent=1))
        result = results[-1]
        print(f"{name}: code {result['code']}, schematic {result['schematic_seconds']:.0f} s, "
              f"model {result['model_seconds']:.0f} s")
        for key in sorted(result["model"]):
            simulated = result["schematic"].get(key.replace("formula_", ""))
            print(f"  {key:28s} model {result['model'][key]:12.5g}   schematic "
                  + (f"{simulated:12.5g}" if simulated is not None else "           -"))
    print(f"results in {folder / 'results.json'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
