# ==============================================================================
# test_design.py
# Design file reader, device list and netlist writer
# ==============================================================================
import re

import pytest

from haavo import circuit, design, measure
from haavo.views import spice


def write(tmp_path, text):
    path = tmp_path / "amplifier.toml"
    path.write_text(text)
    return path


def one_device(**changes):
    entry = {"kind": '"pmos"', "finger_w": "1.0", "l": "1.0", "fingers": "2", "reason": '"a plain test device"'} | changes
    body = "\n".join(f"{key} = {value}" for key, value in entry.items())
    return f"[conditions]\nvdd = 1.2\n\n[device.test]\n{body}\n"


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------
def test_design_file_loads():
    data = design.load()
    assert data["conditions"]["vdd"] == 1.2
    assert all(len(size.reason.split()) >= 3 for size in data["sizes"].values())


def test_missing_file_fails(tmp_path):
    with pytest.raises(design.DesignError, match="No such file"):
        design.load(tmp_path / "absent.toml")


def test_garbled_file_fails(tmp_path):
    with pytest.raises(design.DesignError):
        design.load(write(tmp_path, "[device.test\nkind = pmos"))


def test_missing_key_fails(tmp_path):
    with pytest.raises(design.DesignError, match="missing fingers"):
        design.load(write(tmp_path, one_device(fingers=None).replace("fingers = None\n", "")))


@pytest.mark.parametrize("change, message", [
    ({"kind": '"nokit"'}, "kind"),
    ({"fingers": "0"}, "fingers"),
    ({"fingers": "1.5"}, "fingers"),
    ({"l": "0.129"}, "least size"),
    ({"finger_w": "0.149"}, "least size"),
    ({"reason": '"short"'}, "reason"),
    ({"reason": "3"}, "reason must be a string"),
    ({"finger_w": '"1.0"'}, "finger_w must be a number"),
    ({"l": "true"}, "l must be a number"),
])
def test_bad_size_fails(tmp_path, change, message):
    with pytest.raises(design.DesignError, match=message):
        design.load(write(tmp_path, one_device(**change)))


def test_device_that_is_no_table_fails(tmp_path):
    with pytest.raises(design.DesignError, match="must be a table"):
        design.load(write(tmp_path, "[conditions]\nvdd = 1.2\n\n[device]\ntest = 3\n"))


def test_least_sizes_pass(tmp_path):
    size = design.load(write(tmp_path, one_device(l="0.13", finger_w="0.15")))["sizes"]["test"]
    assert (size.l, size.finger_w) == (0.13, 0.15)


# ------------------------------------------------------------------------------
# Device list and netlist
# ------------------------------------------------------------------------------
def test_dac_units_are_repeated():
    devices = circuit.devices()
    for bit in range(circuit.BITS):
        units = [device for device in devices if device.d == f"dbit{bit}" and device.group == "dac"]
        assert len(units) == 2 ** bit
        assert {device.fingers for device in units} == {1}


def test_netlist_has_ports_and_no_multiplier():
    text = spice.netlist()
    header = re.search(r"^\.subckt amplifier (.*)$", text, re.M)[1].split()
    assert header == circuit.PORTS
    instances = [line for line in text.splitlines() if line.startswith("X")]
    assert len(instances) == len(circuit.devices()) + len(circuit.capacitors())
    assert not [line for line in instances if re.search(r"\bm\s*=", line)]
    mos = [line for line in instances if " cap_cmim " not in line]
    assert len(mos) == len(circuit.devices())
    assert all(re.search(r" sg13_lv_[np]mos w=\S+u l=\S+u ng=\d+$", line) for line in mos)
    assert sorted(line for line in instances if " cap_cmim " in line) == [
        "Xcm_comp_n outn cmfb cap_cmim w=30u l=14.7u", "Xcm_comp_p outp cmfb cap_cmim w=30u l=14.7u"]


def test_missing_role_fails():
    data = design.load()
    del data["sizes"]["cross"]
    with pytest.raises(design.DesignError, match="cross"):
        circuit.devices(data)


def test_top_source_copy_feeds_the_dac_diode():
    data = design.load()
    devices = {device.name: device for device in circuit.devices(data)}
    fingers = data["dac"]["reference_fingers"]
    assert devices["ref_top_lower"].fingers == devices["ref_top_upper"].fingers == fingers
    assert (devices["ref_top_lower"].finger_w, devices["ref_top_lower"].l) == (data["sizes"]["top_lower"].finger_w,
                                                                                data["sizes"]["top_lower"].l)
    assert (devices["ref_top_upper"].g, devices["ref_top_upper"].d) == ("vbp", "rtc")
    assert [(devices[name].d, devices[name].g, devices[name].s) for name in ("ref_cascode_diode", "ref_diode")] == [
        ("rtc", "rtc", "rtd"), ("rtd", "rtd", "vss")]
    assert [(devices[name].d, devices[name].g, devices[name].s) for name in ("ref_cascode", "ref_mirror")] == [
        ("vbt", "rtc", "rtm"), ("rtm", "rtd", "vss")]
    assert not [name for name in devices if name.startswith(("track_", "start_"))]


def test_replica_multiplier_needs_its_devices():
    data = design.load()
    data["dac"] = dict(data["dac"], reference="replica_multiplier")
    with pytest.raises(design.DesignError, match="track_diode"):
        circuit.devices(data)


@pytest.mark.parametrize("reference", ["nokit", "", "TOP_COPY"])
def test_unknown_dac_reference_fails(reference):
    data = design.load()
    data["dac"] = dict(data["dac"], reference=reference)
    with pytest.raises(design.DesignError, match="dac reference"):
        circuit.devices(data)


# ------------------------------------------------------------------------------
# Compensation capacitors
# ------------------------------------------------------------------------------
def one_capacitor(**changes):
    entry = {"kind": '"cmim"', "w": "10.0", "l": "12.0", "reason": '"a plain test capacitor"'} | changes
    body = "\n".join(f"{key} = {value}" for key, value in entry.items() if value is not None)
    return one_device() + f"\n[capacitor.cm_comp]\n{body}\n"


def test_capacitor_loads_with_its_capacitance(tmp_path):
    capacitor = design.load(write(tmp_path, one_capacitor()))["capacitors"]["cm_comp"]
    assert (capacitor.kind, capacitor.w, capacitor.l) == ("cmim", 10.0, 12.0)
    # 120 um2 at 1.5 fF/um2 and 44 um of edge at 40 aF/um
    assert capacitor.farads == pytest.approx(180e-15 + 1.76e-15, rel=1e-12)


@pytest.mark.parametrize("change, message", [
    ({"kind": '"nokit"'}, "kind"),
    ({"w": "1.13"}, "least MIM side"),
    ({"l": "1.13"}, "least MIM side"),
    ({"w": '"10"'}, "w must be a number"),
    ({"l": None}, "missing l"),
    ({"reason": '"short"'}, "reason"),
    ({"value": "3"}, "unknown keys"),
    ({"w": "75.0", "l": "75.1"}, "MIM area"),
    ({"w": "1.14", "l": "1.14"}, "MIM area"),
])
def test_bad_capacitor_fails(tmp_path, change, message):
    with pytest.raises(design.DesignError, match=message):
        design.load(write(tmp_path, one_capacitor(**change)))


@pytest.mark.parametrize("w, l", [(1.14, 1.145), (75.0, 75.0)])
def test_least_and_largest_capacitor_pass(tmp_path, w, l):
    capacitor = design.load(write(tmp_path, one_capacitor(w=str(w), l=str(l))))["capacitors"]["cm_comp"]
    assert (capacitor.w, capacitor.l) == (w, l)


def test_miller_capacitors_run_from_each_output_to_cmfb():
    found = circuit.capacitors(design.load())
    assert [(capacitor.name, capacitor.plus, capacitor.minus) for capacitor in found] == [
        ("cm_comp_p", "outp", "cmfb"), ("cm_comp_n", "outn", "cmfb")]
    data = design.load()
    data["capacitors"] = {}
    assert circuit.capacitors(data) == []


def test_capacitance_matches_the_kit_model(tmp_path):
    """The design file's capacitance against ngspice's admittance of the kit's
    cap_cmim at 1 MHz, typical models."""
    capacitor = design.load()["capacitors"]["cm_comp"]
    library = measure.kit_models("tt")[1]
    deck = "\n".join([
        "* cap_cmim admittance", library, ".temp 27",
        "Vdrive plus 0 dc 0 ac 1",
        f"Xcap plus 0 cap_cmim w={capacitor.w:g}u l={capacitor.l:g}u",
        ".control", "ac lin 1 1meg 1meg", "let farads = imag(-i(vdrive)) / (2 * pi * 1e6)", "print farads",
        'echo "bench done"', ".endc", ".end", ""])
    log = measure.simulate(deck, tmp_path, "cap", 27.0)
    simulated = float(re.search(r"^farads = (\S+)", log, re.M)[1])
    assert capacitor.farads == pytest.approx(simulated, rel=0.005), (capacitor.farads, simulated)

