# ==============================================================================
# test_stage.py
# Table model of the whole stage against the schematic
# ==============================================================================
import importlib.util
import math
import os
from dataclasses import replace
import subprocess
import sys
from types import SimpleNamespace

import pytest

from haavo import ROOT, design, measure, stage, tables, trim
from haavo.views import spice

TT = stage.Conditions("tt", 27.0, 1.2)
CODE = 24
FF_COLD = stage.Conditions("ff", -40.0, 1.26)


@pytest.fixture(scope="module")
def sizes():
    return design.load()


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("schematic")
    netlist = spice.write(folder / "amplifier.spice")
    models = measure.Models(measure.kit_models("tt"), 27.0, 1.2)
    levels, _ = measure.run_code(models, netlist, CODE, 27.0, 1.2, folder)
    return levels


@pytest.fixture(scope="module")
def points(sizes):
    return stage.levels(sizes, TT, CODE)


# ------------------------------------------------------------------------------
# Against the schematic at one code
# ------------------------------------------------------------------------------
# At mid-output the resistance is near 95 Mohm, where the net conductance at X
# nearly cancels, so a small error in the tables' conductances shows large.
MID_MISS = pytest.mark.xfail(reason="listed miss: model 3 % above the schematic at mid-output, 95 Mohm", strict=False)
END_MISS = pytest.mark.xfail(reason="listed miss: model 1.2 % above the schematic at the 0.3/0.9 V level, where "
                                    "the bench's source stepping alone moves the resistance by 0.3 %", strict=False)


@pytest.mark.parametrize("level", [pytest.param(0, marks=END_MISS), pytest.param(measure.MID, marks=MID_MISS)])
def test_gain_and_rout_follow_the_schematic(schematic, points, level):
    simulated, modelled = schematic[level], points[level]
    assert modelled.rout() == pytest.approx(simulated.rout, rel=0.01), (modelled.rout(), simulated.rout)
    gain = 20 * math.log10(abs(modelled.gain()))
    assert gain == pytest.approx(simulated.gain_db, abs=0.2), (gain, simulated.gain_db)
    assert modelled.output_cm == pytest.approx(simulated.cm, abs=1e-3)


def test_element_takes_the_exact_name_before_a_longer_one(points):
    middle = points[measure.MID]
    mirror, _ = middle.element("cm_mirror_p")
    diode, _ = middle.element("cm_mirror_p_diode")
    assert mirror.names == ["cm_mirror_p"] and diode.names == ["cm_mirror_p_diode"]
    assert middle.element("input_p")[0].names[0].startswith("input_p")


def test_unknown_element_fails(points):
    with pytest.raises(stage.StageError, match="no device"):
        points[measure.MID].element("no_such_device")


def test_side_formulas_hold_at_mid_output(points):
    middle = points[measure.MID]
    assert middle.stage().rout == pytest.approx(middle.rout(), rel=1e-3)
    assert middle.stage().gain == pytest.approx(middle.gain(), rel=1e-3)


@pytest.mark.xfail(reason="listed miss: phase margin 4.0 degrees above the schematic, which the tables' "
                          "missing junction capacitance explains in part", strict=False)
def test_unity_gain_follows_the_schematic(tmp_path, sizes):
    netlist = spice.write(tmp_path / "amplifier.spice")
    models = measure.Models(measure.kit_models("tt"), 27.0, 1.2)
    _, response = measure.run_code(models, netlist, CODE, 27.0, 1.2, tmp_path)
    simulated, simulated_margin = measure.unity_gain(*response)
    crossing, margin = stage.solve(sizes, TT, CODE, measure.LEVELS[measure.MID]).crossing()
    assert crossing == pytest.approx(simulated, rel=0.1), (crossing, simulated)
    assert margin == pytest.approx(simulated_margin, abs=4), (margin, simulated_margin)


def test_cross_current_follows_the_code(sizes):
    low, high = (stage.solve(sizes, TT, code, 0.6).cross_current for code in (28, 29))
    unit = high - low
    assert 0.02e-6 < unit < 0.2e-6
    bottom = stage.solve(sizes, TT, 0, 0.6)
    element, diode = bottom.element("dac_diode")
    base = sizes["dac"]["base_count"] * sizes["dac"]["base_fingers"]
    assert bottom.cross_current == pytest.approx(base * diode["id"] / element.fingers, rel=0.02)


# ------------------------------------------------------------------------------
# Latch code and latch current against the schematic
# ------------------------------------------------------------------------------
def study():
    spec = importlib.util.spec_from_file_location("model_study", ROOT / "benches" / "model_study.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_latch_code_follows_the_schematic(tmp_path, sizes):
    netlist = spice.write(tmp_path / "amplifier.spice")
    models = measure.Models(measure.kit_models("tt"), 27.0, 1.2)
    simulated = trim.find_latch(trim.latch_test(models, netlist, tmp_path, None, "amplifier", 27.0))
    modelled = stage.latch_search(sizes, TT)
    assert modelled.failure == "" and simulated.failure == ""
    assert modelled.latch == simulated.latch


def test_latch_current_follows_the_schematic(tmp_path, sizes):
    models = measure.Models(measure.kit_models("tt"), 27.0, 1.2)
    module = study()
    simulated = module.schematic_latch_current(models, tmp_path, *module.dac_bracket(sizes, TT))
    modelled = stage.latch_current(sizes, TT)
    assert modelled == pytest.approx(simulated, rel=0.005), (modelled, simulated)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def haavo(*words):
    return subprocess.run([sys.executable, "-m", "haavo", *words], cwd=ROOT, capture_output=True, text=True)


def test_model_command_prints_the_figures(points):
    done = haavo("model", "--process", "tt", "--temp", "27", "--vdd", "1.2", "--code", str(CODE))
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert int(printed["code"]) == CODE
    assert float(printed["gain_mid_db"]) == pytest.approx(20 * math.log10(points[measure.MID].gain()), abs=1e-3)
    assert float(printed["rout_min_mohm"]) == pytest.approx(points[0].rout() / 1e6, rel=1e-4)


def test_model_command_reports_a_corner_beyond_the_dac(monkeypatch, capsys, sizes):
    """With a base current far above the latch current, code 0 already latches,
    so the latch current has no bracket and is printed as a note."""
    from haavo import cli

    heavy = sizes | {"dac": dict(sizes["dac"], base_count=12)}
    monkeypatch.setattr(design, "sized", lambda: heavy)
    assert cli.main(["model", "--process", "tt", "--temp", "27", "--vdd", "1.2", "--code", "10"]) == 0
    printed = capsys.readouterr().out
    assert "note: no latch current at the corner" in printed
    figures = dict(line.split(" = ") for line in printed.splitlines() if " = " in line)
    assert float(figures["rout_mohm_L4"]) < 0
    assert float(figures["gain_mid_db"]) < 0 and float(figures["ugf_mhz"]) < 0


@pytest.mark.parametrize("words, message", [
    (["--process", "tt", "--temp", "27"], "needs --process, --temp and --vdd"),
    (["--process", "nokit", "--temp", "27", "--vdd", "1.2", "--code", "29"], "no corner"),
    (["--process", "tt", "--temp", "30", "--vdd", "1.2", "--code", "29"], "no table at 30 C"),
])
def test_model_command_fails_clearly(words, message):
    done = haavo("model", *words)
    assert done.returncode == 2
    assert message in done.stderr


# ------------------------------------------------------------------------------
# Poles, supply and the bench's figures
# ------------------------------------------------------------------------------
def test_stable_stage_has_no_rising_pole(points):
    assert all(not point.unstable() for point in points)


def test_common_mode_loop_settles_when_cold(sizes):
    point = stage.solve(sizes, FF_COLD, 0, 0.6)
    assert point.rout() > 0
    assert not [pole for pole in point.unstable() if pole.imag > 0], point.unstable()


def test_first_cut_cmfb_diode_rings_up_when_cold(sizes, tmp_path):
    """The first cut's cmfb diode, one unit at one unit of standing current,
    put the cmfb pole below the common-mode loop's crossing (review case 24).
    The first cut had no Miller capacitors. Its 0.7 um lower finger is no
    longer a geometry of the design, so the test sweeps a table of its own."""
    first = dict(sizes["sizes"])
    for role in ("cm_bias_lower", "cm_bias_upper", "cm_diode_upper"):
        first[role] = replace(first[role], fingers=1)
    first["cm_diode_lower"] = replace(first["cm_diode_lower"], finger_w=0.7, fingers=1)
    cut = sizes | {"sizes": first, "capacitors": {}}
    tables.build(corners=("ff",), design=cut, folder=tmp_path, temps=(FF_COLD.temp,), out=open(os.devnull, "w"))
    point = stage.solve(cut, FF_COLD, 0, 0.6, folder=tmp_path)
    assert point.rout() > 0
    pairs = [pole for pole in point.unstable() if pole.imag > 0]
    assert len(pairs) == 1 and 5e6 < pairs[0].imag < 20e6, point.unstable()


def test_latched_level_has_a_real_rising_pole(sizes):
    point = stage.solve(sizes, FF_COLD, 63, 0.6)
    assert point.rout() < 0
    assert any(abs(pole.imag) < 1.0 for pole in point.unstable())


def test_dac_follows_the_top_source_copy(sizes):
    """The DAC diode takes the copy of the top source through a cascoded NMOS
    mirror of one to one, so it carries the copy's current within 1 % at the
    corners and at both supply ends. A unit source is the diode's current over
    its fingers."""
    conditions = (TT, stage.Conditions("ss", 125.0, 1.14), FF_COLD, stage.Conditions("tt", 27.0, 1.14),
                  stage.Conditions("tt", 27.0, 1.26))
    for corner in conditions:
        point = stage.solve(sizes, corner, CODE, 0.6)
        copied = point.element("ref_top_upper")[1]["id"]
        top = point.element("top_upper_p")[1]["id"] / sizes["sizes"]["top_upper"].fingers
        top *= sizes["dac"]["reference_fingers"]
        diode = point.element("dac_diode")[1]["id"]
        assert copied == pytest.approx(top, rel=0.03), corner
        assert diode == pytest.approx(copied, rel=0.01), corner
        assert point.voltages["rtm"] == pytest.approx(point.voltages["rtd"], abs=0.02), corner
        unit = point.element("dac_base")[1]["id"] / (sizes["dac"]["base_count"] * sizes["dac"]["base_fingers"])
        diode_units = sizes["sizes"]["dac_diode"].fingers * sizes["sizes"]["dac_diode"].instances
        assert unit == pytest.approx(diode / diode_units, rel=0.05), corner


def test_supply_follows_the_schematic(schematic, points):
    for simulated, modelled in zip(schematic, points):
        assert modelled.supply == pytest.approx(simulated.supply, rel=0.01), (modelled.supply, simulated.supply)


def test_figures_sign_a_latched_run(sizes):
    figures = stage.figures(stage.levels(sizes, FF_COLD, 63))
    assert figures["latched_levels"] >= 1
    assert figures["gain_swing_db"] < 0 and figures["ugf_mhz"] < 0


def test_far_negative_x_conductance_reads_as_positive_resistance(sizes):
    """Past D = -(gm2 + gds2) the load's conductance turns positive again, so
    the output resistance alone would call a stage with a rising real pole at
    X latch-free (review case 30). The DAC's range stays short of it."""
    conditions = stage.Conditions("ss", 27.0, 1.2)
    point = stage.solve(sizes, conditions, 0, 0.6, cross_current=18e-6)
    assert point.rout() > 0
    assert stage.solve(sizes, conditions, 63, 0.6).cross_current < 0.6 * 18e-6
    assert any(abs(pole.imag) < 1.0 for pole in point.unstable())


def test_off_device_below_the_tables_must_carry_nothing():
    table = tables.load("tt", 27.0)
    voltages = {"d": 1.2, "g": -0.03, "s": 0.0, "b": 0.0}
    quiet = stage.Element(tables.Geometry("nmos", 3.0, 3.0), 1, "d", "g", "s", "b", ["quiet"])
    current, _, _ = stage._bias(table, quiet, voltages, strict=True)
    assert 0 <= current < stage.OFF_CURRENT
    loud = stage.Element(tables.Geometry("nmos", 0.5, 0.13), 2000, "d", "g", "s", "b", ["loud"])
    with pytest.raises(stage.StageError, match="loud sits below"):
        stage._bias(table, loud, voltages, strict=True)


# ------------------------------------------------------------------------------
# Least output resistance
# ------------------------------------------------------------------------------
def fake(rout):
    return SimpleNamespace(rout=lambda: rout)


@pytest.mark.parametrize("order", [(3e6, -1e6, 5e6), (5e6, 3e6, -1e6), (-1e6, 5e6, 3e6)])
def test_least_rout_whatever_the_order(order):
    assert stage.least_rout([fake(value) for value in order]) == -1e6


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------
def test_missing_table_fails(tmp_path, sizes):
    with pytest.raises(tables.TableError, match="no table"):
        stage.solve(sizes, TT, CODE, 0.6, folder=tmp_path)


def test_design_without_the_cross_pair_fails(tmp_path):
    text = design.DESIGN.read_text()
    start = text.index("[device.cross]")
    end = text.index("[", start + 1)
    path = tmp_path / "amplifier.toml"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(design.DesignError, match="device.cross"):
        stage.solve(design.load(path), TT, CODE, 0.6)


def test_code_out_of_range_fails(sizes):
    with pytest.raises(measure.BenchError, match="outside"):
        stage.solve(sizes, TT, 64, 0.6)


def test_supply_beyond_the_tables_fails(sizes):
    with pytest.raises(stage.StageError, match="outside the table"):
        stage.solve(sizes, stage.Conditions("tt", 27.0, 2.0), CODE, 0.6)


# ------------------------------------------------------------------------------
# Compensation capacitors
# ------------------------------------------------------------------------------
def test_miller_capacitor_is_stamped_between_output_and_cmfb(sizes):
    """Each Miller capacitor adds its capacitance between its output and cmfb
    and nothing elsewhere, so the differential response sees it as load and
    the common-mode loop as a Miller capacitor. It lowers the unity-gain
    frequency."""
    bare = dict(sizes, capacitors={})
    with_caps = stage.solve(sizes, TT, CODE, measure.LEVELS[measure.MID])
    without = stage.solve(bare, TT, CODE, measure.LEVELS[measure.MID])
    farads = sizes["capacitors"]["cm_comp"].farads
    assert with_caps.compensation == pytest.approx(farads) and without.compensation == 0.0
    difference = with_caps.charges()[0] - without.charges()[0]
    cmfb = with_caps.nodes.index("cmfb")
    for node in ("outp", "outn"):
        index = with_caps.nodes.index(node)
        assert difference[index, index] == pytest.approx(farads, rel=1e-9)
        assert difference[index, cmfb] == difference[cmfb, index] == pytest.approx(-farads, rel=1e-9)
        difference[index, index] = difference[index, cmfb] = difference[cmfb, index] = 0.0
    assert difference[cmfb, cmfb] == pytest.approx(2 * farads, rel=1e-9)
    difference[cmfb, cmfb] = 0.0
    assert abs(difference).max() < 1e-21
    assert with_caps.crossing()[0] < without.crossing()[0]
