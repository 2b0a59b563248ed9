# ==============================================================================
# veriloga.py
# Verilog-A model of the trimmed amplifier, from the stage model
# ==============================================================================
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from haavo import BUILD, ROOT, circuit, design, measure, size, stage

FOLDER    = ROOT / "veriloga"
MODEL     = FOLDER / "amplifier.va"
OSDI      = BUILD / "veriloga" / "amplifier.osdi"
WRAPPER   = BUILD / "veriloga" / "amplifier.spice"
EXTRACTED = BUILD / "extracted" / "amplifier.spice"
MODULE    = "amplifier_va"
# Codes apart for the slope of the output conductance against the code
STEP      = 4
TIMEOUT   = 300

# ------------------------------------------------------------------------------
# Output limits and the clamp that holds them
# ------------------------------------------------------------------------------
MARGIN    = 0.05     # V from each rail
CLAMP_G   = 1e-3     # S
CLAMP_VT  = 0.01     # V


class VerilogAError(RuntimeError):
    pass


@dataclass
class Condition:
    temp: float
    conductance: list      # S per level at the trimmed code
    slope: list            # S per code, per level
    transconductance: list # S per level
    supply: float          # A at the trimmed code
    supply_slope: float    # A per code


@dataclass
class Corner:
    name: str
    trimmed: int
    latch: int
    trim: Condition
    measured: Condition
    capacitance: float     # F per output, without the load
    pole: float            # Hz, second pole of the differential path
    current: float         # A, largest differential output current
    cm_conductance: float  # S per output
    bias_conductance: float
    ugf: float
    phase_margin: float
    vdd: float


# ------------------------------------------------------------------------------
# Wiring capacitance of the extracted layout
# ------------------------------------------------------------------------------
UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def wiring(path=EXTRACTED):
    """Capacitance of every capacitor of an extracted netlist, summed on each
    net that it touches. A node named net__piece counts for net."""
    path = Path(path)
    if not path.is_file():
        raise VerilogAError(f"the extracted netlist is missing: {path} (run signoff extract signoff/amplifier.toml)")
    totals = {}
    for line in path.read_text().splitlines():
        if not line[:1] in ("C", "c"):
            continue
        fields = line.split()
        found = re.fullmatch(r"([0-9.]+(?:[eE][-+]?\d+)?)([afpnum]?)", fields[3] if len(fields) > 3 else "")
        if found is None:
            raise VerilogAError(f"cannot read the capacitor line {line!r}")
        value = float(found.group(1)) * UNITS[found.group(2)]
        for node in fields[1:3]:
            net = node.split("__")[0]
            totals[net] = totals.get(net, 0.0) + value
    if not totals:
        raise VerilogAError(f"the extracted netlist holds no capacitor: {path}")
    return totals


# ------------------------------------------------------------------------------
# Figures from the stage model
# ------------------------------------------------------------------------------
def _condition(sizes, conditions, code):
    points = stage.levels(sizes, conditions, code)
    stepped = stage.levels(sizes, conditions, code + STEP)
    conductance = [1 / point.rout() for point in points]
    slope = [(1 / after.rout() - 1 / point.rout()) / STEP for point, after in zip(points, stepped)]
    transconductance = [point.gain() / point.rout() for point in points]
    supply = stage.figures(points)["supply_ua"] * 1e-6
    supply_slope = (stage.figures(stepped)["supply_ua"] * 1e-6 - supply) / STEP
    return Condition(conditions.temp, conductance, slope, transconductance, supply, supply_slope), points


def _current(point, name):
    for element, current in zip(point.elements, point.currents):
        if name in element.names:
            return abs(current)
    raise VerilogAError(f"no device {name} in the stage")


def fit_poles(transconductance, ugf, phase_margin, load):
    """Output capacitance and second pole of a two-pole differential path
    whose crossing is ugf with phase_margin, for the given transconductance."""
    if not 0 < phase_margin < 90 or ugf <= 0:
        raise VerilogAError(f"no two-pole fit for a crossing of {ugf:g} Hz with {phase_margin:g} degrees")
    pole = ugf / math.tan(math.radians(90 - phase_margin))
    total = 2 * transconductance / (2 * math.pi * ugf * math.hypot(1, ugf / pole))
    if total <= load:
        raise VerilogAError(f"the fitted output capacitance {total:g} F is below the load {load:g} F")
    return total - load, pole


def corner_data(sizes, corner, capacitance):
    """One corner of the specification: its trim at 27 C and 1.2 V, and its
    figures at its own temperature and supply, with the wiring capacitance of
    every node of the stage added to the model's devices and loads."""
    trimming = stage.Conditions(corner["process"], measure.TRIM_TEMP, measure.TRIM_VDD)
    search = stage.latch_search(sizes, trimming)
    if search.failure:
        raise VerilogAError(f"{corner['name']}: the model's trim failed: {search.failure}")
    conditions = stage.Conditions(corner["process"], corner["temp"], corner["vdd"])
    trim, _ = _condition(sizes, trimming, search.trimmed)
    measured, points = _condition(sizes, conditions, search.trimmed)

    middle = points[measure.MID]
    for node in middle.nodes:
        if capacitance.get(node):
            middle.capacitors.append(circuit.Capacitor(f"wiring_{node}", 0, 0, node, "vss", capacitance[node]))
    ugf, phase_margin = middle.crossing()
    added, pole = fit_poles(measured.transconductance[measure.MID], ugf, phase_margin, conditions.load)

    both = np.zeros(len(middle.nodes))
    both[middle.nodes.index("outp")] = both[middle.nodes.index("outn")] = 1.0
    cm_resistance = np.linalg.solve(middle.matrix, both)[middle.nodes.index("outp")]
    return Corner(
        name=corner["name"], trimmed=search.trimmed, latch=search.latch, trim=trim, measured=measured,
        capacitance=added, pole=pole, current=_current(middle, "top_lower_p"),
        cm_conductance=1 / cm_resistance, bias_conductance=conditions.ibias / middle.voltages["ibias"],
        ugf=ugf, phase_margin=phase_margin, vdd=conditions.vdd)


def corners(sizes=None, capacitance=None):
    sizes = sizes or design.sized()
    capacitance = wiring() if capacitance is None else capacitance
    found, _ = size.specification()
    return [corner_data(sizes, corner, capacitance) for corner in found]


# ------------------------------------------------------------------------------
# Writing the model
# ------------------------------------------------------------------------------
def _number(value):
    return f"{value:.6e}"


def _array(name, values):
    return [f"        {name}[{index}] = {_number(value)};" for index, value in enumerate(values)]


def _case(index, corner):
    lines = [f"      {index}: begin  // {corner.name}: trimmed code {corner.trimmed}, latch code {corner.latch}"]
    for prefix, condition in (("a", corner.trim), ("b", corner.measured)):
        lines += [f"        temp_{prefix} = {_number(condition.temp + 273.15)};"]
        lines += _array(f"g_{prefix}", condition.conductance)
        lines += _array(f"s_{prefix}", condition.slope)
        lines += _array(f"gm_{prefix}", condition.transconductance)
        lines += [f"        supply_{prefix} = {_number(condition.supply)};",
                  f"        supply_slope_{prefix} = {_number(condition.supply_slope)};"]
    lines += [
        f"        trimmed = {corner.trimmed};",
        f"        c_out = {_number(corner.capacitance)};",
        f"        tau = {_number(1 / (2 * math.pi * corner.pole))};",
        f"        i_max = {_number(corner.current)};",
        f"        g_cm = {_number(corner.cm_conductance)};",
        f"        g_bias = {_number(corner.bias_conductance)};",
        f"        limit = {_number(corner.vdd - 2 * MARGIN)};",
        "      end",
    ]
    return lines


def text(data):
    levels = len(measure.LEVELS)
    steps = [2 * (level - measure.VOCM) for level in measure.LEVELS]
    trims = ", ".join(f"trim{bit}" for bit in range(circuit.BITS))
    names = ", ".join(corner.name for corner in data)
    lines = [
        "// " + "=" * 78,
        "// amplifier.va",
        "// Behavioural model of the trimmed amplifier",
        "// " + "=" * 78,
        "// Generated by haavo/views/veriloga.py from build/design/amplifier.json, the",
        "// stage model and the wiring capacitance of build/extracted/amplifier.spice.",
        "// Regenerate with python3 -m haavo.views.veriloga.",
        "`include \"disciplines.vams\"",
        "",
        f"module {MODULE}(inp, inn, outp, outn, vocm, ibias, {trims}, vdd, vss);",
        f"  inout inp, inn, outp, outn, vocm, ibias, {trims}, vdd, vss;",
        f"  electrical inp, inn, outp, outn, vocm, ibias, {trims}, vdd, vss;",
        "  electrical xd;",
        "",
        f"  // corner: {', '.join(f'{index} {corner.name}' for index, corner in enumerate(data))}",
        f"  parameter integer corner = 0 from [0:{len(data) - 1}];",
        "",
        f"  real g_a[0:{levels - 1}], s_a[0:{levels - 1}], gm_a[0:{levels - 1}];",
        f"  real g_b[0:{levels - 1}], s_b[0:{levels - 1}], gm_b[0:{levels - 1}];",
        f"  real vod_at[0:{levels - 1}], g[0:{levels - 1}], gms[0:{levels - 1}], ratio[0:{levels - 1}], cum[0:{levels - 1}];",
        "  real temp_a, temp_b, supply_a, supply_b, supply_slope_a, supply_slope_b;",
        "  real c_out, tau, i_max, g_cm, g_bias, weight, offset;",
        "  real vid, vod, vcm, psi, part, gm, width, i_dm, i_cm, limit;",
        "  integer code, trimmed, index;",
        "",
        "  analog begin",
        "    // ------------------------------------------------------------------",
        f"    // Data of each corner ({names}): a at the trim, 27 C and 1.2 V; b at",
        "    // the corner's own temperature and supply",
        "    // ------------------------------------------------------------------",
    ]
    lines += [f"    vod_at[{index}] = {_number(step)};" for index, step in enumerate(steps)]
    lines += ["    case (corner)"]
    for index, corner in enumerate(data):
        lines += _case(index, corner)
    lines += [
        "    endcase",
        "",
        "    // trim code",
        "    code = 0;",
    ]
    lines += [f"    if (V(trim{bit}, vss) > 0.5 * V(vdd, vss)) code = code + {2 ** bit};" for bit in range(circuit.BITS)]
    lines += [
        "    offset = code - trimmed;",
        "",
        "    // between the trim's temperature and the corner's",
        "    if (temp_b == temp_a) weight = 0;",
        "    else weight = min(max(($temperature - temp_a) / (temp_b - temp_a), 0), 1);",
        "",
        "    // output conductance and transconductance at each level",
        f"    for (index = 0; index < {levels}; index = index + 1) begin",
        "      g[index] = (1 - weight) * (g_a[index] + s_a[index] * offset) + weight * (g_b[index] + s_b[index] * offset);",
        "      gms[index] = (1 - weight) * gm_a[index] + weight * gm_b[index];",
        "      ratio[index] = g[index] / gms[index];",
        "    end",
        "",
        "    vid = V(inp, inn);",
        "    vod = V(outp, outn);",
        "    vcm = 0.5 * (V(outp, vss) + V(outn, vss));",
        "",
        "    // The output current is gm (psi - xd), where psi is the integral over",
        "    // vod of the output conductance over gm. Its slope against vod at a",
        "    // held level, where psi equals xd, is then that level's conductance",
        "    // however gm changes between levels. cum holds psi at the levels,",
        "    // and each segment is taken half-open so that a level on a",
        "    // segment's edge has one slope.",
        f"    cum[{measure.MID}] = 0;",
        f"    for (index = {measure.MID}; index < {levels - 1}; index = index + 1) begin",
        "      cum[index + 1] = cum[index] + 0.5 * (ratio[index] + ratio[index + 1]) * (vod_at[index + 1] - vod_at[index]);",
        "    end",
        f"    for (index = {measure.MID}; index > 0; index = index - 1) begin",
        "      cum[index - 1] = cum[index] - 0.5 * (ratio[index - 1] + ratio[index]) * (vod_at[index] - vod_at[index - 1]);",
        "    end",
        "    // past the outer levels the ratio and gm stay at their end values",
        "    if (vod < vod_at[0]) begin",
        "      psi = cum[0] + ratio[0] * (vod - vod_at[0]);",
        "      gm = gms[0];",
        f"    end else if (vod >= vod_at[{levels - 1}]) begin",
        f"      psi = cum[{levels - 1}] + ratio[{levels - 1}] * (vod - vod_at[{levels - 1}]);",
        f"      gm = gms[{levels - 1}];",
        "    end else begin",
        "      psi = 0;",
        "      gm = 0;",
        f"      for (index = 0; index < {levels - 1}; index = index + 1) begin",
        "        if (vod >= vod_at[index] && vod < vod_at[index + 1]) begin",
        "          width = vod_at[index + 1] - vod_at[index];",
        "          part = vod - vod_at[index];",
        "          psi = cum[index] + ratio[index] * part + 0.5 * (ratio[index + 1] - ratio[index]) / width * part * part;",
        "          gm = gms[index] + (gms[index + 1] - gms[index]) * part / width;",
        "        end",
        "      end",
        "    end",
        "",
        "    // second pole of the differential path",
        "    I(xd, vss) <+ V(xd, vss) - vid;",
        "    I(xd, vss) <+ tau * ddt(V(xd, vss));",
        "",
        "    // outputs",
        "    i_dm = i_max * tanh(gm * (psi - V(xd, vss)) / i_max);",
        "    // The output difference is held inside the corner's supply less the",
        "    // margins by a steep soft clamp. Its limit is fixed, not read from",
        "    // vdd, so that source stepping never meets it.",
        f"    i_dm = i_dm + {_number(CLAMP_G * CLAMP_VT)} * (ln(1 + limexp((vod - limit) / {CLAMP_VT}))",
        f"           - ln(1 + limexp((-limit - vod) / {CLAMP_VT})));",
        "    i_cm = g_cm * (vcm - V(vocm, vss));",
        "    I(outp, vss) <+ i_dm + i_cm;",
        "    I(outn, vss) <+ -i_dm + i_cm;",
        "    I(outp, vss) <+ c_out * ddt(V(outp, vss));",
        "    I(outn, vss) <+ c_out * ddt(V(outn, vss));",

        "",
        "    // supply and bias",
        "    I(vdd, vss) <+ (1 - weight) * (supply_a + supply_slope_a * offset)",
        "                   + weight * (supply_b + supply_slope_b * offset);",
        "    I(ibias, vss) <+ g_bias * V(ibias, vss);",
        "  end",
        "endmodule",
        "",
    ]
    return "\n".join(lines)


def write(path=MODEL, data=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(corners() if data is None else data))
    return path


# ------------------------------------------------------------------------------
# Compiling and using the model
# ------------------------------------------------------------------------------
def compile_model(source=MODEL, target=OSDI, program="openvaf"):
    if shutil.which(program) is None:
        raise VerilogAError(f"{program} is not on the PATH")
    source, target = Path(source), Path(target)
    if not source.is_file():
        raise VerilogAError(f"the model is missing: {source}")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.unlink(missing_ok=True)
    try:
        done = subprocess.run([program, str(source), "-o", str(target)], capture_output=True, text=True,
                              timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise VerilogAError(f"{program} did not finish in {TIMEOUT} s") from error
    if done.returncode != 0 or not target.is_file():
        said = re.sub(r"\x1b\[[0-9;]*m", "", done.stdout + done.stderr).strip().splitlines()
        raise VerilogAError(f"{program} refused {source}: {' / '.join(said[-4:])}")
    return target


def wrapper(corner=0, path=WRAPPER):
    """A subcircuit amplifier with the model inside, for the benches."""
    ports = " ".join(circuit.PORTS)
    lines = [
        "* amplifier, Verilog-A model",
        "* " + "=" * 78,
        "* amplifier.spice",
        "* Generated by haavo/views/veriloga.py around the OSDI model",
        "* " + "=" * 78,
        "",
        f".subckt amplifier {ports}",
        f"Namplifier {ports} {MODULE}_model",
        ".ends amplifier",
        "",
        f".model {MODULE}_model {MODULE} corner={corner}",
        "",
    ]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog="python3 -m haavo.views.veriloga",
                                     description="Writes the Verilog-A model from the stage model and compiles it.")
    parser.add_argument("--compile", action="store_true", help="compile the committed model only")
    args = parser.parse_args(argv)
    try:
        if not args.compile:
            print(f"wrote {write()}")
        print(f"wrote {compile_model()}")
        print(f"wrote {wrapper()}")
    except (VerilogAError, stage.StageError) as error:
        print(f"veriloga: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
