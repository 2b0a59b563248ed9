# ==============================================================================
# size.py
# Sizing report of the amplifier from the tables and model
# ==============================================================================
import json
import math
import os
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict
from pathlib import Path

from haavo import BUILD, ROOT, circuit, measure, model, stage, tables, trim
from haavo import design as design_file

SIZED = BUILD / "design" / "amplifier.json"
LIMITS = ROOT / "signoff" / "amplifier.limits.toml"
FORMAT = 1
BOLTZMANN_Q = 8.617333e-5

# Drift grid: the code trimmed at 27 C and 1.2 V is held at every point
GRID_PROCESSES = ("tt", "ss", "ff")
GRID_TEMPS     = (-40.0, 27.0, 125.0)
GRID_VDDS      = (1.14, 1.2, 1.26)

# Rows of the specification that the model predicts, with the figure of the
# trim bench that carries each
ROWS = {
    "gain_mid":             "gain_mid_db",
    "gain_swing":           "gain_swing_db",
    "unity_gain_frequency": "ugf_mhz",
    "phase_margin":         "phase_margin_deg",
    "supply_current":       "supply_ua",
    "latch_free":           "rout_min_mohm",
}


class SizeError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Specification
# ------------------------------------------------------------------------------
def specification(path=LIMITS):
    """Corners and the limits of the rows that the model predicts."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise SizeError(f"specification {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"specification {path}: {error}") from None
    corners = data.get("corner")
    rows = data.get("spec")
    if not isinstance(corners, list) or not isinstance(rows, list):
        raise SizeError(f"specification {path}: needs [[corner]] and [[spec]] entries")
    found = []
    for entry in corners:
        try:
            found.append({"name": entry["name"], "process": entry["process"], "vdd": float(entry["vdd"]),
                          "temp": float(entry["temp"])})
        except (KeyError, TypeError, ValueError) as error:
            raise SizeError(f"specification {path}: corner {entry.get('name', '?')} lacks {error}") from None
    limits = {}
    for entry in rows:
        if entry.get("name") in ROWS and not entry.get("stretch") and not entry.get("samples"):
            bounds = {key: float(entry[key]) for key in ("min", "max") if key in entry}
            if not bounds:
                raise SizeError(f"specification {path}: row {entry['name']} has no min or max")
            limits[entry["name"]] = bounds
    if missing := sorted(set(ROWS) - set(limits)):
        raise SizeError(f"specification {path}: no rows {', '.join(missing)}")
    return found, limits


# ------------------------------------------------------------------------------
# Worst figures against the limits
# ------------------------------------------------------------------------------
def worst(values, bounds):
    """The value of (place, value) pairs nearest to failing, and its place."""
    if not values:
        raise SizeError("no value to judge")
    if any(not isinstance(value, (int, float)) or math.isnan(value) for _, value in values):
        raise SizeError(f"a value is not a number: {values}")
    if "min" in bounds:
        return min(values, key=lambda pair: pair[1])
    return max(values, key=lambda pair: pair[1])


def judge(figures, limits):
    """Each row's worst value over the corners, its place and whether it is met.
    figures maps corner name to the trim bench's figures."""
    verdicts = {}
    for row, figure in ROWS.items():
        bounds = limits[row]
        try:
            values = [(corner, found[figure]) for corner, found in figures.items()]
        except KeyError:
            raise SizeError(f"figure {figure} of row {row} is missing") from None
        place, value = worst(values, bounds)
        met = value >= bounds["min"] if "min" in bounds else value <= bounds["max"]
        verdicts[row] = {"value": value, "at": place, "met": met, **bounds}
    try:
        cm = [(corner, found["cm_error_mv"]) for corner, found in figures.items()]
    except KeyError:
        raise SizeError("figure cm_error_mv of the common-mode error is missing") from None
    place, value = worst(cm, {"max": measure.CM_LIMIT * 1e3})
    verdicts["common_mode_error"] = {"value": value, "at": place, "met": value <= measure.CM_LIMIT * 1e3,
                                     "max": measure.CM_LIMIT * 1e3}
    return verdicts


# ------------------------------------------------------------------------------
# Figures of one operating point
# ------------------------------------------------------------------------------
def thermal_voltage(temp):
    return BOLTZMANN_Q * (temp + 273.15)


def headroom(point, name):
    """VDS less 2 ID / gm of one device."""
    element, values = point.element(name)
    vds = abs(point.voltages[element.d] - point.voltages[element.s])
    vdsat = 2 * values["id"] / values["gm"]
    return vds - vdsat


def level_figures(point):
    """Node X, the lower device, Equation 4, the cross pair and the conductances of side p."""
    side = point.side("p")
    lower_element, lower = point.element("load_lower_p")
    _, cross = point.element("cross_p")
    vx = point.voltages["xp"]
    overdrive = point.voltages[lower_element.g] - point.voltages[lower_element.s] - lower["vth"]
    ratio = model.drain_ratio(1 / side.gds_lower, side.gm_upper, 1 / side.gds_upper)
    return {
        "outp_v":            point.outp,
        "vx_v":              vx,
        "vx_other_v":        point.voltages["xn"],
        "triode_margin_v":   overdrive - vx,
        "vx_over_vt":        vx / thermal_voltage(point.conditions.temp),
        "eq4_ratio":         ratio,
        "cross_vd_mv":       (point.voltages["xp"] - point.voltages["xn"]) * 1e3,
        "cross_linear_mv":   cross["id"] / cross["gm"] * 1e3,
        "d_us":              side.d * 1e6,
        "g_top_us":          side.g_top * 1e6,
        "g_load_us":         side.g_load * 1e6,
        "gds_lower_us":      side.gds_lower * 1e6,
        "gm_cross_us":       side.gm_cross * 1e6,
        "rout_mohm":         point.rout() / 1e6,
        "headroom_top_v":    headroom(point, "top_upper_n" if point.outp < measure.VOCM else "top_upper_p"),
        "headroom_load_v":   headroom(point, "load_upper_p" if point.outp < measure.VOCM else "load_upper_n"),
        "headroom_input_v":  min(headroom(point, "input_p"), headroom(point, "input_n")),
        "headroom_tail_v":   headroom(point, "tail_upper"),
        "output_cm_mv":      point.output_cm * 1e3,
    }


# ------------------------------------------------------------------------------
# One process corner
# ------------------------------------------------------------------------------
def corner_report(job):
    """Trim at 27 C and 1.2 V, then every figure at the corner's own supply and
    temperature with the code held, and the latch code at -40 and 125 C."""
    sizes, corner, folder = job
    process = corner["process"]
    trimming = stage.Conditions(process, measure.TRIM_TEMP, measure.TRIM_VDD)
    search = stage.latch_search(sizes, trimming, folder=folder)
    if search.failure:
        return {"corner": corner["name"], "failure": f"trim at 27 C: {search.failure}"}
    code = search.trimmed
    conditions = stage.Conditions(process, corner["temp"], corner["vdd"])
    points = stage.levels(sizes, conditions, code, folder=folder)
    figures = stage.figures(points)
    middle = points[measure.MID]
    poles = sorted(middle.poles(), key=abs)
    rising = [pole for point in points for pole in point.unstable()]
    currents = {name: abs(middle.element(name)[1]["id"]) * 1e6
                for name in ("input_p", "top_upper_p", "load_lower_p", "tail_upper", "dac_diode", "cm_diode_upper")}
    diode_element, diode = middle.element("dac_diode")
    lsb = abs(diode["id"]) / diode_element.fingers * sizes["sizes"]["dac_unit"].fingers
    dac = sizes.get("dac", {})
    base_units = dac.get("base_count", 0) * dac.get("base_fingers", 1)
    return {
        "corner": corner["name"], "process": process, "temp": corner["temp"], "vdd": corner["vdd"],
        "lsb_ua": lsb * 1e6, "ibase_ua": lsb * base_units * 1e6,
        "latch_code": search.latch, "best_code": search.best, "trimmed_code": code,
        "cross_current_ua": middle.cross_current * 1e6,
        "figures": {name: float(value) for name, value in figures.items()},
        "levels": [{name: float(value) for name, value in level_figures(point).items()} for point in points],
        "poles_mhz": [[pole.real / 1e6, pole.imag / 1e6] for pole in poles[:6]],
        "rising_poles": len(rising),
        "currents_ua": currents,
    }


# ------------------------------------------------------------------------------
# Drift of the latch code over the grid
# ------------------------------------------------------------------------------
def point_name(point):
    return f"{point['process']} {point['temp']:g} C {point['vdd']:g} V"


def grid_point(job):
    """Latch code at one point of the grid, searched from the trim's latch code.
    A point that the model cannot solve, or whose edge lies outside the DAC's
    range, keeps its failure and no code."""
    sizes, process, temp, vdd, start, folder = job
    found = {"process": process, "temp": temp, "vdd": vdd, "latch_code": None, "drift_codes": None}
    conditions = stage.Conditions(process, temp, vdd)
    try:
        search = trim.find_latch(lambda code: stage.latches(sizes, conditions, code, folder=folder), start=start)
    except (stage.StageError, tables.TableError) as error:
        return found | {"failure": f"unsolved: {error}"}
    latch = search.latch
    if latch is None or not search.checked.get(latch + 1, True):
        return found | {"failure": f"unsolved: {search.failure}"}
    found["latch_code"] = latch
    if start is not None:
        found["drift_codes"] = latch - start
    return found


def drift_grid(sizes, trims, folder=tables.FOLDER, workers=1):
    """Latch code at every point of the grid against the latch code trimmed at
    27 C and 1.2 V of the same process. trims maps process to that code, None
    where the trim failed."""
    jobs = [(sizes, process, temp, vdd, trims.get(process), folder)
            for process in GRID_PROCESSES for temp in GRID_TEMPS for vdd in GRID_VDDS]
    if workers > 1:
        with ProcessPoolExecutor(workers) as pool:
            points = list(pool.map(grid_point, jobs))
    else:
        points = [grid_point(job) for job in jobs]
    for point in points:
        if point["drift_codes"] is None and "failure" not in point:
            point["failure"] = f"unsolved: no trimmed latch code of {point['process']}"
    return points


def drift_summary(points, guard):
    """Worst drift down and up with their points, and the points past the
    guard. An unsolved point counts as past the guard. This is the nominal
    design's drift alone: the mismatch samples' own drift and the prediction's
    error are the guard's other terms (benches/mismatch_study.py)."""
    if not points:
        raise SizeError("the drift grid holds no point")
    solved = [point for point in points if point.get("drift_codes") is not None]
    unsolved = [point for point in points if point.get("drift_codes") is None]
    for point in solved:
        if isinstance(point["drift_codes"], bool) or not isinstance(point["drift_codes"], int):
            raise SizeError(f"drift at {point_name(point)} is {point['drift_codes']!r}, not a whole number of codes")
    down = min(solved, key=lambda point: point["drift_codes"]) if solved else None
    up = max(solved, key=lambda point: point["drift_codes"]) if solved else None
    past = [point_name(point) for point in solved if abs(point["drift_codes"]) > guard]
    past += [point_name(point) for point in unsolved]
    return {
        "guard_codes": guard,
        "worst_down": None if down is None else {"codes": down["drift_codes"], "at": point_name(down)},
        "worst_up": None if up is None else {"codes": up["drift_codes"], "at": point_name(up)},
        "unsolved": [{"at": point_name(point), "failure": point.get("failure", "")} for point in unsolved],
        "past_guard": past,
        "within_guard": not past,
        "points": points,
    }


def drift_lines(summary):
    """The drift table for the terminal, one row a process."""
    columns = [(temp, vdd) for temp in GRID_TEMPS for vdd in GRID_VDDS]
    lines = ["latch-code drift from 27 C, 1.2 V with the code held (codes)",
             "process " + "".join(f"{temp:>5g}C/{vdd:<5g}" for temp, vdd in columns)]
    for process in GRID_PROCESSES:
        cells = []
        for temp, vdd in columns:
            found = [point for point in summary["points"]
                     if (point["process"], point["temp"], point["vdd"]) == (process, temp, vdd)]
            if not found:
                cells.append(f"{'missing':>12}")
            elif found[0]["drift_codes"] is None:
                cells.append(f"{'unsolved':>12}")
            else:
                cells.append(f"{found[0]['drift_codes']:>+12d}")
        lines.append(f"{process:8}" + "".join(cells))
    for name in ("worst_down", "worst_up"):
        worst = summary[name]
        words = name.replace("_", " ")
        lines.append(f"{words}: none solved" if worst is None else f"{words}: {worst['codes']:+d} codes at {worst['at']}")
    for point in summary["unsolved"]:
        lines.append(f"unsolved at {point['at']}: {point['failure']}")
    verdict = "within" if summary["within_guard"] else "past"
    lines.append(f"nominal drift {verdict} the guard of {summary['guard_codes']} codes"
                 + ("" if summary["within_guard"] else f" at {', '.join(summary['past_guard'])}"))
    return lines


# ------------------------------------------------------------------------------
# Whole report
# ------------------------------------------------------------------------------
def sizes_entry(sizes):
    return {role: {key: value for key, value in asdict(size).items() if key != "role"} for role, size in sizes.items()}


def run(design_path=design_file.DESIGN, limits_path=LIMITS, out=SIZED, folder=tables.FOLDER, workers=None):
    sized = design_file.load(design_path)
    corners, limits = specification(limits_path)
    circuit.devices(sized)
    workers = workers or os.cpu_count() or 1
    jobs = [(sized, corner, folder) for corner in corners]
    if workers > 1:
        with ProcessPoolExecutor(min(workers, len(jobs))) as pool:
            reports = list(pool.map(corner_report, jobs))
    else:
        reports = [corner_report(job) for job in jobs]
    failures = [f"{report['corner']}: {report['failure']}" for report in reports if "failure" in report]
    if failures:
        raise SizeError("; ".join(failures))
    verdicts = judge({report["corner"]: report["figures"] for report in reports}, limits)
    trims = {report["process"]: report["latch_code"] for report in reports}
    guard = trim.GUARD
    drift = drift_summary(drift_grid(sized, trims, folder, workers), guard)
    data = {
        "format": FORMAT,
        "generated_by": "haavo/size.py from design/amplifier.toml and signoff/amplifier.limits.toml",
        "conditions": sized["conditions"],
        "dac": sized.get("dac", {}),
        "guard_codes": guard,
        "sizes": sizes_entry(sized["sizes"]),
        "capacitors": sizes_entry(sized["capacitors"]),
        "corners": reports,
        "verdicts": verdicts,
        "drift": drift,
    }
    try:
        text = json.dumps(data, indent=1, allow_nan=False, default=_plain)
    except ValueError as error:
        raise SizeError(f"a sizing figure is not a finite number: {error}") from None
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text + "\n")
    return data, out


def _plain(value):
    """NumPy integers, which json cannot write."""
    if hasattr(value, "item"):
        return value.item()
    raise TypeError(f"cannot write {value!r}")


def summary(data):
    """Lines for the terminal: each row's worst against its limit, and the drift."""
    lines = []
    for report in data["corners"]:
        figures = report["figures"]
        lines.append(f"{report['corner']:8} latch {report['latch_code']:2} trimmed {report['trimmed_code']:2}  "
                     f"mid {figures['gain_mid_db']:.1f} dB  swing {figures['gain_swing_db']:.1f} dB  "
                     f"ugf {figures['ugf_mhz']:.1f} MHz  pm {figures['phase_margin_deg']:.1f}  "
                     f"supply {figures['supply_ua']:.1f} uA  cm {figures['cm_error_mv']:.1f} mV")
    for row, verdict in data["verdicts"].items():
        bound = f"at least {verdict['min']:g}" if "min" in verdict else f"at most {verdict['max']:g}"
        lines.append(f"{row:22} {verdict['value']:10.4g} ({bound}) at {verdict['at']:8} "
                     f"{'met' if verdict['met'] else 'NOT MET'}")
    lines += drift_lines(data["drift"])
    return lines
