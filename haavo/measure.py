# ==============================================================================
# measure.py
# Open-loop figures of the amplifier from ngspice
# ==============================================================================
import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from haavo import ROOT, circuit

TEMPLATE = ROOT / "benches" / "trim.sp"
KIT = "ihp-sg13g2"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
BITS = circuit.BITS

# ------------------------------------------------------------------------------
# Bench conditions
# ------------------------------------------------------------------------------
LEVELS      = (0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9)
MID         = 3
MIRROR      = 1.2
VOCM        = 0.6
INPUT_CM    = 0.35
IBIAS       = 1e-6
LOAD        = 1e-12
SERVO_GAIN  = 3e6
SERVO_LIMIT = 0.25
CM_LIMIT    = 0.020
TRIM_TEMP   = 27.0
TRIM_VDD    = 1.2

# Solvers, tried in turn. Source stepping alone finds the operating point three
# times faster than gmin stepping in this bench, and KLU makes each step about
# five times faster again on the extracted netlist (a trim measurement at tt,
# seed 1: 50 s against 272 s, every printed figure within 1e-5). KLU has failed
# the source stepping of some extracted decks with a singular matrix, so the
# sparse solver stands behind it. On the sized stage the default source stepping
# failed on one extracted mismatch sample near its latch code (tt, seed 1, code
# 33), and the transient operating point then ran for 17 minutes, so the steps
# are set to 100.
SPARSE = ".option reltol=1e-5 gminsteps=0 noopiter srcsteps=100"
PLAIN = SPARSE + " klu"
SOLVERS = (PLAIN, SPARSE, ".option reltol=1e-5")

# ngspice has no noise analysis on KLU
NOISE_SOLVERS = (SPARSE, ".option reltol=1e-5")

PORTS = set(circuit.PORTS)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FAILURES = re.compile(
    r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|unable to open|"
    r"is not a valid|can't evaluate|undefined parameter|transient op")


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Models:
    lines: tuple
    temp: float
    vdd: float


@dataclass(frozen=True)
class Level:
    outp: float
    rout: float
    out_p: float = math.nan
    out_n: float = math.nan
    input_diff: float = math.nan
    supply: float = math.nan
    gain: complex = complex(math.nan, math.nan)

    @property
    def cm(self):
        return (self.out_p + self.out_n) / 2

    @property
    def held(self):
        # The servo's input saturates at pi/2 times twice its limit
        return abs(self.input_diff) <= SERVO_LIMIT

    @property
    def latched(self):
        return self.rout <= 0

    @property
    def gain_db(self):
        if not abs(self.gain) > 0:
            raise BenchError(f"gain at output {self.outp:g} V is {self.gain}")
        return 20 * math.log10(abs(self.gain))


def read(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{what} {path}: {error.strerror}") from None


# ------------------------------------------------------------------------------
# Model lines
# ------------------------------------------------------------------------------
def read_header(path):
    path = Path(path)
    text = read(path, "header")
    kept, temps, supplies = [], [], []
    for line in text.splitlines():
        card = line.strip()
        if re.match(r"(?i)\.temp\s", card):
            temps.append(_number(card.split(None, 1)[1], f"{path}: .temp"))
        elif match := re.fullmatch(r"(?i)\.param\s+vdd\s*=\s*(\S+)", card):
            supplies.append(_number(match[1], f"{path}: vdd"))
        else:
            kept.append(line)
    if len(temps) != 1 or len(supplies) != 1:
        raise BenchError(f"header {path} needs one .temp and one .param vdd, and has {len(temps)} and {len(supplies)}")
    if not any(re.match(r"(?i)\s*\.(lib|include)\s", line) for line in kept):
        raise BenchError(f"header {path} loads no models")
    return Models(tuple(kept), temps[0], supplies[0])


CAPACITOR_CORNERS = ("typ", "bcs", "wcs")


def kit_models(process, seed=None, capacitors="typ"):
    if process not in PROCESSES:
        raise BenchError(f"unknown process {process!r}; {KIT} has {', '.join(PROCESSES)}")
    if capacitors not in CAPACITOR_CORNERS:
        raise BenchError(f"unknown capacitor corner {capacitors!r}; {KIT} has {', '.join(CAPACITOR_CORNERS)}")
    if seed is not None and seed < 1:
        raise BenchError(f"seed {seed}: a mismatch sample needs a seed of 1 or more")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    library = Path(root) / KIT / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    section = f"mos_{process}" + ("_mismatch" if seed is not None else "")
    sections = re.findall(r"(?im)^\.lib\s+(\S+)", read(library, "kit models"))
    if section not in [name.lower() for name in sections]:
        raise BenchError(f"{library} has no section {section}")
    # MIM capacitors of the compensation, drawn like the MOS
    cap_library = library.with_name("cornerCAP.lib")
    cap_section = f"cap_{capacitors}" + ("_mismatch" if seed is not None else "")
    return (f".lib {library} {section}", f".lib {cap_library} {cap_section}", f".option seed={seed or 1}")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def bits(code):
    if not 0 <= code < 2 ** BITS:
        raise BenchError(f"trim code {code} is outside 0 to {2 ** BITS - 1}")
    return [(code >> bit) & 1 for bit in range(BITS)]


def instance(netlist, cell="amplifier"):
    text = read(netlist, "netlist")
    text = re.sub(r"\n\s*\+", " ", text)
    match = re.search(rf"(?im)^\s*\.subckt\s+{re.escape(cell)}\s+(.*)$", text)
    if not match:
        raise BenchError(f"netlist {netlist} defines no subcircuit {cell}")
    ports = []
    for word in match[1].split():
        if word.lower().startswith("params:") or "=" in word:
            break
        ports.append(re.sub(r"\\", "", word).lower())
    if sorted(ports) != sorted(PORTS):
        raise BenchError(f"subcircuit {cell} has ports {' '.join(ports)}, and the bench drives {' '.join(sorted(PORTS))}")
    nodes = [f"trim{port[5]}" if port.startswith("trim[") else "0" if port == "vss" else port for port in ports]
    return f"Xdut {' '.join(nodes)} {cell}"


def order():
    """Level numbers from the mid level outwards, where a stage tends to latch first."""
    return sorted(range(1, len(LEVELS) + 1), key=lambda level: (abs(level - 1 - MID), level))


def deck(models, netlist, code, temp, vdd, full, response="response.txt", cell="amplifier", solver=PLAIN, prints="",
         stop=None, levels=None, cm_driver="cmfb"):
    """Bench deck at one code. full is 0 for the output resistance alone, 1 for
    every figure, 2 for the operating point alone at the mid level, with the
    extra print lines of a prediction, 3 for the common-mode probe of a
    probe copy of the netlist at the given level numbers, with cm_driver the
    node on the driving side of the break, and 4 for the output noise at the
    mid level. With stop, which a search sets, the run ends at the first
    latching level."""
    if full not in (0, 1, 2, 3, 4):
        raise BenchError(f"bench mode {full!r} is not 0, 1, 2, 3 or 4")
    stop = full == 0 if stop is None else stop
    targets = {level: 2 * outp - MIRROR for level, outp in enumerate(LEVELS, 1)}
    conditions = [
        solver,
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
        ".param " + " ".join(f"bit{bit}={value}" for bit, value in enumerate(bits(code))),
        f".param bench_vocm={VOCM:g} bench_input_cm={INPUT_CM:g} bench_ibias={IBIAS:g}",
        f".param bench_load={LOAD:g} bench_servo_gain={SERVO_GAIN:g} bench_servo_limit={SERVO_LIMIT:g}",
        ".param " + " ".join(f"target_{level}={value:.6g}" for level, value in targets.items()),
        f".param full={int(full)} stop={int(stop)} mid_level={MID + 1}",
        *(f".csparam {name}={{{name}}}" for name in ("full", "stop", "mid_level",
                                                       *(f"target_{level}" for level in targets))),
    ]
    fields = {
        "models": "\n".join(models.lines),
        "conditions": "\n".join(conditions),
        "instance": f".include {Path(netlist).resolve()}\n{instance(netlist, cell)}",
        "order": str(MID + 1) if full in (2, 4) else " ".join(map(str, levels or order())),
        "cm_driver": cm_driver,
        "response": response,
        "prints": "\n".join(f"    {line}" for line in prints.splitlines()) if full == 2 else "",
    }
    return fill(TEMPLATE, fields, "haavo/measure.py")


def fill(template, fields, generator):
    """A bench template with its fields between at signs filled in."""
    lines = read(template, "bench template").split("\n")
    banners = [index for index, line in enumerate(lines) if line.startswith("* ====")]
    if len(banners) < 2:
        raise BenchError(f"{template} has no banner")
    lines.insert(banners[1] + 1, f"* Generated by {generator} from benches/{Path(template).name}")
    text = "\n".join(lines)
    for name, value in fields.items():
        text = text.replace(f"@{name}@", value)
    if left := re.findall(r"@\w+@", text):
        raise BenchError(f"{template} has fields that nothing fills: {', '.join(left)}")
    return text


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------
def kit_init(folder, osdi=()):
    """The kit's start-up file in folder, with one thread and any further
    OSDI models."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    source = Path(root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    text = read(source, "kit start-up file")
    for model in osdi:
        if not Path(model).is_file():
            raise BenchError(f"no OSDI model at {model}")
        text += f"\nosdi '{Path(model).resolve()}'"
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / ".spiceinit").write_text(f"* Generated by haavo/measure.py from {source}\n{text}\nset num_threads=1\n")
    return Path(folder)


def simulate(text, folder, name, temp, init=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path, log_path, stderr_path = (folder / f"{name}{suffix}" for suffix in (".sp", ".log", ".err"))
    deck_path.write_text(text)
    environment = dict(os.environ, PDK=KIT, SPICE_USERINIT_DIR=str(init or kit_init(folder)), OMP_NUM_THREADS="1")
    with open(log_path, "w") as out, open(stderr_path, "w") as err:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=out, stderr=err, env=environment)
    log = log_path.read_text(errors="replace")
    check_log(log + stderr_path.read_text(errors="replace"), temp, f"{log_path}")
    if done.returncode:
        raise BenchError(f"ngspice exited with {done.returncode}; see {log_path}")
    return log


def simulate_with(deck_of, folder, name, temp, init=None, solvers=SOLVERS):
    """The deck of each solver in turn, until one runs; the last failure stands."""
    for attempt, solver in enumerate(solvers):
        try:
            return simulate(deck_of(solver), folder, f"{name}_try{attempt + 1}" if attempt else name, temp, init)
        except BenchError:
            if attempt == len(solvers) - 1:
                raise


def check_log(text, temp, where="ngspice log", marker="bench done"):
    """Fails on an ngspice error, a run that stopped before its marker, or a
    run at other temperatures than temp (one value, or every value of a list)."""
    temps = [temp] if isinstance(temp, (int, float)) else list(temp)
    if found := FAILURES.search(text):
        line = text[text.rfind("\n", 0, found.start()) + 1:].split("\n", 1)[0].strip()
        raise BenchError(f"ngspice failed ({line[:160]}); see {where}")
    if marker not in text.splitlines():
        raise BenchError(f"ngspice stopped before the end of the run; see {where}")
    used = {float(value) for value in re.findall(rf"Doing analysis at TEMP = ({NUMBER})", text)}
    missed = [value for value in temps if not any(abs(value - ran) <= 0.01 for ran in used)]
    stray = [ran for ran in used if not any(abs(value - ran) <= 0.01 for value in temps)]
    if not used or missed or stray:
        wanted = ", ".join(f"{value:g}" for value in temps)
        raise BenchError(f"ngspice ran at {sorted(used) or 'no temperature'} C, not {wanted} C; see {where}")


# ------------------------------------------------------------------------------
# Parsers
# ------------------------------------------------------------------------------
def _number(word, what):
    try:
        value = float(word)
    except ValueError:
        raise BenchError(f"{what} is not a number: {word!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{what} is not finite: {word!r}")
    return value


def parse_levels(text, full=True):
    """Levels in order of output. A search may stop after its first latching level."""
    names = ("out_p", "out_n", "in_diff", "supply", "rout", "gain_re", "gain_im") if full else ("rout",)
    found, current = {}, None
    for line in text.splitlines():
        if match := re.fullmatch(r"level (\d+)", line.strip()):
            current = int(match[1])
            if current in found or not 1 <= current <= len(LEVELS):
                raise BenchError(f"ngspice log has level {current} twice or out of range")
            found[current] = {}
        elif (match := re.fullmatch(r"(\w+) = (\S+)", line.strip())) and match[1] in names and current:
            if match[1] in found[current]:
                raise BenchError(f"ngspice log has {match[1]} twice at level {current}")
            found[current][match[1]] = _number(match[2], f"{match[1]} at level {current}")
    if not found:
        raise BenchError("ngspice log has no output level")
    for level, values in found.items():
        if missing := [name for name in names if name not in values]:
            raise BenchError(f"ngspice log lacks {', '.join(missing)} at output {LEVELS[level - 1]:g} V")
    stopped = found[current]["rout"] <= 0 and not full
    if len(found) != len(LEVELS) and not stopped:
        raise BenchError(f"ngspice log has {len(found)} output levels, not {len(LEVELS)}")

    levels = []
    for level, values in sorted(found.items()):
        outp = LEVELS[level - 1]
        if not full:
            levels.append(Level(outp, values["rout"]))
            continue
        if abs(values["out_p"] - values["out_n"] - (2 * outp - MIRROR)) > 1e-6:
            raise BenchError(f"the bench did not pin the output level {outp:g} V")
        levels.append(Level(outp, values["rout"], values["out_p"], values["out_n"], values["in_diff"], values["supply"],
                            complex(values["gain_re"], values["gain_im"])))
    return levels


def read_columns(path, what, columns, least=2):
    """Rows of numbers written by wrdata, each with the given number of columns."""
    path = Path(path)
    text = read(path, what)
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != columns:
            raise BenchError(f"{path} line {number} has {len(words)} columns, not {columns}")
        rows.append([_number(word, f"{path} line {number}") for word in words])
    if len(rows) < least:
        raise BenchError(f"{path} holds {len(rows)} rows, fewer than {least}")
    return np.array(rows)


def parse_response(path):
    data = read_columns(path, "response", 3)
    if np.any(np.diff(data[:, 0]) <= 0) or data[0, 0] <= 0:
        raise BenchError(f"{path}: frequencies are not positive and rising")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


LOOP_NAMES = ("loop_vod", "loop_input_cm", "loop_output_cm", "loop_re", "loop_im")
LOOP_CM_LIMIT = 1e-3


def printed_once(text, names, what):
    """Values of the given names, each printed once in the log."""
    found = {}
    for line in text.splitlines():
        if (match := re.fullmatch(r"(\w+) = (\S+)", line.strip())) and match[1] in names:
            if match[1] in found:
                raise BenchError(f"ngspice log has {match[1]} twice")
            found[match[1]] = _number(match[2], match[1])
    if missing := [name for name in names if name not in found]:
        raise BenchError(f"ngspice log lacks {what} {', '.join(missing)}")
    return found


def parse_loop(text):
    """Values of the closed-loop probe, each printed once after the levels."""
    return printed_once(text, LOOP_NAMES, "the loop-gain probe's")


REJECTION_NAMES = ("from_supply_re", "from_supply_im", "from_cm_re", "from_cm_im")


def parse_rejection(text):
    """Output difference at 1 Hz for 1 V on the supply and on the input
    common mode, at the mid level."""
    found = printed_once(text, REJECTION_NAMES, "the rejection run's")
    return {"supply": complex(found["from_supply_re"], found["from_supply_im"]),
            "cm": complex(found["from_cm_re"], found["from_cm_im"])}


def parse_noise(path):
    """Frequency and output noise density of the noise run, in V/rtHz."""
    data = read_columns(path, "noise", 2, least=3)
    if np.any(np.diff(data[:, 0]) <= 0) or data[0, 0] <= 0:
        raise BenchError(f"{path}: frequencies are not positive and rising")
    if not np.all(data[:, 1] > 0):
        raise BenchError(f"{path}: a noise density is not positive")
    return data[:, 0], data[:, 1]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def loop_figures(loop, gain_mid_db):
    """Gain by the loop-gain probe, and its difference from the open-loop gain at
    mid-output, whose size is compared where a spoiled run signs it negative.
    The closed loop must hold the open-loop bench's input common mode within 1 mV."""
    offset = loop["loop_input_cm"] - INPUT_CM
    if not abs(offset) <= LOOP_CM_LIMIT:
        raise BenchError(f"the closed loop holds the inputs at {loop['loop_input_cm'] * 1e3:.4g} mV, "
                         f"{offset * 1e3:+.3g} mV from the open-loop bench's {INPUT_CM * 1e3:g} mV")
    size = abs(complex(loop["loop_re"], loop["loop_im"]))
    if not size > 0 or not math.isfinite(gain_mid_db):
        raise BenchError(f"loop gain {size:g} or open-loop gain {gain_mid_db:g} dB cannot be compared")
    probe = 20 * math.log10(size)
    return {"gain_probe_db": probe, "gain_method_gap_db": abs(probe - abs(gain_mid_db)),
            "loop_input_cm_mv": loop["loop_input_cm"] * 1e3, "loop_output_cm_mv": loop["loop_output_cm"] * 1e3,
            "loop_vod_mv": loop["loop_vod"] * 1e3}


def unity_gain(frequency, response):
    """Unity-gain frequency and phase margin, or None where the gain never crosses 1."""
    magnitude = 20 * np.log10(np.abs(response))
    if magnitude[0] <= 0 or magnitude[-1] >= 0:
        return None
    after = int(np.argmax(magnitude < 0))
    share = magnitude[after - 1] / (magnitude[after - 1] - magnitude[after])
    span = np.log10(frequency[after - 1 : after + 1])
    crossing = 10 ** (span[0] + share * (span[1] - span[0]))

    # Phase lag counts from the low-frequency phase, 0 or 180 deg
    phase = np.degrees(np.unwrap(np.angle(response)))
    start = 180 * round(phase[0] / 180)
    at = phase[after - 1] + share * (phase[after] - phase[after - 1])
    return crossing, 180 + at - start


def least_rout(levels):
    return min(level.rout for level in levels)


def least_gain(levels):
    return min(level.gain_db for level in levels)


def counts(levels):
    """Latched levels, levels the servo did not hold, and levels whose common
    mode missed its limit."""
    latched = sum(level.latched for level in levels)
    unheld = sum(not level.held for level in levels)
    missed = sum(not abs(level.cm - VOCM) <= CM_LIMIT for level in levels)
    return latched, unheld, missed


def spoiled(levels, failed=False):
    return bool(failed or any(counts(levels)))


def figures(levels, response, failed=False):
    """Printed figures. Gain figures turn negative where the run cannot be trusted."""
    latched, unheld, missed = counts(levels)
    spoiled = failed or latched or unheld or missed

    def signed(gain):
        return -abs(gain) if spoiled else gain

    supplies = [level.supply * 1e6 for level in levels]
    if not all(supply > 0 for supply in supplies):
        raise BenchError(f"supply current {min(supplies):g} uA flows out of the vdd pin")
    supply = max(supplies)
    crossing = unity_gain(*response) or (math.nan, math.nan)

    # A latched mid level has a pole in the right half-plane, so its crossing
    # means nothing and is failed like the gains.
    if levels[MID].latched:
        crossing = tuple(-abs(value) for value in crossing)
    values = {
        "gain_mid_db": signed(levels[MID].gain_db),
        "gain_swing_db": signed(least_gain(levels)),
        "rout_min_mohm": least_rout(levels) / 1e6,
        "ugf_mhz": crossing[0] / 1e6,
        "phase_margin_deg": crossing[1],
        "supply_ua": supply,
    }
    for index, level in enumerate(levels, 1):
        values[f"gain_db_L{index}"] = signed(level.gain_db)
    for index, level in enumerate(levels, 1):
        values[f"rout_mohm_L{index}"] = level.rout / 1e6
    for index, level in enumerate(levels, 1):
        values[f"cm_mv_L{index}"] = level.cm * 1e3
    # A missing common mode must not hide behind the others in max()
    errors = [abs(level.cm - VOCM) * 1e3 for level in levels]
    values["cm_error_mv"] = max(errors) if all(map(math.isfinite, errors)) else math.nan
    values["cm_missed_levels"] = missed
    values["latched_levels"] = latched
    values["unheld_levels"] = unheld
    return values


# ------------------------------------------------------------------------------
# Offset, rejection and noise
# ------------------------------------------------------------------------------
# A rejection above 140 dB is taken as unresolved. The solver's tolerances leave
# that much asymmetry in a symmetric netlist (tt schematic without mismatch:
# 186 dB of psrr and 200 dB of cmrr), so such a figure is not printed.
RESOLVED_DB = 140
NOISE_AT    = 1e3


def _mid(levels):
    mid = levels[MID]
    if mid.latched or not mid.held:
        state = "latches" if mid.latched else "is not held by the servo"
        raise BenchError(f"the mid level {state}")
    return mid


def offset_mv(levels):
    """Input offset, signed: the held input difference at which the output
    difference is zero."""
    return _mid(levels).input_diff * 1e3


def rejection_db(gain, leak, name, spoiled=False):
    """Differential gain over the gain from the supply or the input common
    mode to the output difference. Like the gains, it turns negative where
    the run cannot be trusted."""
    if not abs(gain) > 0 or not math.isfinite(abs(gain)):
        raise BenchError(f"{name} not measured: the differential gain is {gain}")
    if not math.isfinite(abs(leak)):
        raise BenchError(f"{name} not measured: the gain to the output difference is {leak}")
    if not abs(leak) > abs(gain) * 10 ** (-RESOLVED_DB / 20):
        raise BenchError(f"{name} not measured: the output difference moves by {abs(leak):.3g} V/V, which is more than "
                         f"{RESOLVED_DB} dB below the differential gain and is not resolved")
    value = 20 * math.log10(abs(gain) / abs(leak))
    return -abs(value) if spoiled else value


def input_noise(frequency, onoise, response):
    """Output noise density over the differential gain vod/vid of the
    response, in V/rtHz. The response's inputs are driven by two sources of
    0.5 V in opposite phase, so vid is 1 V."""
    known, values = response
    if frequency[0] < known[0] * (1 - 1e-9) or frequency[-1] > known[-1] * (1 + 1e-9):
        raise BenchError(f"noise from {frequency[0]:g} to {frequency[-1]:g} Hz lies outside the response")
    size = np.abs(values)
    if not np.all(size > 0):
        raise BenchError("the response has a zero gain")
    gain = np.exp(np.interp(np.log(frequency), np.log(known), np.log(size)))
    return onoise / gain


def _log_between(frequency, values, index, target):
    """Frequency at which values, on a log scale, reach target between points
    index and index + 1."""
    low, high = np.log(values[index]), np.log(values[index + 1])
    share = (np.log(target) - low) / (high - low)
    span = np.log(frequency[index : index + 2])
    return float(np.exp(span[0] + share * (span[1] - span[0])))


def density_at(frequency, density, at=NOISE_AT):
    if not frequency[0] <= at <= frequency[-1]:
        raise BenchError(f"the noise run does not reach {at:g} Hz")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(density))))


def white_floor(frequency, density):
    """Least input-referred density of the sweep, and its frequency. It
    overstates the floor by the flicker noise left there, a few percent in
    power where the least lies a decade above the corner. A least at the top
    of the sweep means the density is still falling, and fails."""
    least = int(np.argmin(density))
    if least == len(density) - 1:
        raise BenchError(f"the input noise still falls at {frequency[-1]:g} Hz, so no white floor is seen")
    return float(density[least]), float(frequency[least])


def flicker_corner(frequency, density):
    """Frequency below the white floor's at which the density squared is twice
    the floor's, interpolated on log scales."""
    floor, at = white_floor(frequency, density)
    power, target = density ** 2, 2 * floor ** 2
    for index in range(int(np.searchsorted(frequency, at)) - 1, -1, -1):
        if power[index] >= target:
            return _log_between(frequency, power, index, target)
    raise BenchError(f"the input noise stays within twice the floor's power down to {frequency[0]:g} Hz")


def noise_figures(frequency, onoise, response):
    """Input-referred noise at 1 kHz and its white floor, in nV/rtHz, and the
    flicker corner in kHz. The floor and corner are left out, with a note,
    where the sweep does not show them."""
    density = input_noise(frequency, onoise, response)
    values, notes = {"noise_1k_nv": density_at(frequency, density) * 1e9}, []
    try:
        values["noise_floor_nv"] = white_floor(frequency, density)[0] * 1e9
        values["flicker_corner_khz"] = flicker_corner(frequency, density) / 1e3
    except BenchError as failure:
        notes.append(f"noise floor or flicker corner not measured: {failure}")
    return values, notes


# ------------------------------------------------------------------------------
# One code
# ------------------------------------------------------------------------------
def run_code(models, netlist, code, temp, vdd, folder, full=True, init=None, cell="amplifier", stop=None,
             with_loop=False, solvers=SOLVERS):
    """Levels at one code, and with full also the mid-level open-loop response,
    and with with_loop the closed-loop probe's values and the log as third and
    fourth items. Without full the run stops at the first latching level,
    unless stop is False."""
    kind = "measure" if full else "trim" if stop is not False else "latch"
    name = f"{kind}_code{code:02d}_{temp:g}C_{vdd:g}V"
    response = f"{name}.response"
    log = simulate_with(lambda solver: deck(models, netlist, code, temp, vdd, full, response, cell, solver, stop=stop),
                        folder, name, temp, init, solvers)
    levels = parse_levels(log, full)
    if with_loop:
        if not full:
            raise BenchError("the loop-gain probe runs only with every figure")
        return levels, parse_response(Path(folder) / response), parse_loop(log), log
    return levels, parse_response(Path(folder) / response) if full else None


def run_noise(models, netlist, code, folder, init=None, cell="amplifier", solvers=NOISE_SOLVERS):
    """Frequency and output noise density at the mid level, at the models' own
    conditions."""
    name = f"noise_code{code:02d}_{models.temp:g}C_{models.vdd:g}V"
    spectrum = f"{name}.spectrum"
    simulate_with(lambda solver: deck(models, netlist, code, models.temp, models.vdd, 4, spectrum, cell, solver),
                  folder, name, models.temp, init, solvers)
    return parse_noise(Path(folder) / spectrum)
