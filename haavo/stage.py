# ==============================================================================
# stage.py
# Operating point and small signal of the amplifier from the tables
# ==============================================================================
import math
from dataclasses import dataclass, field

import numpy as np

from haavo import circuit, measure, model, tables, trim

GMIN        = 1e-12
FLOOR       = 1e-18
FREQUENCIES = np.logspace(0, 10, 201)
STEP_LIMIT  = 0.1
TOLERANCE   = 1e-9
ITERATIONS  = 200
CROSS_NODE  = "ccs"

# An off device a little below VGS 0 V is taken at 0 V, where it must carry
# almost nothing, since the tables start there
OFF_MARGIN  = 0.05
OFF_CURRENT = 1e-9

# Starting voltages, as fractions of the supply, for the nodes of the amplifier
START = {
    "ibias": 0.45, "vbp": 0.5, "pbx": 0.96, "tx": 0.96, "tail": 0.7, "xp": 0.09, "xn": 0.09,
    "tp": 0.98, "tn": 0.98, "ccs": 0.5, "vbt": 0.55, "cmfb": 0.4, "cmq": 0.6, "cmr": 0.4,
    "cmx": 0.96, "cmy": 0.05, "tna": 0.3, "tns": 0.06, "su": 0.05, "rtx": 0.98, "rtd": 0.3, "rtc": 0.65, "rtm": 0.3,
}


# Capacitances of a device taken with drain and source swapped
SWAPPED = {"cgs": "cgd", "cgd": "cgs", "cdd": "css", "css": "cdd", "cdg": "csg", "csg": "cdg", "cds": "csd",
           "csd": "cds"}


class StageError(ValueError):
    pass


@dataclass(frozen=True)
class Conditions:
    corner: str
    temp: float
    vdd: float
    input_cm: float = measure.INPUT_CM
    vocm: float = measure.VOCM
    ibias: float = measure.IBIAS
    load: float = measure.LOAD


@dataclass
class Element:
    """Devices of one geometry in parallel on the same nodes."""
    geometry: tables.Geometry
    fingers: int
    d: str
    g: str
    s: str
    b: str
    names: list = field(default_factory=list)
    # Threshold shift in the sense of the device's kind, V, which a prediction
    # infers for a mismatch sample; a positive shift takes current away
    shift: float = 0.0

    @property
    def sign(self):
        return 1 if self.geometry.kind == "nmos" else -1


# ------------------------------------------------------------------------------
# Netlist from the design file
# ------------------------------------------------------------------------------
def elements(design, code, vdd, cross_current=None, shifts=None):
    """Devices of the amplifier, parallel ones merged. The trim pins are fixed,
    so the logic is left out and each trimb node is held at its level. Off bits
    stay in, because their switches leak into ccs when hot. With cross_current
    the DAC is replaced by that current into the cross pair. shifts maps the
    first device name of a merged element to its threshold shift."""
    bits = measure.bits(code)
    fixed = {"vdd": vdd, "vss": 0.0}
    fixed |= {f"trimb{bit}": 0.0 if value else vdd for bit, value in enumerate(bits)}
    merged = {}
    for device in circuit.devices(design):
        if device.group == "logic":
            continue
        if cross_current is not None and device.group in ("dac", "dac_switch") and not device.name.startswith("dac_diode"):
            continue
        geometry = tables.Geometry(device.kind, device.finger_w, device.l)
        key = (geometry, device.d, device.g, device.s, device.b)
        if key not in merged:
            merged[key] = Element(geometry, 0, device.d, device.g, device.s, device.b)
        merged[key].fingers += device.fingers
        merged[key].names.append(device.name)
    parts = list(merged.values())
    if shifts:
        known = {part.names[0]: part for part in parts}
        if unknown := sorted(set(shifts) - set(known)):
            raise StageError(f"threshold shifts for devices that the stage does not hold: {', '.join(unknown)}")
        for name, shift in shifts.items():
            known[name].shift = float(shift)
    return parts, fixed


# ------------------------------------------------------------------------------
# One device
# ------------------------------------------------------------------------------
def _bias(table, element, voltages, strict):
    """Current from drain to source, its derivatives by drain, gate, source and
    bulk voltage, and the table values. A device with its drain below its
    source in the sense of its kind is taken with the two swapped."""
    sign = element.sign
    vd, vg, vs, vb = (voltages[node] for node in (element.d, element.g, element.s, element.b))
    swapped = sign * (vd - vs) < 0
    if swapped:
        vd, vs = vs, vd
    vgs, vds, vsb = sign * (vg - vs) - element.shift, sign * (vd - vs), sign * (vs - vb)
    if not strict:
        vgs = min(max(vgs, 0.0), tables.VGS[-1])
        vds = min(vds, tables.VDS[-1])
        vsb = min(max(vsb, 0.0), tables.VSB[-1])
    clamped = strict and -OFF_MARGIN < vgs < 0
    if clamped:
        vgs = 0.0
    try:
        values = table.point(element.geometry, vgs, vds, vsb, element.fingers)
    except tables.TableError as error:
        raise StageError(f"device {element.names[0]}: {error}") from None
    if clamped and values["id"] > OFF_CURRENT:
        raise StageError(f"device {element.names[0]} sits below the tables' VGS of 0 V and still carries "
                         f"{values['id'] * 1e9:.3g} nA there")
    current = sign * values["id"]
    gm, gds, gmb = values["gm"], values["gds"], values["gmb"]
    slopes = {"d": gds, "g": gm, "s": -(gm + gds + gmb), "b": gmb}
    if swapped:
        current = -current
        slopes = {"d": -slopes["s"], "g": -gm, "s": -gds, "b": -gmb}
        values = values | {first: values[second] for first, second in SWAPPED.items()}
    return current, slopes, values


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------
@dataclass
class OperatingPoint:
    conditions: Conditions
    code: int
    outp: float
    voltages: dict
    vid: float
    elements: list
    values: list
    nodes: list
    matrix: np.ndarray
    drive: np.ndarray
    cross_current: float
    currents: list
    capacitors: list = field(default_factory=list)

    def element(self, name):
        """The merged element that holds a device, by its name or, where no
        device has that name, the start of it. The exact name goes first,
        because cm_mirror_p is also the start of cm_mirror_p_diode."""
        pairs = list(zip(self.elements, self.values))
        for element, values in pairs:
            if name in element.names:
                return element, values
        for element, values in pairs:
            if any(held.startswith(name) for held in element.names):
                return element, values
        raise StageError(f"no device {name} in the stage")

    # --------------------------------------------------------------------------
    # Small signal of the whole stage
    # --------------------------------------------------------------------------
    def rout(self):
        """Differential output resistance at DC with the inputs held, as the bench injects it."""
        inject = np.zeros(len(self.nodes))
        inject[self.nodes.index("outp")] = 1.0
        inject[self.nodes.index("outn")] = -1.0
        change = np.linalg.solve(self.matrix, inject)
        return change[self.nodes.index("outp")] - change[self.nodes.index("outn")]

    def load_rout(self):
        """Differential output resistance with the cross pair's transconductance
        taken out: the resistance of the load that the pair cancels. Each
        device's gm stamp is the one that _bias places, turned over where the
        device works with drain and source swapped."""
        matrix = self.matrix.copy()
        index = {node: number for number, node in enumerate(self.nodes)}
        for element, values in zip(self.elements, self.values):
            if not any(name.startswith("cross_") for name in element.names):
                continue
            swapped = element.sign * (self.voltages[element.d] - self.voltages[element.s]) < 0
            gm = values["gm"]
            stamp = {"d": gm, "g": -gm} if swapped else {"g": gm, "s": -gm}
            for node, direction in ((element.d, 1), (element.s, -1)):
                for terminal, slope in stamp.items():
                    other = getattr(element, terminal)
                    if node in index and other in index:
                        matrix[index[node], index[other]] -= direction * slope
        inject = np.zeros(len(self.nodes))
        inject[index["outp"]] = 1.0
        inject[index["outn"]] = -1.0
        change = np.linalg.solve(matrix, inject)
        return change[index["outp"]] - change[index["outn"]]

    def negative_resistance(self):
        """Rout of the load and RN of the cross pair, so that the output
        resistance is Rout in parallel with -RN (Equation 3)."""
        load, total = self.load_rout(), self.rout()
        return load, 1 / (1 / load - 1 / total)

    def gain(self):
        change = np.linalg.solve(self.matrix, -self.drive)
        return change[self.nodes.index("outp")] - change[self.nodes.index("outn")]

    def charges(self):
        """Capacitance matrix of the free nodes from each device's charge matrix
        and the bench's loads, and its coupling to the differential input.
        Bulks are AC ground, so only the drain, gate and source rows and
        columns are placed."""
        capacitance = np.zeros_like(self.matrix)
        feed = np.zeros(len(self.nodes))
        index = {node: number for number, node in enumerate(self.nodes)}
        share = {"inp": 0.5, "inn": -0.5}
        for element, values in zip(self.elements, self.values):
            terminals = {"d": element.d, "g": element.g, "s": element.s}
            for row, first in terminals.items():
                if first not in index:
                    continue
                for column, second in terminals.items():
                    value = values[f"c{row}{column}"] if row == column else -values[f"c{row}{column}"]
                    if second in index:
                        capacitance[index[first], index[second]] += value
                    elif second in share:
                        feed[index[first]] += value * share[second]
        for node in ("outp", "outn"):
            capacitance[index[node], index[node]] += self.conditions.load
        for capacitor in self.capacitors:
            ends = [index[node] for node in (capacitor.plus, capacitor.minus) if node in index]
            for first in ends:
                for second in ends:
                    capacitance[first, second] += capacitor.farads if first == second else -capacitor.farads
        return capacitance, feed

    @property
    def compensation(self):
        """Miller capacitance at outp. Its other end, cmfb, stays still for the
        differential signal, so the per-side form takes it to AC ground."""
        return sum(capacitor.farads for capacitor in self.capacitors if capacitor.plus == "outp")

    def response(self, frequencies):
        """Open-loop differential gain over frequency."""
        capacitance, feed = self.charges()
        found = []
        for frequency in frequencies:
            omega = 2j * np.pi * frequency
            change = np.linalg.solve(self.matrix + omega * capacitance, -(self.drive + omega * feed))
            found.append(change[self.nodes.index("outp")] - change[self.nodes.index("outn")])
        return np.array(found)

    def poles(self):
        """Natural frequencies of the stage with its inputs held, in Hz. A node
        without capacitance gets 1 aF, which only adds a far pole."""
        capacitance, _ = self.charges()
        capacitance = capacitance + np.eye(len(self.nodes)) * FLOOR
        return np.linalg.eigvals(-np.linalg.solve(capacitance, self.matrix)) / (2 * np.pi)

    def unstable(self):
        """Poles in the right half-plane: real ones where the stage latches, and
        complex pairs where a loop rings up, each pair counted by its upper half."""
        return [pole for pole in self.poles() if pole.real > 0 and pole.imag >= 0]

    @property
    def supply(self):
        """Current drawn from vdd."""
        total = 0.0
        for element, current in zip(self.elements, self.currents):
            total += current * ((element.d == "vdd") - (element.s == "vdd"))
        return total

    def crossing(self):
        """Unity-gain frequency and phase margin of the open-loop response, as the bench finds them."""
        return measure.unity_gain(FREQUENCIES, self.response(FREQUENCIES)) or (math.nan, math.nan)

    @property
    def output_cm(self):
        return (self.voltages["outp"] + self.voltages["outn"]) / 2

    # --------------------------------------------------------------------------
    # The paper's model, side by side
    # --------------------------------------------------------------------------
    def side(self, name):
        other = "n" if name == "p" else "p"
        _, lower = self.element(f"load_lower_{name}")
        _, upper = self.element(f"load_upper_{name}")
        _, top_lower = self.element(f"top_lower_{name}")
        _, top_upper = self.element(f"top_upper_{name}")
        _, cross = self.element(f"cross_{name}")
        _, cross_other = self.element(f"cross_{other}")
        # The input device whose drain is this side's X
        feeding = "input_n" if name == "p" else "input_p"
        _, source = self.element(feeding)
        c_x = (lower["cdb"] + lower["cgd"] + upper["cgs"] + source["cdb"] + source["cgd"] + cross["cdb"]
               + cross["cgd"] + cross_other["cgg"])
        c_out = (self.conditions.load + self.compensation + upper["cdb"] + upper["cgd"] + top_upper["cdb"]
                 + top_upper["cgd"])
        for element, values in zip(self.elements, self.values):
            if element.g == f"out{name}":
                c_out += values["cgg"]
        return model.Side(
            gm_input=source["gm"], gds_input=source["gds"], gds_lower=lower["gds"],
            gm_upper=upper["gm"] + upper["gmb"], gds_upper=upper["gds"],
            gm_cross=-model.cross_conductance(cross["gm"], cross_other["gm"]),
            gds_cross=cross["gds"], gds_top_lower=top_lower["gds"],
            gm_top_upper=top_upper["gm"] + top_upper["gmb"], gds_top_upper=top_upper["gds"], c_x=c_x, c_out=c_out)

    def stage(self):
        return model.Stage(self.side("p"), self.side("n"))


def solve(design, conditions, code, outp, cross_current=None, start=None, folder=tables.FOLDER, shifts=None):
    """Operating point with the outputs held at outp and its mirror about 0.6 V
    by the differential input, as the bench's servo holds them."""
    table = tables.load(conditions.corner, conditions.temp, folder)
    parts, fixed = elements(design, code, conditions.vdd, cross_current, shifts)
    vdd = conditions.vdd
    fixed |= {"vocm": conditions.vocm}
    fixed |= {f"trim[{bit}]": vdd * value for bit, value in enumerate(measure.bits(code))}
    free = sorted({node for part in parts for node in (part.d, part.g, part.s, part.b)} - set(fixed) - {"inp", "inn"})
    target = 2 * outp - measure.MIRROR
    guess = {node: START.get(node, 0.5) * vdd for node in free}
    guess |= {"outp": outp, "outn": measure.MIRROR - outp}
    guess |= {f"dbit{bit}": vdd for bit in range(measure.BITS)}
    if start:
        guess |= {node: value for node, value in start.items() if node in guess}
    unknowns = np.array([guess[node] for node in free] + [0.0])
    index = {node: number for number, node in enumerate(free)}
    size = len(free) + 1

    def evaluate(vector, strict=False):
        voltages = dict(fixed)
        voltages |= {node: vector[index[node]] for node in free}
        vid = vector[-1]
        voltages["inp"] = conditions.input_cm + vid / 2
        voltages["inn"] = conditions.input_cm - vid / 2
        residual = np.zeros(size)
        jacobian = np.zeros((size, size))
        found, currents = [], []
        for part in parts:
            current, slopes, values = _bias(table, part, voltages, strict)
            found.append(values)
            currents.append(current)
            for node, flow in ((part.d, current), (part.s, -current)):
                if node not in index:
                    continue
                row = index[node]
                residual[row] += flow
                for terminal, slope in slopes.items():
                    other = getattr(part, terminal)
                    direction = 1 if node == part.d else -1
                    if other in index:
                        jacobian[row, index[other]] += direction * slope
                    elif other in ("inp", "inn"):
                        jacobian[row, -1] += direction * slope * (0.5 if other == "inp" else -0.5)
        for node, row in index.items():
            residual[row] += GMIN * voltages[node]
            jacobian[row, row] += GMIN
        if "ibias" in index:
            residual[index["ibias"]] -= conditions.ibias
        if cross_current is not None:
            residual[index[CROSS_NODE]] -= cross_current
        residual[-1] = voltages["outp"] - voltages["outn"] - target
        jacobian[-1, index["outp"]] = 1.0
        jacobian[-1, index["outn"]] = -1.0
        return residual, jacobian, voltages, found, currents

    for _ in range(ITERATIONS):
        residual, jacobian, voltages, found, _ = evaluate(unknowns)
        try:
            step = np.linalg.solve(jacobian, -residual)
        except np.linalg.LinAlgError:
            raise StageError(f"singular operating point at code {code}, output {outp:g} V") from None
        largest = np.max(np.abs(step[:-1])) if len(step) > 1 else 0.0
        if largest > STEP_LIMIT:
            step *= STEP_LIMIT / largest
        unknowns = unknowns + step
        if largest < TOLERANCE and abs(step[-1]) < TOLERANCE:
            break
    else:
        raise StageError(f"no operating point at code {code}, output {outp:g} V after {ITERATIONS} steps "
                         f"({conditions.corner}, {conditions.temp:g} C, {vdd:g} V)")

    residual, jacobian, voltages, found, currents = evaluate(unknowns, strict=True)
    if np.max(np.abs(residual[:-1])) > 1e-12:
        raise StageError(f"operating point at code {code}, output {outp:g} V leaves {np.max(np.abs(residual)):.3g} A")
    cross = sum(values["id"] for part, values in zip(parts, found)
                if any(name.startswith("cross_") for name in part.names))
    return OperatingPoint(conditions, code, outp, voltages, unknowns[-1], parts, found, free,
                          jacobian[:-1, :-1], jacobian[:-1, -1], cross, currents, circuit.capacitors(design))


# ------------------------------------------------------------------------------
# Levels and the latch
# ------------------------------------------------------------------------------
def levels(design, conditions, code, cross_current=None, folder=tables.FOLDER):
    """Operating points at the bench's seven output levels, each started from the last."""
    found, start = {}, None
    for outp in sorted(measure.LEVELS, key=lambda level: abs(level - measure.VOCM)):
        point = solve(design, conditions, code, outp, cross_current, start, folder)
        found[outp] = point
        start = point.voltages
    return [found[outp] for outp in measure.LEVELS]


def least_rout(points):
    return min(point.rout() for point in points)


def latches(design, conditions, code, shifts=None, folder=tables.FOLDER, resistance=None):
    """Whether the output resistance is zero or negative at some level, solved
    from the mid level outwards as the bench does, stopping at the first that
    latches. resistance(point) gives it; by default the point's rout()."""
    start = None
    for outp in sorted(measure.LEVELS, key=lambda level: abs(level - measure.VOCM)):
        point = solve(design, conditions, code, outp, start=start, folder=folder, shifts=shifts)
        if (resistance or OperatingPoint.rout)(point) <= 0:
            return True
        start = point.voltages
    return False


def figures(points):
    """The trim bench's figures, with its signs and checks, from the model's levels."""
    levels = [measure.Level(point.outp, point.rout(), point.voltages["outp"], point.voltages["outn"], point.vid,
                            point.supply, complex(point.gain(), 0.0)) for point in points]
    response = points[measure.MID].response(FREQUENCIES)
    return measure.figures(levels, (FREQUENCIES, response))


def bisect(latches, low, high, tolerance):
    """Edge between a value that holds and one that latches, within tolerance times high."""
    while high - low > tolerance * high:
        middle = (low + high) / 2
        if latches(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def latch_current(design, conditions, tolerance=1e-4, folder=tables.FOLDER):
    """Cross-pair current at which the least output resistance over the levels
    crosses zero, with the DAC replaced by an ideal current. The search spans
    the DAC's own currents at the lowest and highest code."""
    def latches(current):
        return least_rout(levels(design, conditions, 0, current, folder)) <= 0

    low, high = (levels(design, conditions, code, folder=folder)[measure.MID].cross_current
                 for code in (0, 2 ** measure.BITS - 1))
    if latches(low):
        raise StageError(f"the stage latches with {low * 1e6:.3g} uA in the cross pair, the DAC's lowest current")
    if not latches(high):
        raise StageError(f"the stage does not latch with {high * 1e6:.3g} uA in the cross pair, the DAC's highest")
    return bisect(latches, low, high, tolerance)


def latch_search(design, conditions, folder=tables.FOLDER):
    """The trim step's search for the lowest latching code, run on the model."""
    return trim.find_latch(lambda code: least_rout(levels(design, conditions, code, folder=folder)) <= 0)
