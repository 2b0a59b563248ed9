# ==============================================================================
# test_recovery.py
# Overload recovery: settling time, held value and failures
# ==============================================================================
import importlib.util
import math

import numpy as np
import pytest

from haavo import ROOT, measure

spec = importlib.util.spec_from_file_location("recovery_bench", ROOT / "benches" / "recovery.py")
recovery = importlib.util.module_from_spec(spec)
spec.loader.exec_module(recovery)

IDEAL = recovery.HELD_IN / recovery.BETA
RELEASE = recovery.START + recovery.OVERLOAD + recovery.EDGE


def run(held=IDEAL, peak=1.15, tau=0.5e-6, end=None):
    """Output difference of a run: held, at the rail during the overload, then a
    first-order return with time constant tau, or a stop at end."""
    time_points = np.arange(0, RELEASE + recovery.AFTER, 5e-9)
    vod = np.full_like(time_points, held)
    vod[(time_points > recovery.START + recovery.EDGE) & (time_points < RELEASE)] = peak
    after = time_points >= RELEASE
    vod[after] = held + (peak - held) * np.exp(-(time_points[after] - RELEASE) / tau)
    if end is not None:
        vod[after] = end
    return time_points, vod


# ------------------------------------------------------------------------------
# Settling time
# ------------------------------------------------------------------------------
def test_first_order_step_settles_in_tau_ln_of_the_band():
    time_points, vod = run()
    figures, notes = recovery.recovery_figures(time_points, vod, IDEAL, 1.2)
    expected = 0.5 * math.log((1.15 - IDEAL) / (0.01 * IDEAL))
    assert notes == [] and figures["settle_us"] == pytest.approx(expected, rel=1e-3)


def test_rc_step_from_ngspice(tmp_path):
    """A second simulation: an RC of 1 us stepped from 1.1 V to 0.1 V at the release."""
    wave = tmp_path / "rc.wave"
    text = "\n".join([
        "* rc step", f"Vstep in 0 pwl(0 1.1 {RELEASE} 1.1 {RELEASE + 1e-12} 0.1)", "R1 in out 1k", "C1 out 0 1n",
        ".ic v(out)=1.1", ".control", f"tran 5n {RELEASE + 10e-6} uic", f"wrdata {wave} v(out)",
        'echo "bench done"', ".endc", ".end"])
    measure.simulate(text, tmp_path, "rc", 27.0)
    time_points, vod = recovery.read_wave(wave)
    settle = recovery.settle_time(time_points, vod, RELEASE, 0.1)
    assert settle * 1e6 == pytest.approx(math.log(1.0 / 0.001), rel=0.01)


def test_a_run_that_ends_elsewhere_prints_no_time():
    time_points, vod = run(end=0.5)
    figures, notes = recovery.recovery_figures(time_points, vod, IDEAL, 1.2)
    assert "settle_us" not in figures and "outside 1 %" in notes[0]


def test_a_run_that_ends_at_a_rail_prints_no_time():
    time_points, vod = run(end=1.15)
    figures, _ = recovery.recovery_figures(time_points, vod, IDEAL, 1.2)
    assert "settle_us" not in figures


# ------------------------------------------------------------------------------
# Held value and overload
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("share, settles", [(0.9905, True), (1.0095, True), (0.9895, False), (1.0105, False)])
def test_held_value_just_inside_and_outside_1_percent(share, settles):
    time_points, vod = run(held=IDEAL * share)
    figures, notes = recovery.recovery_figures(time_points, vod, IDEAL * share, 1.2)
    assert ("settle_us" in figures) is settles
    if not settles:
        assert "not within 1 %" in notes[0]


def test_held_value_must_be_the_operating_point():
    time_points, vod = run()
    figures, notes = recovery.recovery_figures(time_points, vod, IDEAL * 1.01, 1.2)
    assert "settle_us" not in figures and "operating point" in notes[0]


def test_overload_short_of_the_rails_prints_no_time():
    time_points, vod = run(peak=0.5)
    figures, notes = recovery.recovery_figures(time_points, vod, IDEAL, 1.2)
    assert "settle_us" not in figures and "short of the rails" in notes[0]


# ------------------------------------------------------------------------------
# Missing and garbled waveforms
# ------------------------------------------------------------------------------
def test_missing_wave_fails(tmp_path):
    with pytest.raises(measure.BenchError, match="waveform"):
        recovery.read_wave(tmp_path / "absent.wave")


@pytest.mark.parametrize("text, message", [("0 1\n" * 20 + "1 2 3\n", "3 columns"), ("0 x\n" * 20, "not a number"),
                                           ("0 1\n" * 5, "holds 5 rows, fewer than 10"),
                                           ("".join(f"{20 - index} 1\n" for index in range(20)), "backwards")])
def test_garbled_wave_fails(tmp_path, text, message):
    path = tmp_path / "garbled.wave"
    path.write_text(text)
    with pytest.raises(measure.BenchError, match=message):
        recovery.read_wave(path)


def test_held_log_value_must_be_printed_once():
    with pytest.raises(measure.BenchError, match="2 times"):
        recovery._printed("held_vod = 0.1\nheld_vod = 0.1\n", "held_vod")


# ------------------------------------------------------------------------------
# Solvers
# ------------------------------------------------------------------------------
def test_first_solver_starts_from_the_model(tmp_path):
    from haavo.views import spice

    netlist = tmp_path / "amplifier.spice"
    netlist.write_text(spice.netlist())
    models = measure.Models(measure.kit_models("ff"), -40.0, 1.26)
    found = recovery.solvers(models, netlist, 30)
    assert found[1:] == recovery.SOLVERS
    lines = found[0].splitlines()
    assert lines[0] == recovery.GUESSED and "noopiter" not in lines[0]
    nodes = {line.split("(", 1)[1].split(")", 1)[0]: float(line.split("=")[-1]) for line in lines[1:]}
    assert "xdut.xp" in nodes and "xdut.outp" not in nodes
    assert 0.0 < nodes["xdut.cmfb"] < 1.26


def test_solvers_without_the_model_are_the_plain_ones(tmp_path):
    models = measure.Models(measure.kit_models("sf"), 27.0, 1.2)
    assert recovery.solvers(models, tmp_path / "absent.spice", 30) == recovery.SOLVERS

