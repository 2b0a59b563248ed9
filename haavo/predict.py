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
import re
from dataclasses import dataclass, field

from haavo import circuit, measure, model, stage, tables, trim

# Every bit on, so that each group of DAC units carries current and gets a shift
OP_CODE = 2 ** measure.BITS - 1
# A device that carries less than this is off, and keeps the table's threshold
OFF_CURRENT = 1e-9
SHIFT_LIMIT = 0.2
SHIFT_TOLERANCE = 1e-7
SHIFT_STEPS = 60
TERMINALS = ("ide", "ise")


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
    parts, _ = stage.elements(design, OP_CODE, measure.TRIM_VDD)
    shifts = {}
    for part in parts:
        measured = reading.elements.get(_key(part.geometry.kind, part.d, part.g, part.s, part.b))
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
# Operating point of the netlist under test
# ------------------------------------------------------------------------------
@dataclass
class Instance:
    name: str
    nodes: tuple
    kind: str


@dataclass
class Reading:
    """Per merged element: the current through it and the mean voltage of each terminal."""
    elements: dict


def _key(kind, d, g, s, b):
    return kind, frozenset((d, s)), g, b


def net_of(node):
    """Design net of a node of the netlist under test: an extracted node carries
    its net's name before a double underscore."""
    return node.split("__", 1)[0].lower()


CAPACITORS = ("cap_cmim",)


def instances(netlist, cell="amplifier"):
    """Transistors of the cell: name, drain, gate, source and bulk node, and
    kind. A kit capacitor of two nodes is passed over."""
    text = re.sub(r"\n\s*\+", " ", measure.read(netlist, "netlist"))
    match = re.search(rf"(?ims)^\s*\.subckt\s+{re.escape(cell)}\b.*?$(.*?)^\s*\.ends", text)
    if not match:
        raise PredictError(f"netlist {netlist} defines no subcircuit {cell}")
    found = []
    for line in match[1].splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        # the compensation's MIM capacitors carry no current at DC
        if len(words) >= 4 and words[3].lower() in CAPACITORS and "=" not in "".join(words[1:3]):
            continue
        model = next((word.lower() for word in words[1:] if word.lower().startswith("sg13_lv_")), None)
        if model is None:
            raise PredictError(f"netlist {netlist}: instance {words[0]} is not a low-voltage transistor")
        position = [word.lower() for word in words].index(model)
        if position != 5:
            raise PredictError(f"netlist {netlist}: instance {words[0]} has {position - 1} nodes, not 4")
        found.append(Instance(words[0].lower(), tuple(word.lower() for word in words[1:5]), model[len("sg13_lv_"):]))
    if not found:
        raise PredictError(f"netlist {netlist}: subcircuit {cell} holds no transistor")
    return found


def op_lines(found, top="xdut"):
    """ngspice lines that print each transistor's drain and source current."""
    lines = []
    for instance in found:
        device = f"@n.{top}.{instance.name}.nsg13_lv_{instance.kind}"
        lines.append("print " + " ".join(f"{device}[{terminal}]" for terminal in TERMINALS))
    return lines


def _voltage(values, node, ports, top):
    """Voltage of a node inside the instance top: a port is the bench's node, and ground is 0."""
    if node in ports:
        outside = ports[node]
        return 0.0 if outside == "0" else values[outside]
    return values[f"{top}.{node}"]


def port_nodes(netlist, cell="amplifier"):
    """Bench node of each port of the cell, as the bench's instance line joins them."""
    words = measure.instance(netlist, cell).split()
    text = re.sub(r"\n\s*\+", " ", measure.read(netlist, "netlist"))
    match = re.search(rf"(?im)^\s*\.subckt\s+{re.escape(cell)}\s+(.*)$", text)
    ports = [re.sub(r"\\", "", word).lower() for word in match[1].split()][:len(words) - 2]
    return dict(zip(ports, words[1:-1]))


def parse_op(text, found, design, ports, top="xdut"):
    """Reading of an operating-point log: every transistor's currents and node voltages."""
    values = {}
    for line in text.splitlines():
        if match := re.fullmatch(r"\s*(\S+)\s+=\s+(\S+)\s*", line):
            name = match[1].lower()
            if name in values:
                raise PredictError(f"operating point prints {name} twice")
            try:
                values[name] = measure._number(match[2], f"operating point {name}")
            except measure.BenchError as error:
                raise PredictError(str(error)) from None
    roles = {}
    for device in circuit.devices(design):
        roles[_key(device.kind, device.d, device.g, device.s, device.b)] = device
    sums = {}
    for instance in found:
        nets = tuple(net_of(node) for node in instance.nodes)
        d, g, s, b = nets
        if d == g == s:
            continue  # a dummy, tied off
        device = roles.get(_key(instance.kind, d, g, s, b))
        if device is None:
            raise PredictError(f"instance {instance.name} joins {' '.join(nets)}, which no device of the design does")
        if device.group == "logic":
            continue
        prefix = f"@n.{top}.{instance.name}.nsg13_lv_{instance.kind}"
        try:
            into_d, into_s = (values[f"{prefix}[{terminal}]"] for terminal in TERMINALS)
            node = {terminal: _voltage(values, name, ports, top) for terminal, name in zip("dgsb", instance.nodes)}
        except KeyError as missing:
            raise PredictError(f"operating point lacks {missing.args[0]}") from None
        # The model prints the current at whichever terminal acts as the drain,
        # in the sense of an NMOS, so only its size is read; the voltages give
        # the direction. The terminals are put in the design device's order.
        current = (abs(into_d) + abs(into_s)) / 2
        voltages = node if d == device.d else node | {"d": node["s"], "s": node["d"]}
        key = _key(device.kind, device.d, device.g, device.s, device.b)
        entry = sums.setdefault(key, [0.0, {terminal: [] for terminal in "dgsb"}])
        entry[0] += current
        for terminal in "dgsb":
            entry[1][terminal].append(voltages[terminal])
    return Reading({key: (current, {terminal: sum(found) / len(found) for terminal, found in voltages.items()})
                    for key, (current, voltages) in sums.items()})


def read_op(log, netlist, design, cell="amplifier"):
    found = instances(netlist, cell)
    return parse_op(log, found, design, port_nodes(netlist, cell))


# The first solver starts from the model's operating point by .nodeset, which
# adds no device, so the sample's draws are the same. Plain Newton from there
# took 3.7 s on the extracted netlist at tt, seed 1, against 8.7 s of source
# stepping, to the same currents within 1e-8, with the sparse solver. With KLU
# the deck of ff_cold, seed 1, took 1.4 s against 3.5 s.
GUESSED = ".option reltol=1e-5 gminsteps=0 srcsteps=100 klu"


def nodesets(design, process, netlist, cell="amplifier", conditions=None, code=OP_CODE, outp=None):
    """.nodeset lines for every node of the netlist's cell that belongs to a net
    of the design, at the model's operating point: nominal, at OP_CODE and
    mid-output, unless told otherwise."""
    conditions = conditions or stage.Conditions(process, measure.TRIM_TEMP, measure.TRIM_VDD)
    point = stage.solve(design, conditions, code, measure.LEVELS[measure.MID] if outp is None else outp)
    ports = set(port_nodes(netlist, cell))
    nodes = {node for instance in instances(netlist, cell) for node in instance.nodes} - ports
    lines = []
    for node in sorted(nodes):
        net = net_of(node)
        if net in point.voltages and net not in ports:
            lines.append(f".nodeset v(xdut.{node})={point.voltages[net]:.6g}")
    return lines


def run_op(models, netlist, folder, design, init=None, cell="amplifier"):
    """One operating point of the netlist at 27 C, 1.2 V and OP_CODE, at the mid
    level, started from the model's, with the bench's solvers behind it."""
    found = instances(netlist, cell)
    process, _ = process_of(models)
    try:
        guess = "\n".join([GUESSED, *nodesets(design, process, netlist, cell)])
    except (stage.StageError, tables.TableError):
        guess = None
    solvers = ([guess] if guess else []) + list(measure.SOLVERS)
    prints = "\n".join(op_lines(found))
    log = measure.simulate_with(lambda solver: measure.deck(models, netlist, OP_CODE, measure.TRIM_TEMP,
                                                            measure.TRIM_VDD, 2, cell=cell, solver=solver,
                                                            prints=prints),
                                folder, "predict_op", measure.TRIM_TEMP, init, solvers)
    return parse_op(log, found, design, port_nodes(netlist, cell))


def for_bench(design, models, netlist, folder, init=None, cell="amplifier"):
    """The trim bench's prediction: from the model at a process corner, and from
    one operating point of the netlist where the models draw mismatch."""
    process, mismatch = process_of(models)
    if not mismatch:
        return corner(design, process)
    return sample(design, process, run_op(models, netlist, folder, design, init, cell))


# ------------------------------------------------------------------------------
# Process of a model header
# ------------------------------------------------------------------------------
def process_of(models):
    """Process and whether the models draw mismatch, from their .lib line."""
    found = set()
    for line in models.lines:
        if match := re.match(r"(?i)\s*\.lib\s+\S*cornerMOSlv\.lib\s+mos_(\w+?)(_mismatch)?\s*$", line):
            found.add((match[1].lower(), bool(match[2])))
    if len(found) != 1:
        raise PredictError(f"the models load {len(found)} low-voltage MOS corners, not one")
    process, mismatch = found.pop()
    if process not in tables.CORNERS:
        raise PredictError(f"process {process} has no tables; they cover {', '.join(tables.CORNERS)}")
    return process, mismatch
