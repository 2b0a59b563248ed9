# ==============================================================================
# test_operating.py
# Netlist and operating-point reading: headers, instances and logs
# ==============================================================================
import pytest

from haavo import measure, operating
from haavo import design as design_file


@pytest.fixture(scope="module")
def design():
    return design_file.sized()


# ------------------------------------------------------------------------------
# Model headers
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("header, message", [
    ((".include /opt/pdk/nokit/models.lib",), "0 low-voltage MOS corners"),
    ((".lib /x/cornerMOSlv.lib mos_tt", ".lib /x/cornerMOSlv.lib mos_ss"), "2 low-voltage MOS corners"),
    ((".lib /x/cornerMOSlv.lib mos_sf",), "process sf has no tables"),
])
def test_header_without_one_known_process_fails(header, message):
    with pytest.raises(operating.OperatingError, match=message):
        operating.process_of(measure.Models(header, 27.0, 1.2))


def test_process_and_mismatch_of_a_header():
    assert operating.process_of(measure.Models((".lib /x/cornerMOSlv.lib mos_ss_mismatch",), 27.0, 1.2)) == ("ss", True)
    assert operating.process_of(measure.Models((".lib /x/cornerMOSlv.lib mos_ff",), 27.0, 1.2)) == ("ff", False)


# ------------------------------------------------------------------------------
# Extracted netlist and its operating point
# ------------------------------------------------------------------------------
# A netlist under test in the extractor's form: nets carry their design name
# before a double underscore, fingers are instances, and drain and source may
# be swapped. The model prints currents at the working drain in an NMOS sense.
EXTRACTED = """* two fingers of each lower load device and one dummy
.subckt amplifier inp inn outp outn vocm ibias trim[0] trim[1] trim[2] trim[3] trim[4] trim[5] vdd vss
X1 xp__a_1t0 cmfb__a_2t0 vss__l1 vss__l2 sg13_lv_nmos w=2u l=2u
X2 vss__l3 cmfb__a_2t1 xp__a_1t1 vss__l2 sg13_lv_nmos w=2u l=2u
X3 vdd__l1 vdd__l1 vdd__l1 vdd__l1 sg13_lv_pmos w=1u l=4u
.ends
"""
LOG = """xdut.xp__a_1t0 = 8.0e-02
xdut.xp__a_1t1 = 8.2e-02
xdut.cmfb__a_2t0 = 0.29
xdut.cmfb__a_2t1 = 0.29
xdut.vss__l1 = 0.0
xdut.vss__l2 = 0.0
xdut.vss__l3 = 0.0
@n.xdut.x1.nsg13_lv_nmos[ide] = 5.0e-07
@n.xdut.x1.nsg13_lv_nmos[ise] = -5.0e-07
@n.xdut.x2.nsg13_lv_nmos[ide] = 6.0e-07
@n.xdut.x2.nsg13_lv_nmos[ise] = -6.0e-07
"""


@pytest.fixture
def extracted(tmp_path):
    path = tmp_path / "extracted.spice"
    path.write_text(EXTRACTED)
    return path


def test_extracted_fingers_are_summed_and_turned(design, extracted):
    found = operating.instances(extracted)
    assert [instance.name for instance in found] == ["x1", "x2", "x3"]
    reading = operating.parse_op(LOG, found, design, operating.port_nodes(extracted))
    current, voltages = reading.elements[operating._key("nmos", "xp", "cmfb", "vss", "vss")]
    assert current == pytest.approx(1.1e-6)
    assert voltages == pytest.approx({"d": 0.081, "g": 0.29, "s": 0.0, "b": 0.0})
    assert len(reading.elements) == 1


def test_op_lines_print_both_terminals(extracted):
    lines = operating.op_lines(operating.instances(extracted))
    assert lines[0] == "print @n.xdut.x1.nsg13_lv_nmos[ide] @n.xdut.x1.nsg13_lv_nmos[ise]"


@pytest.mark.parametrize("change, message", [
    (("= 6.0e-07", "= six"), "not a number"),
    (("@n.xdut.x2.nsg13_lv_nmos[ise] = -6.0e-07\n", ""), "lacks @n.xdut.x2"),
    (("xdut.vss__l3 = 0.0\n", ""), "lacks xdut.vss__l3"),
    (("xdut.vss__l1 = 0.0\n", "xdut.vss__l1 = 0.0\nxdut.vss__l1 = 0.0\n"), "twice"),
])
def test_garbled_operating_point_fails(design, extracted, change, message):
    with pytest.raises(operating.OperatingError, match=message.replace("[", "\\[").replace("@", "@")):
        operating.parse_op(LOG.replace(*change), operating.instances(extracted), design,
                           operating.port_nodes(extracted))


def test_instance_of_no_design_device_fails(design, tmp_path):
    path = tmp_path / "stray.spice"
    path.write_text(EXTRACTED.replace("X3 vdd__l1 vdd__l1 vdd__l1", "X3 vdd__l1 outp__a vdd__l1"))
    with pytest.raises(operating.OperatingError, match="instance x3 joins vdd outp vdd vdd"):
        operating.parse_op(LOG, operating.instances(path), design, operating.port_nodes(path))


def test_mim_capacitor_is_passed_over(tmp_path):
    path = tmp_path / "mim.spice"
    path.write_text(EXTRACTED.replace(".ends", "X73 outn__label3xt3 cmfb__a_2t0 cap_cmim l=21u w=21u\n.ends"))
    assert [instance.name for instance in operating.instances(path)] == ["x1", "x2", "x3"]


@pytest.mark.parametrize("line", ["X9 outp cmfb cap_rfcmim l=21u w=21u", "X9 outp cmfb vss cap_cmim l=21u w=21u",
                                  "X9 outp cmfb rppd w=1u l=2u"])
def test_instance_that_is_no_transistor_fails(tmp_path, line):
    path = tmp_path / "stray.spice"
    path.write_text(EXTRACTED.replace(".ends", f"{line}\n.ends"))
    with pytest.raises(operating.OperatingError, match="instance X9"):
        operating.instances(path)


def test_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(EXTRACTED.replace("subckt amplifier", "subckt other"))
    with pytest.raises(operating.OperatingError, match="no subcircuit amplifier"):
        operating.instances(path)
