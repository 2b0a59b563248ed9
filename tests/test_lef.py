# ==============================================================================
# test_lef.py
# LEF abstract of the amplifier and of small drawn blocks
# ==============================================================================
import klayout.db as db
import pytest

from haavo import BUILD, circuit
from haavo.layout import amplifier, lef

METAL3 = (30, 0)
METAL4 = (50, 0)


def block(labels, origin=(0, 0)):
    """A Metal3 bar of 1 x 0.2 um and a Metal4 bar of 2 x 0.4 um above it,
    with labels given as (name, layer, x, y) in nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("amplifier")
    x, y = origin
    top.shapes(layout.layer(*METAL3)).insert(db.Box(x, y, x + 1000, y + 200))
    top.shapes(layout.layer(*METAL4)).insert(db.Box(x, y + 1000, x + 2000, y + 1400))
    for name, layer, label_x, label_y in labels:
        top.shapes(layout.layer(layer, lef.LABEL)).insert(db.Text(name, x + label_x, y + label_y))
    return layout


GOOD = [("inp", 30, 500, 100), ("vdd", 50, 1000, 1200)]


# ------------------------------------------------------------------------------
# Small blocks
# ------------------------------------------------------------------------------
def test_pins_and_obstructions_of_a_small_block():
    written = lef.text(lef.abstract(block(GOOD), ["inp", "vdd"]))
    assert "  SIZE 2 BY 1.4 ;" in written
    assert "PIN inp\n    DIRECTION INPUT ;\n    USE ANALOG ;\n    PORT\n      LAYER Metal3 ;\n        RECT 0 0 1 0.2 ;" in written
    assert "PIN vdd\n    DIRECTION INOUT ;\n    USE POWER ;\n    PORT\n      LAYER Metal4 ;\n        RECT 0 1 2 1.4 ;" in written
    assert "  OBS\n  END" in written


def test_metal_of_no_pin_is_obstructed():
    result = lef.abstract(block(GOOD[:1]), ["inp"])
    assert result.obstructions == {"Metal4": [db.Box(0, 1000, 2000, 1400)]}


def test_a_pin_missing_from_the_layout_fails():
    with pytest.raises(lef.LefError, match="pin vdd is missing"):
        lef.abstract(block(GOOD[:1]), ["inp", "vdd"])


def test_a_pin_on_the_wrong_layer_fails():
    with pytest.raises(lef.LefError, match="inp is labelled on Metal4"):
        lef.abstract(block([("inp", 50, 500, 100), GOOD[1]]), ["inp", "vdd"])


def test_a_label_of_no_port_fails():
    with pytest.raises(lef.LefError, match="labels of no port: outp"):
        lef.abstract(block(GOOD + [("outp", 30, 200, 100)]), ["inp", "vdd"])


def test_a_pin_with_two_labels_fails():
    with pytest.raises(lef.LefError, match="inp has 2 labels"):
        lef.abstract(block(GOOD + [("inp", 30, 200, 100)]), ["inp", "vdd"])


def test_a_block_away_from_the_origin_fails():
    with pytest.raises(lef.LefError, match="lower-left corner"):
        lef.abstract(block(GOOD, origin=(-500, 0)), ["inp", "vdd"])


def test_a_port_of_no_direction_fails():
    with pytest.raises(lef.LefError, match="no direction for the ports clk"):
        lef.abstract(block(GOOD), ["inp", "vdd", "clk"])


# ------------------------------------------------------------------------------
# The amplifier
# ------------------------------------------------------------------------------
def test_the_amplifier_has_one_top_cell_at_the_origin():
    layout = db.Layout()
    layout.read(str(amplifier.LAYOUT))
    assert [cell.name for cell in layout.top_cells()] == [amplifier.TOP]
    box = layout.cell(amplifier.TOP).bbox()
    assert (box.left, box.bottom) == (0, 0)


def test_the_amplifier_lef_holds_every_port(tmp_path):
    path = lef.write(amplifier.LAYOUT, circuit.PORTS, tmp_path / "amplifier.lef")
    written = path.read_text()
    assert [line.split()[1] for line in written.splitlines() if line.startswith("  PIN ")] == circuit.PORTS
    assert "    LAYER Metal1 ;\n      RECT 0 0 " in written
    assert written == (BUILD / "lef" / "amplifier.lef").read_text()
