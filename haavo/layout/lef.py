# ==============================================================================
# lef.py
# LEF abstract of the amplifier, read from its layout
# ==============================================================================
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from haavo import BUILD

LEF = BUILD / "lef" / "amplifier.lef"
LABEL = 25

# ------------------------------------------------------------------------------
# Metal layers (kit LEF name, GDS number)
# ------------------------------------------------------------------------------
METALS = {
    "Metal1":    8,
    "Metal2":    10,
    "Metal3":    30,
    "Metal4":    50,
    "Metal5":    67,
    "TopMetal1": 126,
    "TopMetal2": 134,
}
# No pin lies on these, and routing over the devices on them is unwanted,
# so the whole block is obstructed there.
BLOCKED = ("Metal1", "Metal2")

# ------------------------------------------------------------------------------
# Pins (direction, use)
# ------------------------------------------------------------------------------
ANALOG_IN = ("INPUT", "ANALOG")
PINS = {
    "inp":   ANALOG_IN,
    "inn":   ANALOG_IN,
    "outp":  ("OUTPUT", "ANALOG"),
    "outn":  ("OUTPUT", "ANALOG"),
    "vocm":  ANALOG_IN,
    "ibias": ANALOG_IN,
    "vdd":   ("INOUT", "POWER"),
    "vss":   ("INOUT", "GROUND"),
}
TRIM = ("INPUT", "SIGNAL")


class LefError(ValueError):
    pass


@dataclass
class Abstract:
    name: str
    box: db.Box
    pins: dict = field(default_factory=dict)        # port: (layer, boxes)
    obstructions: dict = field(default_factory=dict)  # layer: boxes


# ------------------------------------------------------------------------------
# Reading the layout
# ------------------------------------------------------------------------------
def rectangles(region):
    boxes = []
    for polygon in region.merged().each():
        for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not part.is_box():
                raise LefError(f"a shape at {part.bbox()} is not made of rectangles")
            boxes.append(part.bbox())
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def labels(layout, top):
    """Port labels on the metal text layers, as name: [(layer, point)]."""
    found = {}
    names = {number: name for name, number in METALS.items()}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != LABEL:
            continue
        if info.layer not in names:
            raise LefError(f"a label layer {info.layer}/{info.datatype} is no metal's")
        for shape in top.begin_shapes_rec(index):
            if shape.shape().is_text():
                text = shape.shape().text.transformed(shape.trans())
                found.setdefault(text.string, []).append((names[info.layer], text.position()))
    return found


def abstract(layout, ports, name="amplifier"):
    """The block's size, each port's pin (the merged metal under its label)
    and the obstructions: every other shape on each metal layer."""
    top = layout.cell(name)
    if top is None:
        raise LefError(f"the layout has no cell {name}")
    box = top.bbox()
    if box.empty() or (box.left, box.bottom) != (0, 0):
        raise LefError(f"the block must have its lower-left corner at the origin, not at {box.p1}")
    unknown = sorted(set(ports) - set(PINS) - {port for port in ports if port.startswith("trim[")})
    if unknown:
        raise LefError(f"no direction for the ports {', '.join(unknown)}")

    found = labels(layout, top)
    strays = sorted(set(found) - set(ports))
    if strays:
        raise LefError(f"labels of no port: {', '.join(strays)}")
    metal = {layer: db.Region(top.begin_shapes_rec(layout.layer(number, 0))).merged()
             for layer, number in METALS.items()}

    result = Abstract(name, box)
    for port in ports:
        if port not in found:
            raise LefError(f"the pin {port} is missing from the layout")
        if len(found[port]) != 1:
            raise LefError(f"the pin {port} has {len(found[port])} labels")
        layer, point = found[port][0]
        under = metal[layer].interacting(db.Region(db.Box(point, point).enlarged(1)))
        if under.is_empty():
            raise LefError(f"the pin {port} is labelled on {layer}, which has no shape under the label")
        result.pins[port] = (layer, rectangles(under))

    for layer, region in metal.items():
        if region.is_empty():
            continue
        if layer in BLOCKED:
            result.obstructions[layer] = [box]
            continue
        pins = db.Region([shape for pin_layer, boxes in result.pins.values() if pin_layer == layer for shape in boxes])
        rest = region - pins
        if not rest.is_empty():
            result.obstructions[layer] = rectangles(rest)
    return result


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------
def _um(value, dbu):
    return f"{value * dbu:.3f}".rstrip("0").rstrip(".")


def _rect(box, dbu):
    return "RECT " + " ".join(_um(value, dbu) for value in (box.left, box.bottom, box.right, box.top)) + " ;"


def text(block, dbu=0.001, source="haavo/layout/lef.py"):
    width, height = _um(block.box.width(), dbu), _um(block.box.height(), dbu)
    lines = [
        "# " + "=" * 78,
        f"# {block.name}.lef",
        f"# Generated by {source} from the layout",
        "# " + "=" * 78,
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {block.name}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {block.name} 0 0 ;",
        f"  SIZE {width} BY {height} ;",
        "  SYMMETRY X Y ;",
    ]
    for port, (layer, boxes) in block.pins.items():
        direction, use = PINS.get(port, TRIM)
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT",
                  f"      LAYER {layer} ;"]
        lines += [f"        {_rect(box, dbu)}" for box in boxes]
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    for layer, boxes in block.obstructions.items():
        lines.append(f"    LAYER {layer} ;")
        lines += [f"      {_rect(box, dbu)}" for box in boxes]
    lines += ["  END", f"END {block.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write(layout_path, ports, path=LEF, name="amplifier"):
    layout = db.Layout()
    layout.read(str(layout_path))
    block = abstract(layout, ports, name)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(block, layout.dbu))
    return path
