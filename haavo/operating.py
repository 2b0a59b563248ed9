# ==============================================================================
# operating.py
# Netlist and operating-point reading of ngspice runs
# ==============================================================================
import re
from dataclasses import dataclass

from haavo import circuit, measure, stage, tables

# Every bit on, so that each group of DAC units carries current and gets a shift
OP_CODE = 2 ** measure.BITS - 1
TERMINALS = ("ide", "ise")


class OperatingError(ValueError):
    pass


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
        raise OperatingError(f"netlist {netlist} defines no subcircuit {cell}")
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
            raise OperatingError(f"netlist {netlist}: instance {words[0]} is not a low-voltage transistor")
        position = [word.lower() for word in words].index(model)
        if position != 5:
            raise OperatingError(f"netlist {netlist}: instance {words[0]} has {position - 1} nodes, not 4")
        found.append(Instance(words[0].lower(), tuple(word.lower() for word in words[1:5]), model[len("sg13_lv_"):]))
    if not found:
        raise OperatingError(f"netlist {netlist}: subcircuit {cell} holds no transistor")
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
                raise OperatingError(f"operating point prints {name} twice")
            try:
                values[name] = measure._number(match[2], f"operating point {name}")
            except measure.BenchError as error:
                raise OperatingError(str(error)) from None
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
            raise OperatingError(f"instance {instance.name} joins {' '.join(nets)}, which no device of the design does")
        if device.group == "logic":
            continue
        prefix = f"@n.{top}.{instance.name}.nsg13_lv_{instance.kind}"
        try:
            into_d, into_s = (values[f"{prefix}[{terminal}]"] for terminal in TERMINALS)
            node = {terminal: _voltage(values, name, ports, top) for terminal, name in zip("dgsb", instance.nodes)}
        except KeyError as missing:
            raise OperatingError(f"operating point lacks {missing.args[0]}") from None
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
        raise OperatingError(f"the models load {len(found)} low-voltage MOS corners, not one")
    process, mismatch = found.pop()
    if process not in tables.CORNERS:
        raise OperatingError(f"process {process} has no tables; they cover {', '.join(tables.CORNERS)}")
    return process, mismatch
