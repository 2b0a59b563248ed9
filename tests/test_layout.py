# ==============================================================================
# test_layout.py
# Floorplan, router and port labels of the amplifier layout
# ==============================================================================
import itertools
from dataclasses import replace

import klayout.db as db
import pytest

from haavo import circuit
from haavo.layout import amplifier, primitives, route

METALS = (route.METAL1, route.METAL2, route.METAL3, route.METAL4)
PORTS = ["a", "b", "y", "vdd", "vss"]


def small():
    return [
        circuit.Device("n1", "nmos", 1.0, 0.5, 2, "y", "a", "vss", "vss", "bias"),
        circuit.Device("n2", "nmos", 1.0, 0.5, 2, "m", "b", "vss", "vss", "bias"),
        circuit.Device("p1", "pmos", 1.0, 0.5, 1, "y", "m", "vdd", "vdd", "tail"),
        circuit.Device("p2", "pmos", 1.0, 0.5, 1, "m", "m", "vdd", "vdd", "tail"),
        circuit.Device("in_a", "pmos", 2.0, 1.0, 2, "y", "a", "t", "vdd", "input"),
        circuit.Device("in_b", "pmos", 2.0, 1.0, 2, "m", "b", "t", "vdd", "input"),
        circuit.Device("tail", "pmos", 2.0, 1.0, 2, "t", "y", "vdd", "vdd", "tail"),
    ]


def nets_touch(router, layer):
    """Pairs of different nets whose shapes on layer meet or overlap."""
    regions = {net: region.merged() for (found, net), region in router.shapes.items() if found == layer}
    return [(one, other) for one, other in itertools.combinations(sorted(regions), 2)
            if not (regions[one].sized(1) & regions[other]).is_empty()]


def labels(layout):
    top = layout.cell(amplifier.TOP)
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[shape.text.string] = (info.layer, info.datatype, shape.text.position())
    return found


def on_metal(layout, number, point):
    top = layout.cell(amplifier.TOP)
    metal = db.Region(top.begin_shapes_rec(layout.layer(number, 0)))
    return not metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty()


# ------------------------------------------------------------------------------
# Router on a synthetic case
# ------------------------------------------------------------------------------
def stripes(nets, low, high, start=0, pitch=500):
    return [route.Pin(net, db.Box(start + index * pitch, low, start + index * pitch + 200, high))
            for index, net in enumerate(nets) if net]


def test_tracks_of_different_nets_never_meet():
    lower = route.Row(stripes(["a", "b", "c", "a", "vss", "b", "c", "vdd"], -2000, 0), "vss", 2000, flipped=True)
    upper = route.Row(stripes(["c", "vss", "a", "b", "b", "a", "c", "e"], 0, 1000, start=250), "vss", 2000)
    third = route.Row(stripes(["e", "b", "a", "c", "vss", "c"], 0, 800, start=100), "vss", 800)
    router = route.Router([lower, upper, third], {"vss": -2500, "vdd": 6500}, -500, 6000)
    rail = db.Box(-500, 0, 6000, 400)
    router.place(lower, 0, rail)
    router.place(upper, 400, rail)
    second = db.Box(-500, 400 + 2000 + upper.channel, 6000, 800 + 2000 + upper.channel)
    router.place(third, second.top, second)
    router.finish({"vss": db.Box(-3000, -3000, -2000, 9000), "vdd": db.Box(6000 + 500, -3000, 7000, 9000)})

    for layer in METALS:
        assert nets_touch(router, layer) == []
    assert third.channel > 0
    assert set(router.trunks) == {"a", "b", "c", "e"}
    assert {net for layer, net in router.shapes if layer == route.METAL4} == {"a", "b", "c", "e", "vss", "vdd"}


def test_router_runs_out_of_columns():
    rows = [route.Row(stripes(["a", "b", "c"], 0, 2000), "vss", 2000) for _ in range(2)]
    with pytest.raises(route.RouteError, match="no free Metal4 column"):
        route.Router(rows, {"vss": -2000}, 0, 1200)


@pytest.mark.parametrize("gap, fails", [(209, True), (210, False)])
def test_pins_closer_than_metal2_space(gap, fails):
    pins = [route.Pin("a", db.Box(0, 0, 200, 1000)), route.Pin("b", db.Box(200 + gap, 0, 400 + gap, 1000))]
    row = route.Row(pins, "vss", 1000)
    if fails:
        with pytest.raises(route.RouteError, match="closer than 210 nm"):
            route.Router([row], {"vss": -2000}, 0, 2000)
    else:
        route.Router([row], {"vss": -2000}, 0, 2000)


@pytest.mark.parametrize("width, fails", [(195, True), (200, False)])
def test_narrow_pin(width, fails):
    row = route.Row([route.Pin("a", db.Box(0, 0, width, 1000))], "vss", 1000)
    if fails:
        with pytest.raises(route.RouteError, match="narrower"):
            route.Router([row], {"vss": -2000}, 0, 2000)
    else:
        route.Router([row], {"vss": -2000}, 0, 2000)


def test_pin_outside_its_row_fails():
    row = route.Row([route.Pin("a", db.Box(0, 0, 200, 1000))], "vss", 1000, flipped=True)
    with pytest.raises(route.RouteError, match="leaves its row"):
        route.Router([row], {"vss": -2000}, 0, 2000)


def test_rail_on_the_wrong_side_fails():
    row = route.Row([route.Pin("a", db.Box(0, 0, 200, 1000))], "vss", 1000)
    router = route.Router([row], {"vss": -2000}, 0, 2000)
    with pytest.raises(route.RouteError, match="beside its row"):
        router.place(row, 0, db.Box(0, 100, 2000, 500))


# ------------------------------------------------------------------------------
# Device list
# ------------------------------------------------------------------------------
def test_duplicated_instance_fails():
    with pytest.raises(amplifier.LayoutError, match="more than once: n1"):
        amplifier.draw(small() + [small()[0]], PORTS)


def test_unknown_net_fails():
    devices = small()
    devices[1] = replace(devices[1], d="mm")
    with pytest.raises(amplifier.LayoutError, match="unknown net mm: it reaches only n2.d"):
        amplifier.draw(devices, PORTS)


def test_single_use_port_is_known():
    devices = small()
    devices[1] = replace(devices[1], d="mm")
    amplifier.check(devices, PORTS + ["mm"])


def test_wrong_bulk_fails():
    devices = small()
    devices[2] = replace(devices[2], b="y")
    with pytest.raises(amplifier.LayoutError, match="bulk must be vdd"):
        amplifier.draw(devices, PORTS)


def test_unplaced_group_fails():
    devices = small()
    devices[0] = replace(devices[0], group="input")
    with pytest.raises(amplifier.LayoutError, match="no section places nmos devices of the group 'input'"):
        amplifier.draw(devices, PORTS)


@pytest.mark.parametrize("change, message", [({"g": "a b"}, "unusable net name 'a b'"), ({"g": ""}, "unusable net name ''"),
                                             ({"kind": "cmos"}, "neither nmos nor pmos"), ({"fingers": 0}, "with 0 fingers")])
def test_garbled_device_fails(change, message):
    devices = small()
    devices[0] = replace(devices[0], **change)
    with pytest.raises(amplifier.LayoutError, match=message):
        amplifier.check(devices, PORTS)


def test_port_without_device_fails():
    with pytest.raises(amplifier.LayoutError, match="reach no device: z"):
        amplifier.draw(small(), PORTS + ["z"])


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
def test_centroid_is_symmetric():
    classes = [[f"a{n}" for n in range(4)], [f"b{n}" for n in range(2)], ["c0"]]
    grid = amplifier.centroid(classes, 2, 4)
    assert sorted(slot for row in grid for slot in row if slot) == sorted(sum(classes, []))
    for units in classes[:2]:
        places = [(r, c) for r, row in enumerate(grid) for c, slot in enumerate(row) if slot in units]
        assert sum(c for _, c in places) / len(places) == 1.5
        assert sum(r for r, _ in places) / len(places) == 0.5


def test_input_pair_is_cross_quad():
    grid = amplifier.centroid([["a0", "a1"], ["b0", "b1"]], 2, 2)
    assert grid[0][0][0] == grid[1][1][0] != grid[0][1][0] == grid[1][0][0]


def test_centroid_with_too_few_slots_fails():
    with pytest.raises(amplifier.LayoutError, match="too few slots"):
        amplifier.centroid([["a0", "a1", "a2"]], 1, 2)


def test_small_block_has_labels_and_no_shorts():
    layout, router = amplifier.draw(small(), PORTS)
    for layer in METALS:
        assert nets_touch(router, layer) == []
    found = labels(layout)
    assert sorted(found) == sorted(PORTS)
    for port, (number, datatype, point) in found.items():
        assert datatype == route.LABEL
        assert on_metal(layout, number, point), port


def test_amplifier_labels_every_port_on_metal():
    devices = circuit.devices()
    layout, router = amplifier.draw(devices, circuit.PORTS)
    found = labels(layout)
    assert sorted(found) == sorted(circuit.PORTS)
    for port, (number, datatype, point) in found.items():
        assert datatype == route.LABEL and on_metal(layout, number, point), port
    for layer in METALS:
        assert nets_touch(router, layer) == []

    top = layout.cell(amplifier.TOP)
    names = [layout.cell(instance.cell_index).name for instance in top.each_inst()]
    assert sum(name.startswith(("nmos_", "pmos_")) for name in names) >= len(devices)
    assert sum("_ring_" in name for name in names) == 2


@pytest.mark.parametrize("width, height, fits", [(0.805, 0.8, False), (0.86, 0.8, False), (0.87, 0.8, True), (1.0, 0.6, False)])
def test_tap_diffusion_against_act_d(width, height, fits):
    """An ntap keeps 0.24 um inside its box, so 0.805 x 0.8 um leaves
    0.325 x 0.32 um = 0.104 um2 of diffusion, under Act.d."""
    area = primitives.tap_activ_area("ntap", width, height)
    assert area == pytest.approx((width - 0.48) * (height - 0.48))
    assert (area >= primitives.ACTIV_MIN_AREA) is fits


def test_amplifier_has_no_diffusion_under_act_d():
    layout, _ = amplifier.draw(circuit.devices(), circuit.PORTS, capacitors=circuit.capacitors())
    top = layout.cell(amplifier.TOP)
    diffusion = db.Region(top.begin_shapes_rec(layout.layer(1, 0))).merged()
    small = [polygon.bbox() for polygon in diffusion.each() if polygon.area() * 1e-6 < primitives.ACTIV_MIN_AREA]
    assert small == []


# ------------------------------------------------------------------------------
# MIM capacitors
# ------------------------------------------------------------------------------
def region_of(layout, layer):
    top = layout.cell(amplifier.TOP)
    return db.Region(top.begin_shapes_rec(layout.layer(*layer)))


def test_miller_capacitors_sit_on_their_trunks():
    capacitors = circuit.capacitors()
    layout, router = amplifier.draw(circuit.devices(), circuit.PORTS, capacitors=capacitors)
    mims = list(region_of(layout, primitives.MIM).each())
    drawn = [(round(capacitor.w * 1000), round(capacitor.l * 1000)) for capacitor in capacitors]
    assert sorted((mim.bbox().width(), mim.bbox().height()) for mim in mims) == sorted(drawn)
    block = layout.cell(amplifier.TOP).bbox()
    assert all(mim.bbox().inside(block) for mim in mims)

    # every Via4 on the cmfb trunk under the sheet, or on an output's under its island
    trunks = {net: router.shapes[route.METAL4, net].bbox() for net in ("cmfb", "outp", "outn")}
    sheet = max(region_of(layout, primitives.METAL5).merged().each(), key=lambda polygon: polygon.area()).bbox()
    on = {net: 0 for net in trunks}
    for via in region_of(layout, amplifier.VIA4).each():
        nets = [net for net, trunk in trunks.items() if via.bbox().inside(trunk)]
        assert len(nets) == 1, via
        on[nets[0]] += 1
        assert via.bbox().inside(sheet) == (nets[0] == "cmfb")
    assert on["cmfb"] >= 5 and on["outp"] == on["outn"] == 1

    # each top plate reaches one island of its own, away from the sheet
    plates = list(region_of(layout, primitives.TOPMET1).merged().each())
    assert len(plates) == 2
    for net in ("outp", "outn"):
        reached = [plate for plate in plates
                   if plate.bbox().contains(db.Point(trunks[net].center().x, plate.bbox().center().y))]
        assert reached
    for via in region_of(layout, primitives.TOPVIA1).each():
        assert not via.bbox().enlarged(1000, 1000).overlaps(sheet)


def test_three_capacitors_fail():
    capacitor = circuit.capacitors()[0]
    with pytest.raises(amplifier.LayoutError, match="one or two"):
        amplifier.draw(circuit.devices(), circuit.PORTS, capacitors=[capacitor] * 3)


def test_capacitors_on_two_bottom_nets_fail():
    first, second = circuit.capacitors()
    with pytest.raises(amplifier.LayoutError, match="one bottom-plate net"):
        amplifier.draw(circuit.devices(), circuit.PORTS, capacitors=[first, replace(second, minus="vbp")])


def test_capacitor_landing_outside_the_block_fails():
    """Two MIMs of 75 um stack past the top of the rows, where no trunk runs."""
    first, second = circuit.capacitors()
    with pytest.raises(amplifier.LayoutError, match="outside the block|does not reach|does not run under"):
        amplifier.draw(circuit.devices(), circuit.PORTS, capacitors=[replace(first, l=75.0), replace(second, l=75.0)])


def test_capacitor_on_a_net_without_trunk_fails():
    first, _ = circuit.capacitors()
    with pytest.raises(amplifier.LayoutError, match="no Metal4 trunk"):
        amplifier.draw(circuit.devices(), circuit.PORTS, capacitors=[replace(first, plus="vdd")])

