# ==============================================================================
# test_cmloop.py
# Common-mode loop probe: the general form, the netlist copy and the failures
# ==============================================================================
import math

import numpy as np
import pytest

from haavo import cmloop, measure
from haavo import design as design_file
from haavo.views import spice


# ------------------------------------------------------------------------------
# Loop gain from both injections
# ------------------------------------------------------------------------------
def test_general_form_on_a_loaded_loop():
    """A driver of gain -A with source resistance Rs into a load RL: the true loop
    gain is A RL / (RL + Rs), which neither injection alone gives."""
    gain, source, load = 50.0, 20e3, 60e3
    voltage_ratio = gain + source / load
    current_ratio = (1 + gain) * load / source
    into_driver = current_ratio / (1 + current_ratio)
    found = cmloop.loop_gain(np.array([1.0]), np.array([-voltage_ratio]), np.array([into_driver]))
    assert found[0] == pytest.approx(gain * load / (load + source), rel=1e-12)


def test_probe_against_a_second_simulation(tmp_path):
    """An ngspice loop of a 40 dB stage with a 10 kohm output into 30 kohm and
    10 pF: the probe's loop gain against the loop's own transfer function."""
    text = "\n".join([
        "* loaded loop", "Edriver e 0 load 0 -100", "Rsource e driver 10k",
        "Vprobe load driver dc 0 ac 0", "Iprobe 0 load dc 0 ac 0", "Rload load 0 30k", "Cload load 0 10p",
        ".control", "op", "alter vprobe acmag = 1", "ac dec 20 1 1g", "let cm_load = v(load)",
        "let cm_driver = v(driver)", f"wrdata {tmp_path}/voltage cm_load cm_driver", "alter vprobe acmag = 0",
        "alter iprobe acmag = 1", "ac dec 20 1 1g", "let cm_into_driver = i(vprobe)",
        f"wrdata {tmp_path}/current cm_into_driver", 'echo "bench done"', ".endc", ".end"])
    measure.simulate(text, tmp_path, "loop", 27.0)
    frequency, (load, driver) = cmloop.read_columns(tmp_path / "voltage", 2)
    _, (into_driver,) = cmloop.read_columns(tmp_path / "current", 1)
    found = cmloop.loop_gain(load, driver, into_driver)
    impedance = 1 / (1 / 30e3 + 2j * math.pi * frequency * 10e-12)
    expected = 100 * impedance / (impedance + 10e3)
    assert np.allclose(found, expected, rtol=1e-6)
    crossing, margin = cmloop.margin(frequency, found)
    # one pole at 1 / (2 pi 7.5 kohm 10 pF), gain 75: crossing near 75 times the pole
    pole = 1 / (2 * math.pi * 7.5e3 * 10e-12)
    assert crossing == pytest.approx(pole * math.sqrt(75 ** 2 - 1), rel=0.01)
    assert margin == pytest.approx(180 - math.degrees(math.atan(crossing / pole)), abs=0.5)


def test_loop_that_never_crosses_fails():
    frequency = np.logspace(0, 9, 50)
    with pytest.raises(measure.BenchError, match="does not cross 1"):
        cmloop.margin(frequency, 0.5 / (1 + 1j * frequency / 1e3))


@pytest.mark.parametrize("mid, outer", [(37.0, 43.0), (43.0, 37.0)])
def test_least_margin_in_both_orders(mid, outer):
    assert cmloop.least_margin({"cm_phase_margin_mid_deg": mid, "cm_phase_margin_outer_deg": outer}) == 37.0


# ------------------------------------------------------------------------------
# Probe copy of the netlist
# ------------------------------------------------------------------------------
def test_copy_moves_the_gates_of_the_loads(tmp_path):
    netlist = tmp_path / "amplifier.spice"
    netlist.write_text(spice.netlist())
    copy, driver = cmloop.probe_netlist(netlist, design_file.sized(), tmp_path / "probe.spice")
    text = copy.read_text()
    assert driver == "cmfb"
    # four load gates and the two probes
    assert len([line for line in text.splitlines() if f" {cmloop.LOOP_NODE} " in line]) == 4 + 2
    assert f"Vcmprobe {cmloop.LOOP_NODE} cmfb dc 0 ac 0" in text
    # the common-mode amplifier and its diode stay on the driving side
    assert any(line.startswith("Xcm_diode_upper cmfb cmfb") for line in text.splitlines())


def test_copy_of_a_netlist_without_the_loads_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt amplifier a b\nX1 a b vss vss sg13_lv_nmos w=1u l=1u\n.ends\n")
    with pytest.raises(measure.BenchError, match="0 gates of the common-mode loop's loads"):
        cmloop.probe_netlist(netlist, design_file.sized(), tmp_path / "probe.spice")


def test_copy_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(measure.BenchError, match="no subcircuit amplifier"):
        cmloop.probe_netlist(netlist, design_file.sized(), tmp_path / "probe.spice")


# ------------------------------------------------------------------------------
# Logs and data
# ------------------------------------------------------------------------------
def test_level_must_be_held():
    log = "level 4\ncm_vod = 0.0000005\nlevel 1\ncm_vod = -0.6\n"
    cmloop.check_levels(log, (4, 1))
    cmloop.check_levels(log.replace("-0.6", "-0.5951"), (4, 1))
    with pytest.raises(measure.BenchError, match="not -600 mV"):
        cmloop.check_levels(log.replace("-0.6", "-0.5949"), (4, 1))
    with pytest.raises(measure.BenchError, match="no cm_vod at level 1"):
        cmloop.check_levels("level 4\ncm_vod = 0\n", (4, 1))


@pytest.mark.parametrize("text, message", [("1 2 3\n2 3 4 5\n", "4 columns"), ("1 2 x\n2 3 4\n", "not a number"),
                                           ("1 2 3\n", "holds 1 rows, fewer than 2"), ("2 1 1\n1 1 1\n", "rising")])
def test_garbled_data_fails(tmp_path, text, message):
    path = tmp_path / "data"
    path.write_text(text)
    with pytest.raises(measure.BenchError, match=message):
        cmloop.read_columns(path, 1)


def test_missing_data_fails(tmp_path):
    with pytest.raises(measure.BenchError, match="common-mode probe data"):
        cmloop.read_columns(tmp_path / "absent", 1)
