# ==============================================================================
# cmloop.py
# Common-mode loop gain by a probe at cmfb
# ==============================================================================
# The loop is broken between the common-mode amplifier, with its diode, and the
# gates that cmfb drives: both load devices of each side, and the replica
# multiplier's resistor where the DAC is referred to it, whose current reaches
# the outputs through the DAC and the cross pair. A copy of the netlist under test moves those gates to a node of
# their own, joined to cmfb by a zero-volt source, with a current source at the
# same node. One AC run injects a voltage and one a current, and the loop gain
# follows from both by Middlebrook's general form, so the loading on either
# side of the break is counted.
import re
from pathlib import Path

import numpy as np

from haavo import circuit, measure

LOOP_NODE = "cmfb_loop"
LOADS = ("load_lower", "load_upper", "track_replica")
PROBES = (f"Vcmprobe {LOOP_NODE} @driver@ dc 0 ac 0", f"Icmprobe 0 {LOOP_NODE} dc 0 ac 0")


def net_of(node):
    return node.split("__", 1)[0].lower()


def probe_netlist(netlist, design, out, cell="amplifier"):
    """Copy of the netlist with the gates of the loop's loads on LOOP_NODE, and
    the node on the driving side of the break."""
    loads = {(device.kind, frozenset((device.d, device.s)), device.b) for device in circuit.devices(design)
             if device.name.startswith(LOADS) and device.g == "cmfb"}
    text = re.sub(r"\n\s*\+", " ", measure.read(netlist, "netlist"))
    lines = text.splitlines()
    inside, moved, driver, ends = False, 0, None, None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if re.match(rf"(?i)\.subckt\s+{re.escape(cell)}\b", line.strip()):
            inside = True
            continue
        if inside and words[0].lower().startswith(".ends"):
            ends = index
            break
        if not inside or not words[0].lower().startswith("x") or len(words) < 6:
            continue
        kind = words[5].lower().removeprefix("sg13_lv_")
        d, g, s, b = (net_of(node) for node in words[1:5])
        if g == "cmfb" and (kind, frozenset((d, s)), b) in loads:
            driver = driver or words[2]
            words[2] = LOOP_NODE
            lines[index] = " ".join(words)
            moved += 1
    if ends is None:
        raise measure.BenchError(f"netlist {netlist} defines no subcircuit {cell}")
    expected = sum(device.name.startswith(LOADS) and device.g == "cmfb" for device in circuit.devices(design))
    if moved < expected:
        raise measure.BenchError(f"netlist {netlist}: {moved} gates of the common-mode loop's loads found, "
                                 f"fewer than the design's {expected} devices")
    lines[ends:ends] = [probe.replace("@driver@", driver) for probe in PROBES]
    out = Path(out)
    out.write_text("\n".join(lines) + "\n")
    return out, driver.lower()


def read_columns(path, vectors):
    """Frequency and complex values of wrdata's output of several AC vectors."""
    data = measure.read_columns(path, "common-mode probe data", 3 * vectors)
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise measure.BenchError(f"{path}: frequencies are not positive and rising")
    return frequency, [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(vectors)]


def loop_gain(load, driver, into_driver):
    """Loop gain from a voltage injection (load and driver side voltages) and a
    current injection of 1 A (the part that flows into the driving side):
    T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    voltage_ratio = -driver / load
    current_ratio = into_driver / (1 - into_driver)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def margin(frequency, gain):
    """Crossing in Hz and phase margin of a loop gain that starts positive at DC."""
    found = measure.unity_gain(frequency, gain)
    if found is None:
        raise measure.BenchError(f"the common-mode loop gain ({abs(gain[0]):.3g} at {frequency[0]:g} Hz) "
                                 "does not cross 1")
    return found


def run(models, netlist, code, folder, design, init=None, cell="amplifier"):
    """Phase margin of the common-mode loop at mid-output and at the 0.3/0.9 V level."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copy, driver = probe_netlist(netlist, design, folder / "cmloop_probe.spice", cell)
    levels = (measure.MID + 1, 1)
    name = f"cmloop_code{code:02d}_{models.temp:g}C_{models.vdd:g}V"
    log = measure.simulate_with(lambda solver: measure.deck(models, copy, code, models.temp, models.vdd, 3, name,
                                                            cell, solver, levels=levels, cm_driver=driver),
                                folder, name, models.temp, init)
    check_levels(log, levels)
    figures = {}
    for level, label in zip(levels, ("mid", "outer")):
        frequency, (load, driven) = read_columns(folder / f"{name}_voltage_{level}", 2)
        other, (into_driver,) = read_columns(folder / f"{name}_current_{level}", 1)
        if len(other) != len(frequency) or np.any(np.abs(other - frequency) > 1e-6 * frequency):
            raise measure.BenchError(f"the two injections at level {level} ran at other frequencies")
        crossing, phase = margin(frequency, loop_gain(load, driven, into_driver))
        figures[f"cm_ugf_{label}_mhz"] = crossing / 1e6
        figures[f"cm_phase_margin_{label}_deg"] = phase
    figures["cm_phase_margin_deg"] = least_margin(figures)
    return figures


def least_margin(figures):
    return min(figures["cm_phase_margin_mid_deg"], figures["cm_phase_margin_outer_deg"])


# The loop of gain one leaves the output difference short of its level by the
# level over the stage's gain, 2.4 mV at 48 dB on the 0.3/0.9 V level.
HOLD_TOLERANCE = 5e-3


def check_levels(log, levels, tolerance=HOLD_TOLERANCE):
    """The loop of gain one must hold each level's output difference within tolerance."""
    found = {}
    for line in log.splitlines():
        if match := re.fullmatch(r"level (\d+)", line.strip()):
            current = int(match[1])
        elif match := re.fullmatch(r"cm_vod = (\S+)", line.strip()):
            found[current] = measure._number(match[1], f"cm_vod at level {current}")
    for level in levels:
        if level not in found:
            raise measure.BenchError(f"the common-mode probe printed no cm_vod at level {level}")
        target = 2 * measure.LEVELS[level - 1] - measure.MIRROR
        if not abs(found[level] - target) <= tolerance:
            raise measure.BenchError(f"the common-mode probe held the outputs {found[level] * 1e3:.4g} mV apart at "
                                     f"level {level}, not {target * 1e3:.4g} mV")
