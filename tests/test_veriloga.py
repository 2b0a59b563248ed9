# ==============================================================================
# test_veriloga.py
# Verilog-A model against the extracted transistor netlist
# ==============================================================================
import math
import subprocess
import sys

import pytest

from haavo import ROOT, measure
from haavo.views import veriloga

TRIM = ROOT / "benches" / "trim.py"
# (corner, process, temp, vdd): the rows that the comparison covers
CORNERS = {"tt": (0, "tt", 27, 1.2), "ss_hot": (1, "ss", 125, 1.14)}
LEVELS = range(1, len(measure.LEVELS) + 1)

GAIN_DB = 1.0
UGF_SHARE = 0.10
PHASE_DEG = 5.0
CODES = 1


def figures(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.replace("_", "").isalnum():
            found[name] = float(value)
    return found


def bench(netlist, corner, folder, osdi=None):
    _, process, temp, vdd = CORNERS[corner]
    command = [sys.executable, str(TRIM), "--netlist", str(netlist), "--process", process, "--temp", str(temp),
               "--vdd", str(vdd), "--dir", str(folder)]
    if osdi:
        command += ["--osdi", str(osdi)]
    return subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def finished(process, what):
    out, err = process.communicate(timeout=900)
    if process.returncode:
        raise AssertionError(f"{what}: the trim bench failed: {err.strip()[-400:]}")
    return figures(out)


@pytest.fixture(scope="module")
def compared(tmp_path_factory):
    """The trim bench on the extracted netlist and on the model, at tt and
    ss_hot, the four runs side by side."""
    folder = tmp_path_factory.mktemp("veriloga")
    osdi = veriloga.compile_model(target=folder / "amplifier.osdi")
    runs = {}
    for corner, (index, *_) in CORNERS.items():
        wrapper = veriloga.wrapper(index, folder / f"model_{corner}.spice")
        runs[corner, "model"] = bench(wrapper, corner, folder / f"model_{corner}", osdi)
        runs[corner, "layout"] = bench(veriloga.EXTRACTED, corner, folder / f"layout_{corner}")
    return {key: finished(process, f"{key[1]} at {key[0]}") for key, process in runs.items()}


# ------------------------------------------------------------------------------
# The model against the extracted netlist
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("corner", CORNERS)
def test_gain_at_every_level_within_1_db(compared, corner):
    model, layout = compared[corner, "model"], compared[corner, "layout"]
    errors = {level: model[f"gain_db_L{level}"] - layout[f"gain_db_L{level}"] for level in LEVELS}
    assert all(abs(error) <= GAIN_DB for error in errors.values()), errors


@pytest.mark.parametrize("corner", CORNERS)
def test_unity_gain_frequency_within_10_percent(compared, corner):
    model, layout = compared[corner, "model"]["ugf_mhz"], compared[corner, "layout"]["ugf_mhz"]
    assert abs(model / layout - 1) <= UGF_SHARE, (model, layout)


@pytest.mark.parametrize("corner", CORNERS)
def test_phase_margin_within_5_degrees(compared, corner):
    model, layout = compared[corner, "model"]["phase_margin_deg"], compared[corner, "layout"]["phase_margin_deg"]
    assert abs(model - layout) <= PHASE_DEG, (model, layout)


@pytest.mark.parametrize("corner", CORNERS)
def test_latch_code_within_one_code(compared, corner):
    model, layout = compared[corner, "model"]["latch_code"], compared[corner, "layout"]["latch_code"]
    assert abs(model - layout) <= CODES, (model, layout)


def test_the_model_latches_past_its_latch_code(compared, tmp_path):
    """At the latch code the least output resistance is negative, as the
    transistors give it."""
    code = int(compared["tt", "model"]["latch_code"])
    osdi = veriloga.compile_model(target=tmp_path / "amplifier.osdi")
    wrapper = veriloga.wrapper(0, tmp_path / "model.spice")
    done = subprocess.run([sys.executable, str(TRIM), "--netlist", str(wrapper), "--process", "tt", "--temp", "27",
                           "--vdd", "1.2", "--dir", str(tmp_path / "run"), "--osdi", str(osdi), "--code", str(code)],
                          capture_output=True, text=True, timeout=600)
    assert figures(done.stdout)["rout_min_mohm"] < 0, done.stdout[-800:]


# ------------------------------------------------------------------------------
# The model's own figures against its data
# ------------------------------------------------------------------------------
def test_gain_and_crossing_follow_the_data_by_hand(compared):
    """Gain Gm over g at mid-output, and the crossing of the fitted two-pole
    path, from the data that the committed model holds at tt."""
    text = veriloga.MODEL.read_text()
    block = text.split("0: begin")[1].split("      end")[0]
    value = {line.split("=")[0].strip(): float(line.split("=")[1].rstrip(";"))
             for line in block.splitlines() if "=" in line}
    gain = 20 * math.log10(value["gm_b[3]"] / value["g_b[3]"])
    assert compared["tt", "model"]["gain_db_L4"] == pytest.approx(gain, abs=0.01)

    pole = 1 / (2 * math.pi * value["tau"])
    total = value["c_out"] + measure.LOAD
    ugf = compared["tt", "model"]["ugf_mhz"] * 1e6
    size = 2 * value["gm_b[3]"] / (2 * math.pi * ugf * total) / math.hypot(1, ugf / pole)
    assert size == pytest.approx(1, abs=0.01)
    assert compared["tt", "model"]["phase_margin_deg"] == pytest.approx(90 - math.degrees(math.atan(ugf / pole)),
                                                                      abs=0.2)


def test_fit_poles_meets_its_crossing():
    added, pole = veriloga.fit_poles(40e-6, 8e6, 65.0, 1e-12)
    total = added + 1e-12
    size = 2 * 40e-6 / (2 * math.pi * 8e6 * total) / math.hypot(1, 8e6 / pole)
    assert size == pytest.approx(1, rel=1e-9)
    assert 90 - math.degrees(math.atan(8e6 / pole)) == pytest.approx(65.0)


def test_fit_poles_refuses_a_margin_of_90_degrees():
    with pytest.raises(veriloga.VerilogAError, match="no two-pole fit"):
        veriloga.fit_poles(40e-6, 8e6, 90.0, 1e-12)


# ------------------------------------------------------------------------------
# The committed model, the compiler and the loader
# ------------------------------------------------------------------------------
def test_committed_model_is_current():
    assert veriloga.MODEL.read_text() == veriloga.text(veriloga.corners()), \
        "veriloga/amplifier.va is stale, run python3 -m haavo.views.veriloga"


def test_a_model_that_openvaf_refuses_fails(tmp_path):
    broken = tmp_path / "broken.va"
    broken.write_text(veriloga.MODEL.read_text().replace("endmodule", ""))
    with pytest.raises(veriloga.VerilogAError, match="refused"):
        veriloga.compile_model(broken, tmp_path / "broken.osdi")


def test_a_missing_compiler_fails(tmp_path):
    with pytest.raises(veriloga.VerilogAError, match="not on the PATH"):
        veriloga.compile_model(target=tmp_path / "model.osdi", program="openvaf-not-installed")


def test_an_osdi_file_that_ngspice_cannot_load_fails(tmp_path):
    broken = tmp_path / "broken.osdi"
    broken.write_bytes(b"not a shared library")
    wrapper = veriloga.wrapper(0, tmp_path / "model.spice")
    done = subprocess.run([sys.executable, str(TRIM), "--netlist", str(wrapper), "--process", "tt", "--temp", "27",
                           "--vdd", "1.2", "--dir", str(tmp_path / "run"), "--osdi", str(broken), "--code", "24"],
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 1 and "ngspice failed" in done.stderr, done.stderr[-600:]


# ------------------------------------------------------------------------------
# Wiring capacitance
# ------------------------------------------------------------------------------
def test_wiring_sums_each_net_by_hand(tmp_path):
    netlist = tmp_path / "extracted.spice"
    netlist.write_text("* small\nC0 outp__a1 vss 10f\nC1 outp__a2 xp 2.5f\nC2 xp vss 0.001p\nX0 a b c d model\n")
    found = veriloga.wiring(netlist)
    assert found["outp"] == pytest.approx(12.5e-15)
    assert found["xp"] == pytest.approx(3.5e-15)
    assert found["vss"] == pytest.approx(11e-15)


def test_wiring_of_a_garbled_capacitor_fails(tmp_path):
    netlist = tmp_path / "extracted.spice"
    netlist.write_text("C0 outp vss ten\n")
    with pytest.raises(veriloga.VerilogAError, match="cannot read"):
        veriloga.wiring(netlist)


def test_wiring_of_a_missing_netlist_fails(tmp_path):
    with pytest.raises(veriloga.VerilogAError, match="missing"):
        veriloga.wiring(tmp_path / "none.spice")


def test_a_missing_osdi_file_fails(tmp_path):
    with pytest.raises(measure.BenchError, match="no OSDI model"):
        measure.kit_init(tmp_path, [tmp_path / "none.osdi"])
