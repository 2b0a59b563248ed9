# ==============================================================================
# test_xschem.py
# Xschem views against the design and the SPICE netlist
# ==============================================================================
from dataclasses import replace

import pytest

from haavo import circuit
from haavo.views import spice, xschem


# ------------------------------------------------------------------------------
# Committed views
# ------------------------------------------------------------------------------
def test_committed_schematic_is_current():
    assert (xschem.FOLDER / "amplifier.sch").read_text() == xschem.schematic(), \
        "xschem/amplifier.sch is stale, run python3 -m haavo.views.xschem"


def test_committed_symbol_is_current():
    assert (xschem.FOLDER / "amplifier.sym").read_text() == xschem.symbol(), \
        "xschem/amplifier.sym is stale, run python3 -m haavo.views.xschem"


# ------------------------------------------------------------------------------
# Xschem netlist
# ------------------------------------------------------------------------------
def test_xschem_netlist_matches_spice_netlist(tmp_path):
    text = xschem.netlist(tmp_path)
    assert xschem.parse(text).ports == circuit.PORTS
    assert xschem.compare(text, spice.netlist()) == []


def test_missing_xschem_fails(tmp_path):
    with pytest.raises(xschem.XschemError, match="not on PATH"):
        xschem.netlist(tmp_path, program="xschem-not-installed")


def test_netlist_not_written_fails(tmp_path):
    with pytest.raises(xschem.XschemError, match="wrote no"):
        xschem.netlist(tmp_path, program="true")


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------
def test_compare_finds_changed_length():
    devices = circuit.devices()
    changed = [replace(devices[0], l=devices[0].l + 0.1), *devices[1:]]
    differences = xschem.compare(spice.netlist(changed), spice.netlist(devices))
    assert len(differences) == 1 and differences[0].startswith(f"X{devices[0].name}: l="), differences


def test_compare_finds_swapped_nodes():
    devices = circuit.devices()
    index = next(index for index, device in enumerate(devices) if device.d != device.s)
    changed = devices.copy()
    changed[index] = replace(devices[index], d=devices[index].s, s=devices[index].d)
    differences = xschem.compare(spice.netlist(changed), spice.netlist(devices))
    assert len(differences) == 1 and differences[0].startswith(f"X{devices[index].name}: nodes"), differences


# ------------------------------------------------------------------------------
# Symbol pins
# ------------------------------------------------------------------------------
@pytest.fixture
def committed():
    return (xschem.FOLDER / "amplifier.sym").read_text()


def pin_line(lines, port):
    """Index of a port's pin box, which its stub and label follow."""
    return next(index for index, line in enumerate(lines) if line.startswith("B 5 ") and f"{{name={port} " in line)


def swapped(text, first, second):
    lines = text.split("\n")
    one, two = pin_line(lines, first), pin_line(lines, second)
    lines[one:one + 3], lines[two:two + 3] = lines[two:two + 3], lines[one:one + 3]
    return "\n".join(lines)


def without(text, port):
    lines = text.split("\n")
    start = pin_line(lines, port)
    del lines[start:start + 3]
    return "\n".join(lines)


def test_committed_symbol_pins_follow_the_ports(committed):
    assert xschem.symbol_pins(committed) == circuit.PORTS
    xschem.check_symbol(committed)


def test_swapped_pins_fail(committed):
    text = swapped(committed, "trim[0]", "trim[5]")
    assert sorted(xschem.symbol_pins(text)) == sorted(circuit.PORTS)
    with pytest.raises(xschem.XschemError, match=r"pins run .* trim\[5\] .* trim\[0\] vdd"):
        xschem.check_symbol(text)


def test_missing_pin_fails(committed):
    with pytest.raises(xschem.XschemError, match="lacks ibias$"):
        xschem.check_symbol(without(committed, "ibias"))


def test_renamed_pin_fails(committed):
    with pytest.raises(xschem.XschemError, match="lacks vss and has sub"):
        xschem.check_symbol(committed.replace("{name=vss ", "{name=sub "))


def test_pin_twice_fails(committed):
    with pytest.raises(xschem.XschemError, match="inn more than once"):
        xschem.check_symbol(committed.replace("{name=inp ", "{name=inn "))


def test_garbled_symbol_fails(committed):
    boxes_removed = "\n".join(line for line in committed.split("\n") if not line.startswith("B 5 "))
    for text in (boxes_removed, "not a symbol\n"):
        with pytest.raises(xschem.XschemError, match="no pins"):
            xschem.check_symbol(text)


def test_unnamed_pin_fails(committed):
    with pytest.raises(xschem.XschemError, match="no name"):
        xschem.check_symbol(committed.replace("{name=inp dir=in}", "{dir=in}"))


def test_pin_numbers_fail(committed):
    with pytest.raises(xschem.XschemError, match="sim_pinnumber"):
        xschem.check_symbol(committed.replace("dir=inout}", "dir=inout sim_pinnumber=1}"))


def test_format_without_pinlist_fails(committed):
    with pytest.raises(xschem.XschemError, match="no @pinlist"):
        xschem.check_symbol(committed.replace("@pinlist", "@@inp @@inn"))
