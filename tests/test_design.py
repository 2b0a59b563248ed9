# ==============================================================================
# test_design.py
# Design file reader, device list and netlist writer
# ==============================================================================
import re

import pytest

from haavo import circuit, design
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
    assert len(instances) == len(circuit.devices())
    assert not [line for line in instances if re.search(r"\bm\s*=", line)]
    assert all(re.search(r" sg13_lv_[np]mos w=\S+u l=\S+u ng=\d+$", line) for line in instances)


def test_missing_role_fails():
    data = design.load()
    del data["sizes"]["cross"]
    with pytest.raises(design.DesignError, match="cross"):
        circuit.devices(data)
