# ==============================================================================
# test_primitives.py
# Device primitives against the kit's PCells and DRC deck
# ==============================================================================
import math
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter, defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import pytest

from haavo.layout import primitives
from haavo import design
from haavo.layout.primitives import MODELS, draw_guard_ring, draw_mim, draw_mos, draw_tap

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)

# kind, finger_w, l and fingers, where the last two get contact regions widened to 0.3 um
SIZES = [
    ("nmos", 1.0, 0.5, 2),
    ("nmos", 2.0, 1.0, 4),
    ("pmos", 1.0, 0.5, 2),
    ("pmos", 2.0, 1.0, 4),
    ("nmos", 0.2, 0.13, 3),
    ("pmos", 0.2, 0.13, 3),
]
NARROW = [(0.15, 0.13, 1), (0.3, 0.13, 1), (0.5, 0.13, 5)]
LONE = {"lone_nmos": "LU.b", "lone_pmos": "LU.a"}
MIM_LEAST = (1.14, 1.145)
COMPENSATION = design.load()["capacitors"]["cm_comp"]
MIM_SIZE = (COMPENSATION.w, COMPENSATION.l)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def new_layout():
    layout = db.Layout()
    layout.dbu = primitives.DBU
    return layout


def place(top, cell, x, y):
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))


def run(command, folder):
    result = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    return result


# ------------------------------------------------------------------------------
# Extracted netlist
# ------------------------------------------------------------------------------
@dataclass
class Device:
    source: str
    gate: str
    drain: str
    model: str
    w: float
    l: float
    area_s: float
    area_d: float


def value(text):
    number = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    assert number, f"unreadable value {text!r}"
    return float(number.group(1)) * SCALE.get(number.group(2), 1.0)


def read_netlist(path):
    circuits, name = {}, None
    for line in re.sub(r"\n\+", " ", path.read_text()).splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].upper() == ".SUBCKT":
            name = words[1]
            circuits[name] = []
        elif words[0].upper() == ".ENDS":
            name = None
        elif name and words[0].upper().startswith("M"):
            # The kit's writer keeps KLayout's terminal order, S G D B, where SPICE has D G S B.
            source, gate, drain, _, model = words[1:6]
            given = dict(word.split("=", 1) for word in words[6:])
            circuits[name].append(Device(source, gate, drain, model, value(given["W"]) * 1e6, value(given["L"]) * 1e6,
                                         value(given["AS"]) * 1e12, value(given["AD"]) * 1e12))
    return circuits


def areas_by_net(devices):
    area = Counter()
    for device in devices:
        area[device.source] += device.area_s
        area[device.drain] += device.area_d
    return area


def kit_sides(devices):
    """Source and drain areas of a PCell whose diffusions are not joined.

    The diffusions form a chain through the fingers, and every second one is a
    source, counted from an end. With an odd finger count the two ends differ,
    but the chain is mirror-symmetric in area, so either end gives the same sums.
    """
    links = defaultdict(list)
    for device in devices:
        links[device.source].append(device.drain)
        links[device.drain].append(device.source)
    ends = [net for net, neighbours in links.items() if len(neighbours) == 1]
    assert len(ends) == 2, f"the PCell's diffusions do not form a chain: {dict(links)}"
    chain = [ends[0]]
    while len(chain) < len(links):
        chain.append(next(net for net in links[chain[-1]] if net not in chain))
    area = areas_by_net(devices)
    return sum(area[net] for net in chain[0::2]), sum(area[net] for net in chain[1::2])


# ------------------------------------------------------------------------------
# Fixtures
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """Our cells and the kit's PCells of the same sizes, extracted by the kit's LVS deck in one run."""
    assert (KIT / "tech" / "lvs" / "run_lvs.py").is_file(), f"no kit LVS deck under {KIT}"
    for folder in ("python", "python/pycell4klayout-api/source/python"):
        if str(KIT / folder) not in sys.path:
            sys.path.append(str(KIT / folder))
    import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

    folder = tmp_path_factory.mktemp("extract")
    layout = new_layout()
    layout.technology_name = "sg13g2"
    top = layout.create_cell("TOP")
    label = layout.layer(primitives.METAL2[0], 25)
    for index, (kind, finger_w, l, fingers) in enumerate(SIZES):
        ours = draw_mos(layout, kind, finger_w, l, fingers, name=f"ours_{index}")
        for terminal, stripe in ours.pins.items():
            ours.cell.shapes(label).insert(db.Text(terminal, stripe.center().x, stripe.center().y))
        variant = layout.create_cell(kind, "SG13_dev", {"w": f"{finger_w * fingers:g}u", "l": f"{l:g}u", "ng": str(fingers)})
        assert variant is not None, f"the kit's {kind} PCell did not load"
        kit = layout.create_cell(f"kit_{index}")
        kit.copy_tree(variant)
        place(top, ours.cell, index * 30000, 0)
        place(top, kit, index * 30000, 30000)
    layout.cleanup()
    gds = folder / "compare.gds"
    layout.write(str(gds))

    result = run([PYTHON, KIT / "tech" / "lvs" / "run_lvs.py", f"--layout={gds}", "--topcell=TOP", f"--run_dir={folder / 'lvs'}",
                  "--net_only", "--no_simplify", "--run_mode=deep"], folder)
    netlists = list((folder / "lvs").glob("*.cir"))
    assert result.returncode == 0 and len(netlists) == 1, f"the kit's LVS extraction failed, see {folder / 'run.log'}"
    return read_netlist(netlists[0])


@pytest.fixture(scope="module")
def markers(tmp_path_factory):
    """Every primitive drawn in legal neighbourhoods, two lone devices, and the kit's DRC markers per cell."""
    assert (KIT / "tech" / "drc" / "run_drc.py").is_file(), f"no kit DRC deck under {KIT}"
    folder = tmp_path_factory.mktemp("drc")
    layout = new_layout()
    top = layout.create_cell("TOP")
    spacing = round(primitives.MOS_SPACING_UM / primitives.DBU)
    well_gap = round(primitives.WELL_SPACING_UM / primitives.DBU)

    # one row per well: a tap, then every size abutted, between tap strips
    y = 0
    for kind, tap in (("nmos", "ptap"), ("pmos", "ntap")):
        cells = [draw_mos(layout, kind, *size[1:]) for size in SIZES if size[0] == kind]
        cells += [draw_mos(layout, kind, *size) for size in NARROW]
        height = max(mos.box.height() for mos in cells)
        x = 0
        for cell in [draw_tap(layout, tap, 1.0, height * primitives.DBU).cell] + [mos.cell for mos in cells]:
            place(top, cell, x, y)
            x += cell.bbox().width() + spacing
        strip = draw_tap(layout, tap, (x - spacing) * primitives.DBU, primitives.TAP_MIN_UM[tap]).cell
        place(top, strip, 0, y - strip.bbox().height())
        place(top, strip, 0, y + height)
        y += height + 10000

    # both wells in one row
    x = 0
    for cell, gap in ((draw_tap(layout, "ptap", 1.0, 2.0).cell, 0), (draw_mos(layout, "nmos", 1.0, 0.5, 2).cell, spacing),
                      (draw_mos(layout, "pmos", 1.0, 0.5, 2).cell, well_gap), (draw_tap(layout, "ntap", 1.0, 2.0).cell, spacing),
                      (draw_tap(layout, "ptap", 1.0, 2.0).cell, well_gap)):
        x += gap
        place(top, cell, x, y)
        x += cell.bbox().width()
    y += 10000

    # guard rings around abutted pairs
    for offset, (kind, tap) in enumerate((("nmos", "ptap"), ("pmos", "ntap"))):
        left = draw_mos(layout, kind, 1.0, 0.5, 2)
        right = draw_mos(layout, kind, 2.0, 1.0, 4)
        x = offset * 20000
        place(top, left.cell, x, y)
        place(top, right.cell, x + left.box.width() + spacing, y)
        inner = db.Box(x, y, x + left.box.width() + spacing + right.box.width(), y + max(left.box.height(), right.box.height()))
        place(top, draw_guard_ring(layout, tap, inner, primitives.TAP_MIN_UM[tap]), 0, 0)
    y += 10000

    # MIM capacitors, the least one and the design's
    for x, (w, l) in ((0, MIM_LEAST), (10000, MIM_SIZE)):
        place(top, draw_mim(layout, w, l).cell, x, y)
    y += 30000

    # lone devices, far beyond the 20 um latch-up reach of every tap
    for index, name in enumerate(LONE):
        place(top, draw_mos(layout, name.split("_")[1], 1.0, 0.5, 2, name=name).cell, index * 50000, y + 50000)

    # Density rules are for a whole chip and fail on any small cell, so they are left out.
    gds = folder / "primitives.gds"
    layout.write(str(gds))
    # One process and one thread. KLayout crashed now and then (exit 11, in a
    # worker thread of the extra rules' deep-mode run) with the kit's default
    # of a thread a core, and the kit's parallel mode then merged the reports
    # that were left, which lost LU.a on a clean-clone CI run. One thread took
    # 38 s on one core, against 68 s with eight threads on two cores.
    result = run([PYTHON, KIT / "tech" / "drc" / "run_drc.py", f"--path={gds}", "--topcell=TOP",
                  f"--run_dir={folder / 'drc'}", "--no_density", "--mp=1", "--density_thr=1"], folder)
    log = result.stdout + result.stderr
    assert "exception" not in log.lower() and "Traceback" not in log, \
        f"a run of the kit's DRC deck failed, see {folder / 'run.log'}"
    reports = list((folder / "drc").glob("*_full.lyrdb"))
    assert len(reports) == 1, f"the kit's DRC deck wrote no report, see {folder / 'run.log'}"
    found = defaultdict(set)
    for item in ElementTree.parse(reports[0]).getroot().iter("item"):
        found[item.findtext("cell").split("$VAR")[0]].add(item.findtext("category").strip("'"))
    return found


# ------------------------------------------------------------------------------
# Comparison with the kit's PCell
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("index", range(len(SIZES)), ids=["_".join(map(str, size)) for size in SIZES])
def test_extraction_matches_pcell(extracted, index):
    kind, finger_w, l, fingers = SIZES[index]
    ours, kit = extracted[f"ours_{index}"], extracted[f"kit_{index}"]

    # W, L and fingers exactly, to the nm
    for devices in (ours, kit):
        assert len(devices) == fingers
        assert {device.model for device in devices} == {MODELS[kind]}
        assert {round(device.w * 1000) for device in devices} == {round(finger_w * 1000)}
        assert {round(device.l * 1000) for device in devices} == {round(l * 1000)}

    # our fingers are joined to the labelled stripes
    assert {device.gate for device in ours} == {"g"}
    assert all({device.source, device.drain} == {"s", "d"} for device in ours)

    # Both cells space the gates from one contact column by Cnt.f (Cnt.c + Gat.d when narrow), so every
    # diffusion has the PCell's size. The PCell leaves its diffusions unjoined and is summed along the chain.
    source, drain = kit_sides(kit)
    area = areas_by_net(ours)
    assert area["s"] == pytest.approx(source, rel=0.01)
    assert area["d"] == pytest.approx(drain, rel=0.01)
    assert set(area) == {"s", "d"}

    # by hand for fingers of 0.3 um or more, with end diffusions 0.34 um long (Cnt.c + Cnt.a + Cnt.f) and inner ones 0.38 um
    if finger_w >= 0.3:
        lengths = [0.34] + [0.38] * (fingers - 1) + [0.34]
        assert area["s"] == pytest.approx(finger_w * sum(lengths[0::2]), rel=0.01)
        assert area["d"] == pytest.approx(finger_w * sum(lengths[1::2]), rel=0.01)


# ------------------------------------------------------------------------------
# DRC
# ------------------------------------------------------------------------------
def test_primitives_pass_drc(markers):
    assert set(markers) <= set(LONE), {cell: rules for cell, rules in markers.items() if cell not in LONE}


@pytest.mark.parametrize("name", LONE)
def test_lone_device_trips_only_latchup(markers, name):
    assert markers[name] == {LONE[name]}


# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------
def shapes_of(cell, layer):
    return [shape.bbox() for shape in cell.shapes(cell.layout().layer(*layer)).each()]


@pytest.mark.parametrize("size", SIZES + [("pmos", *size) for size in NARROW])
def test_stripes_and_box(size):
    layout = new_layout()
    mos = draw_mos(layout, *size)
    assert mos.box == mos.cell.bbox()
    stripes = [mos.pins[terminal] for terminal in ("g", "s", "d")]
    assert sorted(shapes_of(mos.cell, primitives.METAL2), key=lambda box: box.left) == stripes
    for stripe in stripes:
        assert stripe.width() >= 200 and (stripe.bottom, stripe.top) == (mos.box.bottom, mos.box.top)
    assert all(right.left - left.right >= 210 for left, right in zip(stripes, stripes[1:]))
    assert min(stripes[0].left, mos.box.right - stripes[-1].right) >= 105

    # one via per stripe
    vias = shapes_of(mos.cell, primitives.VIA1)
    assert len(vias) == 3 and all(sum(stripe.contains(via.center()) for via in vias) == 1 for stripe in stripes)

    # every shape on the 5 nm grid
    for layer in (primitives.ACTIV, primitives.GATPOLY, primitives.CONT, primitives.METAL1, primitives.NWELL, primitives.PSD):
        for box in shapes_of(mos.cell, layer):
            assert all(coordinate % 5 == 0 for coordinate in (box.left, box.bottom, box.right, box.top))
    if size[0] == "pmos":
        assert shapes_of(mos.cell, primitives.NWELL) == [mos.box] == shapes_of(mos.cell, primitives.PSD)


def test_tap_metal_inside_box():
    layout = new_layout()
    for kind in primitives.TAP_KINDS:
        cell, metal = draw_tap(layout, kind, primitives.TAP_MIN_UM[kind], 2.0)
        assert cell.bbox() == db.Box(0, 0, round(primitives.TAP_MIN_UM[kind] * 1000), 2000)
        assert cell.bbox().enlarged(-round(primitives.TAP_EDGE[kind]), -round(primitives.TAP_EDGE[kind])) == metal


def test_guard_ring_surrounds_box():
    inner = db.Box(-1000, 500, 3000, 2500)
    layout = new_layout()
    cell = draw_guard_ring(layout, "ptap", inner, 0.6)
    assert cell.bbox() == inner.enlarged(600, 600)
    band = db.Region(inner.enlarged(600, 600)) - db.Region(inner)
    implant = db.Region(cell.begin_shapes_rec(layout.layer(*primitives.PSD)))
    activ = db.Region(cell.begin_shapes_rec(layout.layer(*primitives.ACTIV))).merged()
    assert (implant ^ band).is_empty()
    assert activ.count() == 1 and next(activ.each()).holes() == 1
    assert (activ - band).is_empty()


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("arguments", [
    ("nokit", 1.0, 0.5, 2),
    ("nmos", 1.0, 0.5, 0),
    ("nmos", 1.0, 0.5, -1),
    ("nmos", 1.0, 0.5, 2.0),
    ("nmos", 1.0, 0.5, True),
    ("pmos", -1.0, 0.5, 2),
    ("pmos", 0.145, 0.5, 2),
    ("pmos", 1.0025, 0.5, 2),
    ("pmos", math.nan, 0.5, 2),
    ("pmos", "1u", 0.5, 2),
    ("nmos", 1.0, 0.125, 2),
    ("nmos", 1.0, -0.5, 2),
])
def test_garbled_mos_fails(arguments):
    with pytest.raises(ValueError):
        draw_mos(new_layout(), *arguments)


def test_limits_are_accepted():
    mos = draw_mos(new_layout(), "nmos", 0.15, 0.13, 1)
    assert (mos.finger_w, mos.l, mos.fingers) == (0.15, 0.13, 1)


def test_wrong_layout_or_name_fails():
    coarse = db.Layout()
    coarse.dbu = 0.005
    with pytest.raises(ValueError, match="dbu"):
        draw_mos(coarse, "nmos", 1.0, 0.5, 2)
    layout = new_layout()
    draw_mos(layout, "nmos", 1.0, 0.5, 2, name="m1")
    with pytest.raises(ValueError, match="already"):
        draw_mos(layout, "nmos", 1.0, 0.5, 2, name="m1")


@pytest.mark.parametrize("kind, width, height", [
    ("nokit", 1.0, 1.0),
    ("ptap", primitives.TAP_MIN_UM["ptap"] - 0.005, 1.0),
    ("ntap", 1.0, primitives.TAP_MIN_UM["ntap"] - 0.005),
    ("ntap", -1.0, 1.0),
])
def test_garbled_tap_fails(kind, width, height):
    with pytest.raises(ValueError):
        draw_tap(new_layout(), kind, width, height)


@pytest.mark.parametrize("kind, inner, width", [
    ("nokit", db.Box(0, 0, 1000, 1000), 1.0),
    ("ntap", db.Box(0, 0, 1000, 1000), primitives.TAP_MIN_UM["ntap"] - 0.005),
    ("ptap", db.Box(), 1.0),
    ("ptap", db.DBox(0, 0, 1, 1), 1.0),
    ("ptap", db.Box(0, 0, 1002, 1000), 1.0),
])
def test_garbled_guard_ring_fails(kind, inner, width):
    with pytest.raises(ValueError):
        draw_guard_ring(new_layout(), kind, inner, width)


# ------------------------------------------------------------------------------
# MIM capacitor
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("size", [MIM_LEAST, MIM_SIZE, (21.0, 3.0)])
def test_mim_plates_and_vias(size):
    layout = new_layout()
    mim = draw_mim(layout, *size)
    assert (mim.mim.width(), mim.mim.height()) == tuple(round(value / primitives.DBU) for value in size)
    assert shapes_of(mim.cell, primitives.MIM) == [mim.mim]
    assert shapes_of(mim.cell, primitives.METAL5) == [mim.bottom]
    assert shapes_of(mim.cell, primitives.TOPMET1) == [mim.top]

    # MIM.c, and the top plate between the MIM and the bottom plate's edge
    assert mim.bottom == mim.mim.enlarged(600, 600)
    assert mim.mim.enlarged(1, 1).inside(mim.top) and mim.top.inside(mim.bottom)
    assert mim.top.width() >= 1640

    # Vmim at the kit's size and pitch, MIM.d from every edge
    vias = shapes_of(mim.cell, primitives.VMIM)
    assert vias and all(via.width() == via.height() == 420 for via in vias)
    assert all(via.enlarged(360, 360).inside(mim.mim) for via in vias)
    xs, ys = sorted({via.left for via in vias}), sorted({via.bottom for via in vias})
    assert len(vias) == len(xs) * len(ys)
    assert all(second - first == 1260 for first, second in zip(xs, xs[1:]))
    assert all(second - first == 1260 for first, second in zip(ys, ys[1:]))

    # no room for one more via in either direction
    assert mim.mim.width() - (xs[-1] - xs[0] + 420) < 2 * 360 + 1260
    assert mim.mim.height() - (ys[-1] - ys[0] + 420) < 2 * 360 + 1260


@pytest.mark.parametrize("w, l", [(1.135, 2.0), (2.0, 1.135), (1.14, 1.14), (1.0, 1.0), (21.0, 21.002), ("21", 21.0),
                                  (75.0, 75.005)])
def test_garbled_mim_fails(w, l):
    with pytest.raises(ValueError):
        draw_mim(new_layout(), w, l)

