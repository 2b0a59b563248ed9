# ==============================================================================
# test_supply_ramp.py
# Supply ramp: common-mode settling, band and failures
# ==============================================================================
import importlib.util
import math

import numpy as np
import pytest

from haavo import ROOT, circuit, measure

spec = importlib.util.spec_from_file_location("supply_ramp_bench", ROOT / "benches" / "supply_ramp.py")
supply_ramp = importlib.util.module_from_spec(spec)
spec.loader.exec_module(supply_ramp)

STOP = supply_ramp.RAMP + supply_ramp.HOLD
VOCM = measure.VOCM


def run(start=0.02, tau=1e-6, bump=0.0, ripple=0.0):
    """Output common mode of a run: a rise with the supply, then a first-order
    return from start above vocm with time constant tau. A bump of 1 us at 24 us
    or a 1 MHz sine over the last 10 us can be added."""
    time_points = np.arange(0, STOP + 1e-12, 5e-9)
    cm = (VOCM + start) * time_points / supply_ramp.RAMP
    after = time_points >= supply_ramp.RAMP
    cm[after] = VOCM + start * np.exp(-(time_points[after] - supply_ramp.RAMP) / tau)
    cm[(time_points >= 24e-6) & (time_points < 25e-6)] += bump
    last = time_points >= STOP - supply_ramp.WINDOW
    cm[last] += ripple * np.sin(2 * math.pi * 1e6 * time_points[last])
    return time_points, cm, np.full_like(time_points, 3e-3)


# ------------------------------------------------------------------------------
# Settling time
# ------------------------------------------------------------------------------
def test_first_order_return_settles_in_tau_ln_10():
    figures, notes = supply_ramp.ramp_figures(*run())
    assert notes == []
    assert figures["ramp_cm_settle_us"] == pytest.approx(math.log(10), rel=0.01)
    assert figures["ramp_cm_final_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["ramp_cm_ripple_mv"] == pytest.approx(0, abs=1e-3)
    assert figures["ramp_vod_final_mv"] == pytest.approx(3.0)


def test_rc_step_from_ngspice(tmp_path):
    """A second simulation: an RC of 1 us stepped from 0.7 V to 0.6 V at the end of the ramp."""
    wave = tmp_path / "rc.wave"
    ramp = supply_ramp.RAMP
    text = "\n".join([
        "* rc step", f"Vstep in 0 pwl(0 0.7 {ramp} 0.7 {ramp + 1e-12} 0.6)", "R1 in out 1meg", "C1 out 0 1p",
        ".control", "set numdgt=10", "set wr_singlescale", f"tran 20n {STOP}", "let vod = v(in) - v(out)",
        f"wrdata {wave} v(out) vod", 'echo "bench done"', ".endc", ".end"])
    measure.simulate(text, tmp_path, "rc", 27.0)
    figures, notes = supply_ramp.ramp_figures(*supply_ramp.read_wave(wave))
    assert notes == []
    assert figures["ramp_cm_settle_us"] == pytest.approx(math.log(0.1 / 2e-3), rel=0.01)
    assert figures["ramp_cm_final_mv"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("bump, settles", [(1.9e-3, True), (-1.9e-3, True), (2.1e-3, False), (-2.1e-3, False)])
def test_bump_just_inside_and_outside_the_band(bump, settles):
    figures, notes = supply_ramp.ramp_figures(*run(bump=bump))
    assert ("ramp_cm_settle_us" in figures) is settles
    assert figures["ramp_cm_ripple_mv"] == pytest.approx(abs(bump) * 1e3, rel=1e-3)
    if settles:
        assert notes == [] and figures["ramp_cm_settle_us"] == pytest.approx(math.log(10), rel=0.01)
    else:
        assert "did not settle" in notes[0]


def test_oscillating_common_mode_prints_no_time():
    figures, notes = supply_ramp.ramp_figures(*run(ripple=0.01))
    assert "ramp_cm_settle_us" not in figures and "did not settle" in notes[0]
    assert figures["ramp_cm_ripple_mv"] == pytest.approx(20.0, rel=1e-3)


def test_run_shorter_than_the_window_fails():
    time_points, cm, vod = run()
    short = time_points < 15e-6
    with pytest.raises(measure.BenchError, match="less than 10 us after the ramp"):
        supply_ramp.ramp_figures(time_points[short], cm[short], vod[short])


# ------------------------------------------------------------------------------
# Exit code
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("ripple, status", [(0.0, 0), (0.01, 1)])
def test_exit_code_follows_the_settling(tmp_path, monkeypatch, capsys, ripple, status):
    def simulated(deck_of, folder, name, temp, init=None, solvers=()):
        np.savetxt(folder / f"{name}.wave", np.column_stack(run(ripple=ripple)))
        return ""

    monkeypatch.setattr(supply_ramp.measure, "simulate_with", simulated)
    arguments = ["--netlist", str(tmp_path / "unused.spice"), "--process", "ff", "--temp", "-40", "--vdd", "1.26",
                 "--dir", str(tmp_path), "--code", "30"]
    assert supply_ramp.main(arguments) == status
    printed = capsys.readouterr().out
    assert ("ramp_cm_settle_us = " in printed) is (status == 0) and "ramp_vod_final_mv = 3" in printed


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def test_deck_ramps_the_supply_and_the_trim_pins(tmp_path):
    netlist = tmp_path / "stub.spice"
    netlist.write_text(f".subckt amplifier {' '.join(circuit.PORTS)}\n.ends\n")
    text = supply_ramp.deck(measure.Models((".lib models",), -40.0, 1.26), netlist, 0b100101)
    assert "Vsupply  vdd     0  pwl(0 0 {ramp} {vdd} {stop} {vdd})" in text
    assert ".param vdd=1.26" in text and ".param ramp=1e-05 stop=3e-05" in text
    assert ".param bit0=1 bit1=0 bit2=1 bit3=0 bit4=0 bit5=1" in text
    assert "Etrim5   trim5   0  vdd  0  {bit5}" in text and "tran 2e-08 3e-05" in text


# ------------------------------------------------------------------------------
# Missing and garbled waveforms
# ------------------------------------------------------------------------------
def test_missing_wave_fails(tmp_path):
    with pytest.raises(measure.BenchError, match="waveform"):
        supply_ramp.read_wave(tmp_path / "absent.wave")


@pytest.mark.parametrize("text, message", [("0 1 2\n" * 20 + "1 2\n", "2 columns"), ("0 x 1\n" * 20, "not a number"),
                                           ("0 1 2\n" * 5, "holds 5 rows, fewer than 10"),
                                           ("".join(f"{20 - index} 1 2\n" for index in range(20)), "backwards")])
def test_garbled_wave_fails(tmp_path, text, message):
    path = tmp_path / "garbled.wave"
    path.write_text(text)
    with pytest.raises(measure.BenchError, match=message):
        supply_ramp.read_wave(path)
