# ==============================================================================
# predict.py
# Trim code of a process corner or a mismatch sample, before any search
# ==============================================================================
# A corner's latch code comes from the tables of the corner and the stage
# model alone. A mismatch sample adds one DC operating point of the sample at
# 27 C, 1.2 V and code OP_CODE: the node voltages and the drain and source
# currents of each device, which a test could measure. From them each merged
# element of the stage gets a threshold shift, the one at which the table's
# current at the measured voltages equals the measured current. The stage model
# with those shifts then gives the latch code. Sizes come from the design file;
# the netlist under test gives only which nodes each device joins.
from dataclasses import dataclass, field

from haavo import measure, model, operating, stage, tables, trim

# A device that carries less than this is off, and keeps the table's threshold
OFF_CURRENT = 1e-9
SHIFT_LIMIT = 0.2
SHIFT_TOLERANCE = 1e-7
SHIFT_STEPS = 60


class PredictError(ValueError):
    pass


@dataclass
class Prediction:
    """Predicted latch code and the codes that follow from it."""
    latch: int
    source: str
    checked: dict = field(default_factory=dict)
    shifts: dict = field(default_factory=dict)

    @property
    def best(self):
        return self.latch - 1

    @property
    def trimmed(self):
        return self.best - trim.GUARD


def error_lsb(predicted_best, found_best):
    """Signed code error: predicted best code less the best code found by search."""
    for name, value in (("predicted", predicted_best), ("found", found_best)):
        if isinstance(value, bool) or not isinstance(value, int):
            raise PredictError(f"the {name} best code is {value!r}, not a whole number")
    return predicted_best - found_best


def hit(error):
    """Whether a code error is within one LSB either way."""
    return abs(error) <= 1


def worst_error(errors):
    """The (place, error) pair of largest magnitude; of two equal magnitudes, the positive
    one, which would set the trimmed code nearer the latch."""
    if not errors:
        raise PredictError("no code error to judge")
    for place, value in errors:
        if isinstance(value, bool) or not isinstance(value, int):
            raise PredictError(f"code error at {place} is {value!r}, not a whole number")
    return max(errors, key=lambda pair: (abs(pair[1]), pair[1]))


# ------------------------------------------------------------------------------
# Latch code from the model
# ------------------------------------------------------------------------------
def output_resistance(point):
    """The stage's output resistance at one level by Equation 3: the load's Rout
    in parallel with the cross pair's -RN. It is zero or negative where the
    pair's RN does not exceed Rout, and the stage latches."""
    load, negative = point.negative_resistance()
    return model.parallel_negative(load, negative)


def _table(process, folder):
    try:
        return tables.load(process, measure.TRIM_TEMP, folder)
    except tables.TableError as error:
        raise PredictError(f"no tables of {process} at {measure.TRIM_TEMP:g} C: {error}") from None


def _search(design, conditions, shifts, start, folder):
    _table(conditions.corner, folder)
    checked = {}

    def latches(code):
        if code not in checked:
            try:
                checked[code] = stage.latches(design, conditions, code, shifts, folder, output_resistance)
            except stage.StageError as error:
                raise PredictError(f"the model has no operating point at code {code}: {error}") from None
        return checked[code]

    low, high = trim.LOWEST, trim.HIGHEST
    if start is not None:
        low, high = _bracket(latches, start)
    search = trim.find_latch(latches, low, high)
    search.checked = checked
    if search.latch is None:
        raise PredictError(f"the model finds no latch code at {conditions.corner}: {search.failure}")
    if search.latch - 1 - trim.GUARD < trim.LOWEST:
        raise PredictError(f"the predicted latch code {search.latch} leaves no code below it for the guard of "
                           f"{trim.GUARD}")
    return search


def _bracket(latches, start):
    """Codes around the latch edge, from the start code in steps that double,
    so a sample some codes from its process takes few solves. An end of the
    range is left untested, for the search to judge."""
    code = min(max(start, trim.LOWEST + 1), trim.HIGHEST - 1)
    step, sense = 1, -1 if latches(code) else 1
    while True:
        other = min(max(code + sense * step, trim.LOWEST), trim.HIGHEST)
        if other in (trim.LOWEST, trim.HIGHEST) or latches(other) != (sense < 0):
            return (other, code) if sense < 0 else (code, other)
        code, step = other, 2 * step


def _start(design, process):
    """The sizing step's latch code of the process, where the design file holds one."""
    for report in design.get("corners", []):
        if report.get("process") == process and isinstance(report.get("latch_code"), int):
            return report["latch_code"]
    return None


def corner(design, process, folder=tables.FOLDER):
    """Latch code of a process corner at 27 C and 1.2 V from the tables and the model."""
    _check_dac(design)
    conditions = stage.Conditions(process, measure.TRIM_TEMP, measure.TRIM_VDD)
    search = _search(design, conditions, None, _start(design, process), folder)
    return Prediction(search.latch, "model", dict(search.checked))


def sample(design, process, reading, folder=tables.FOLDER):
    """Latch code of a mismatch sample from one operating point of it."""
    _check_dac(design)
    _table(process, folder)
    shifts = infer_shifts(design, process, reading, folder)
    conditions = stage.Conditions(process, measure.TRIM_TEMP, measure.TRIM_VDD)
    search = _search(design, conditions, shifts, _start(design, process), folder)
    return Prediction(search.latch, "operating point", dict(search.checked), shifts)


def _check_dac(design):
    dac = design.get("dac")
    if not isinstance(dac, dict) or not dac.get("base_count") or not dac.get("base_fingers"):
        raise PredictError("the design file has no [dac] with base_count and base_fingers, so the trim "
                           "current is not known")
    if "dac_unit" not in design.get("sizes", {}):
        raise PredictError("the design file has no device.dac_unit")


# ------------------------------------------------------------------------------
# Threshold shifts from one operating point
# ------------------------------------------------------------------------------
def infer_shifts(design, process, reading, folder=tables.FOLDER):
    """Threshold shift of each merged element of the stage, by its first device name."""
    table = _table(process, folder)
    parts, _ = stage.elements(design, operating.OP_CODE, measure.TRIM_VDD)
    shifts = {}
    for part in parts:
        measured = reading.elements.get(operating._key(part.geometry.kind, part.d, part.g, part.s, part.b))
        if measured is None:
            raise PredictError(f"the operating point has no device of {part.names[0]}")
        shifts[part.names[0]] = _shift(table, part, measured)
    return shifts


def _shift(table, part, measured):
    """Shift at which the table's current at the measured voltages is the measured current."""
    target, voltages = measured
    sign = part.sign
    vd, vg, vs, vb = (voltages[terminal] for terminal in "dgsb")
    if sign * (vd - vs) < 0:
        vd, vs = vs, vd
    if target < OFF_CURRENT:
        return 0.0
    vgs, vds, vsb = sign * (vg - vs), sign * (vd - vs), sign * (vs - vb)
    shift = 0.0
    for _ in range(SHIFT_STEPS):
        try:
            values = table.point(part.geometry, vgs - shift, min(vds, tables.VDS[-1]), max(vsb, 0.0), part.fingers,
                                 ("id", "gm"))
        except tables.TableError as error:
            raise PredictError(f"{part.names[0]}: {error}") from None
        step = (values["id"] - target) / values["gm"]
        shift = min(max(shift + step, -SHIFT_LIMIT), SHIFT_LIMIT)
        if abs(step) < SHIFT_TOLERANCE:
            return shift
    raise PredictError(f"no threshold shift of {part.names[0]} within {SHIFT_LIMIT} V gives its measured "
                       f"{target * 1e6:.4g} uA")


# ------------------------------------------------------------------------------
# Prediction of a bench run
# ------------------------------------------------------------------------------
def for_bench(design, models, netlist, folder, init=None, cell="amplifier"):
    """The trim bench's prediction: from the model at a process corner, and from
    one operating point of the netlist where the models draw mismatch."""
    process, mismatch = operating.process_of(models)
    if not mismatch:
        return corner(design, process)
    return sample(design, process, operating.run_op(models, netlist, folder, design, init, cell))
