# ==============================================================================
# test_model.py
# Small-signal equations against hand values and ngspice
# ==============================================================================
import math
import os
import re
import subprocess
from dataclasses import replace

import pytest

from haavo import measure, model, tables
from haavo.tables import Geometry

LOAD_LOWER = Geometry("nmos", 3.0, 3.0)
LOAD_UPPER = Geometry("nmos", 3.0, 3.0)
CROSS      = Geometry("pmos", 2.0, 1.0)

LOWER_FINGERS = 12
UPPER_FINGERS = 4
CROSS_FINGERS = 6

VDD         = 1.2
VOUT        = 0.6
VGATE       = 0.39
VX          = 0.1065
TAIL        = 8e-6
TEMP        = 27.0
RATIO_LIMIT = 0.01
CROSS_LIMIT = 0.005


@pytest.fixture(scope="module")
def table():
    return tables.load("tt", TEMP)


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------
def instance(name, nodes, geometry, fingers):
    return f"{name} {nodes} {geometry.model} w={geometry.finger_w * fingers:.6g}u l={geometry.l:g}u ng={fingers}"


def simulate(folder, name, title, description, elements, control):
    """Printed values of a deck at tt, 27 C, by vector name."""
    text = "\n".join([
        title,
        "* " + "=" * 78,
        f"* {name}.sp",
        f"* {description}",
        "* " + "=" * 78,
        "",
        f".lib {tables.kit_library()} mos_tt",
        f".temp {TEMP:g}",
        "",
        *elements,
        "",
        ".control",
        "set numdgt=12",
        *control,
        'echo "deck done"',
        ".endc",
        ".end",
        "",
    ])
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    measure.kit_init(folder)
    environment = dict(os.environ, PDK=measure.KIT, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)

    failure = measure.FAILURES.search(log)
    assert not failure, f"ngspice failed near {log[failure.start():failure.start() + 120]!r}; see {folder}"
    assert done.returncode == 0 and "deck done" in log.splitlines(), f"ngspice did not finish {deck}"
    return dict(re.findall(r"(?m)^(\S+) = (\S+)\s*$", log))


def number(values, name):
    assert name in values, f"ngspice printed no {name}"
    try:
        value = float(values[name])
    except ValueError:
        value = math.nan
    assert math.isfinite(value), f"ngspice printed {name} = {values[name]!r}, which is not a number"
    return value


# ------------------------------------------------------------------------------
# Equation 3
# ------------------------------------------------------------------------------
def test_parallel_negative_matches_hand_values():
    assert model.parallel_negative(1e6, 1.1e6) == pytest.approx(11e6, rel=1e-9)
    assert model.parallel_negative(1e6, 0.9e6) == pytest.approx(-9e6, rel=1e-9)


def test_parallel_negative_is_infinite_when_balanced():
    assert model.parallel_negative(1e6, 1e6) == math.inf


# ------------------------------------------------------------------------------
# Equation 4
# ------------------------------------------------------------------------------
def test_drain_ratio_matches_hand_value():
    assert model.drain_ratio(10e3, 50e-6, 1e6) == pytest.approx(1 / 151, rel=1e-12)


def test_drain_ratio_tells_the_devices_apart():
    assert model.drain_ratio(1e6, 50e-6, 10e3) == pytest.approx(100 / 151, rel=1e-12)
    assert model.drain_ratio(1e6, 50e-6, 10e3) != pytest.approx(model.drain_ratio(10e3, 50e-6, 1e6), rel=0.01)


def test_drain_ratio_matches_simulated_self_cascode(tmp_path, table):
    elements = [
        f"Vgate   gate  0  {VGATE:g}",
        f"Vout    out   0  dc {VOUT:g}  ac 1",
        instance("Xlower", "x   gate 0 0", LOAD_LOWER, LOWER_FINGERS),
        instance("Xupper", "out gate x 0", LOAD_UPPER, UPPER_FINGERS),
    ]
    control = ["op", "print v(x)", "ac lin 1 1 1", "let ratio = real(v(x) / v(out))", "print ratio"]
    values = simulate(tmp_path, "cascode", "* self-cascode load at tt", "Load self-cascode for the drain ratio",
                      elements, control)
    vx, simulated = number(values, "v(x)"), number(values, "ratio")

    lower = table.point(LOAD_LOWER, VGATE, vx, 0.0, LOWER_FINGERS)
    upper = table.point(LOAD_UPPER, VGATE - vx, VOUT - vx, vx, UPPER_FINGERS)
    modelled = model.drain_ratio(1 / lower["gds"], upper["gm"] + upper["gmb"], 1 / upper["gds"])
    assert modelled == pytest.approx(simulated, rel=RATIO_LIMIT), \
        f"VX {vx:.4f} V, simulated ratio {simulated:.6g}, model {modelled:.6g}"

    # Without the body term the model must miss by more than the limit
    without_body = model.drain_ratio(1 / lower["gds"], upper["gm"], 1 / upper["gds"])
    assert abs(without_body - modelled) > RATIO_LIMIT * abs(simulated), \
        f"dropping gmb moves the ratio only from {modelled:.6g} to {without_body:.6g}"


# ------------------------------------------------------------------------------
# Cross-coupled pair
# ------------------------------------------------------------------------------
def test_cross_conductance_matches_simulated_pair(tmp_path, table):
    elements = [
        f"Vsupply  vdd  0    {VDD:g}",
        f"Itail    vdd  ccs  {TAIL:g}",
        f"Vp       xp   0    dc {VX:g}  ac 0.5",
        f"Vn       xn   0    dc {VX:g}  ac -0.5",
        instance("Xcross_p", "xp xn ccs vdd", CROSS, CROSS_FINGERS),
        instance("Xcross_n", "xn xp ccs vdd", CROSS, CROSS_FINGERS),
    ]
    control = ["op", "print v(ccs)", "ac lin 1 1 1", "let current = real(i(vp))", "let drive = real(v(xp))",
               "print current", "print drive"]
    values = simulate(tmp_path, "cross", "* cross-coupled pair at tt", "Cross-coupled pair driven in antiphase",
                      elements, control)
    ccs = number(values, "v(ccs)")

    # ngspice counts a source's current as flowing in at its positive node,
    # which is the current the pair pushes into xp. Ground takes the negative.
    simulated = -number(values, "current") / number(values, "drive")

    cross = table.point(CROSS, ccs - VX, ccs - VX, VDD - ccs, CROSS_FINGERS)
    modelled = model.cross_conductance(cross["gm"]) + cross["gds"]
    assert modelled == pytest.approx(simulated, rel=CROSS_LIMIT), \
        f"ccs {ccs:.4f} V, simulated {simulated * 1e6:.4f} uS, model {modelled * 1e6:.4f} uS"

    half = -cross["gm"] / 2
    assert abs(simulated / half - 1) > 0.3, \
        f"simulated {simulated * 1e6:.4f} uS is close to -gm/2 ({half * 1e6:.4f} uS)"


# ------------------------------------------------------------------------------
# Side and stage
# ------------------------------------------------------------------------------
SIDE = model.Side(
    gm_input      = 100e-6,
    gds_input     = 1e-6,
    gds_lower     = 100e-6,
    gm_upper      = 150e-6,
    gds_upper     = 5e-6,
    gm_cross      = 60e-6,
    gds_cross     = 1e-6,
    gds_top_lower = 200e-6,
    gm_top_upper  = 100e-6,
    gds_top_upper = 2e-6,
    c_x           = 50e-15,
    c_out         = 1e-12,
)


def test_symmetric_stage_gain():
    d = 100e-6 + 1e-6 + 1e-6 - 60e-6
    g_load = d * 5e-6 / (d + 150e-6 + 5e-6)
    g_top = 200e-6 * 2e-6 / (200e-6 + 100e-6 + 2e-6)
    share = (150e-6 + 5e-6) / (d + 150e-6 + 5e-6)
    gain = 100e-6 * share / (g_top + g_load)

    stage = model.Stage(SIDE, SIDE)
    assert SIDE.d == pytest.approx(42e-6, rel=1e-12)
    assert SIDE.g_out == pytest.approx(g_top + g_load, rel=1e-12)
    assert SIDE.g_out > 0
    assert not stage.latched
    assert stage.gain == pytest.approx(gain, rel=1e-12)
    assert stage.gain_db == pytest.approx(20 * math.log10(gain), rel=1e-12)


def test_latched_stage_has_no_gain():
    side = replace(SIDE, gm_cross=150e-6)
    assert side.d < 0 and side.d + side.gm_upper + side.gds_upper > 0
    assert side.g_top + side.g_load < 0

    stage = model.Stage(side, side)
    assert stage.latched
    with pytest.raises(model.ModelError):
        stage.gain_db


@pytest.mark.parametrize("first, second", [(60e-6, 80e-6), (80e-6, 60e-6)])
def test_unequal_cross_devices_give_the_series_gm_twice(first, second):
    assert model.cross_conductance(first, second) == pytest.approx(-2 * 60e-6 * 80e-6 / 140e-6, rel=1e-12)
    assert model.cross_conductance(70e-6, 70e-6) == pytest.approx(model.cross_conductance(70e-6), rel=1e-12)


def test_unstable_x_node_latches_although_gout_is_positive():
    side = replace(SIDE, gm_cross=300e-6)
    assert side.d + side.gm_upper + side.gds_upper < 0
    assert side.g_out > 0

    stage = model.Stage(side, side)
    assert stage.latched
    with pytest.raises(model.ModelError):
        stage.gain_db


def test_rout_adds_the_sides():
    other = replace(SIDE, gds_upper=8e-6, gm_cross=40e-6)
    expected = 1 / SIDE.g_out + 1 / other.g_out
    assert SIDE.g_out != pytest.approx(other.g_out, rel=0.01)
    assert model.Stage(SIDE, other).rout == pytest.approx(expected, rel=1e-12)
    assert model.Stage(other, SIDE).rout == pytest.approx(expected, rel=1e-12)
