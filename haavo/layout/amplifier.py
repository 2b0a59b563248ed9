# ==============================================================================
# amplifier.py
# Floorplan and wiring of the amplifier layout
# ==============================================================================
import math
import re
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from haavo import BUILD
from haavo.layout import route

LAYOUT = BUILD / "layout" / "amplifier.gds"
TOP = "amplifier"
DBU = 0.001
NWELL = (31, 0)
RAILS = {"nmos": "vss", "pmos": "vdd"}
TAPS = {"nmos": "ptap", "pmos": "ntap"}
TERMINALS = ("d", "g", "s")

# ------------------------------------------------------------------------------
# Floorplan constants in um
# ------------------------------------------------------------------------------
# A flipped row keeps ROW_GAP (Mn.b) from a row below it and abuts a ring
# side. Between PMOS rows the gap is filled with pSD to avoid pSD.b.
TAP_HEIGHT  = 0.8
RING_WIDTH  = 0.8
ROW_GAP     = 0.21
WIDTH_RANGE = 3.0
ASPECT      = 3.0
STRAP_WIDTH = 1.0
STRAP_GAP   = 0.4

# Sections from the bottom up: (kind, groups, style). A matched section is
# arranged about the axis, and a ringed one also gets a guard ring. A section
# placed beside is split about the axis into the sides of an earlier row when
# one has room, and packed devices fill what is left beside the cores.
SECTIONS = (
    ("nmos", ("bias", "cm", "logic"), "packed"),
    ("nmos", ("load",), "matched"),
    ("pmos", ("input",), "ringed"),
    ("pmos", ("cross",), "beside"),
    ("pmos", ("dac",), "ringed"),
    ("pmos", ("top",), "matched"),
    ("pmos", ("dac_switch", "logic", "tail", "bias", "cm"), "packed"),
)
MIN_ROWS = {"input": 2}


class LayoutError(ValueError):
    pass


def um(value):
    return int(round(value / DBU / 5)) * 5


# ------------------------------------------------------------------------------
# Device list
# ------------------------------------------------------------------------------
def check(devices, ports):
    """Refuses a device list that the floorplan cannot draw as the netlist says."""
    names = Counter(device.name for device in devices)
    repeated = sorted(name for name, count in names.items() if count > 1)
    if repeated:
        raise LayoutError(f"instance names used more than once: {', '.join(repeated)}")
    placed = {(kind, group) for kind, groups, _ in SECTIONS for group in groups}
    uses = defaultdict(list)
    for device in devices:
        if device.kind not in RAILS:
            raise LayoutError(f"{device.name}: kind {device.kind!r} is neither nmos nor pmos")
        if (device.kind, device.group) not in placed:
            raise LayoutError(f"{device.name}: no section places {device.kind} devices of the group {device.group!r}")
        if device.b != RAILS[device.kind]:
            raise LayoutError(f"{device.name}: a {device.kind} bulk must be {RAILS[device.kind]}, not {device.b}")
        if device.fingers < 1 or device.finger_w <= 0 or device.l <= 0:
            raise LayoutError(f"{device.name}: size {device.finger_w} x {device.l} with {device.fingers} fingers")
        for terminal in TERMINALS:
            net = getattr(device, terminal)
            if not isinstance(net, str) or not re.fullmatch(r"[\w\[\]]+", net):
                raise LayoutError(f"{device.name}: terminal {terminal} has the unusable net name {net!r}")
            uses[net].append(f"{device.name}.{terminal}")
    for net, found in sorted(uses.items()):
        if len(found) == 1 and net not in ports:
            raise LayoutError(f"unknown net {net}: it reaches only {found[0]} and is no port")
    missing = [port for port in ports if port not in uses and port not in RAILS.values()]
    if missing:
        raise LayoutError(f"ports that reach no device: {', '.join(missing)}")


# ------------------------------------------------------------------------------
# Rows of items
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Size:
    kind: str
    finger_w: float
    l: float
    fingers: int


@dataclass
class Item:
    name: str
    size: Size
    nets: dict
    mirror: bool = False
    dummy: bool = False


@dataclass
class Band:
    """A row's items: a core centred on the axis, and packed devices beside it."""

    kind: str
    items: list
    left: list = field(default_factory=list)
    right: list = field(default_factory=list)
    reserve: int = 0

    @property
    def nets(self):
        return {net for item in self.left + self.items + self.right for net in item.nets.values()} - {RAILS[self.kind]}


def size_of(device):
    return Size(device.kind, device.finger_w, device.l, device.fingers)


def item_of(device, mirror=False):
    return Item(device.name, size_of(device), {terminal: getattr(device, terminal) for terminal in TERMINALS}, mirror)


def dummy(name, size, kind):
    return Item(name, size, dict.fromkeys(TERMINALS, RAILS[kind]), dummy=True)


def centroid(classes, rows, columns):
    """Slots of a rows x columns grid for units of each class, with every
    class symmetric about the grid's centre. classes is a list of unit lists,
    and an empty slot holds None."""
    grid = [[None] * columns for _ in range(rows)]
    left = [list(units) for units in classes]
    middle = ((rows - 1) / 2, (columns - 1) / 2)
    pairs = sorted({tuple(sorted([(r, c), (rows - 1 - r, columns - 1 - c)])) for r in range(rows) for c in range(columns)},
                   key=lambda pair: ((pair[0][0] - middle[0]) ** 2 + (pair[0][1] - middle[1]) ** 2, pair))
    for first, second in pairs:
        if first == second:
            odd = [units for units in left if len(units) % 2]
            if odd:
                grid[first[0]][first[1]] = odd[0].pop()
            continue
        full = [index for index, units in enumerate(left) if len(units) >= 2]
        if full:
            index = max(full, key=lambda index: (len(left[index]) / len(classes[index]), -index))
            grid[first[0]][first[1]] = left[index].pop(0)
            grid[second[0]][second[1]] = left[index].pop(0)
            continue
        singles = [units for units in left if units]
        for slot, units in zip((first, second), singles):
            grid[slot[0]][slot[1]] = units.pop(0)
    if any(left):
        raise LayoutError("a centroid grid has too few slots")
    return grid


class Floorplan:
    def __init__(self, primitives, devices, layout, anchors=None):
        self.primitives = primitives
        self.layout = layout
        self.anchors = anchors or {}
        self.cells, self.boxes = {}, {}
        self.spacing = um(primitives.MOS_SPACING_UM)
        self.devices = devices
        self.target = self.best_width()

    def best_width(self):
        """The row width of least estimated block area, tried in 1 um steps
        from the widest device (in its ring) to WIDTH_RANGE times that. The
        area is weighed up by the amount that the aspect ratio exceeds ASPECT."""
        widest = max(self.width(size_of(device)) for device in self.devices) + 2 * um(RING_WIDTH)
        total = sum(self.width(size_of(device)) for device in self.devices)
        found = {}
        for target in range(widest, max(widest, min(total, int(WIDTH_RANGE * widest))) + 1, 1000):
            self.target = target
            plan = self.plan()
            width = plan.straps["vdd"][1] - plan.straps["vss"][0]
            found[target] = plan.area * max(1, max(width, plan.height) / min(width, plan.height) / ASPECT)
        return min(found, key=lambda target: (found[target], target))

    def mos(self, size):
        if size not in self.cells:
            name = f"{size.kind}_w{size.finger_w:g}_l{size.l:g}_f{size.fingers}".replace(".", "p")
            self.cells[size] = self.primitives.draw_mos(self.layout, size.kind, size.finger_w, size.l, size.fingers, name=name)
            self.boxes[size] = self.cells[size].box
        return self.cells[size]

    def width(self, size):
        return (self.boxes.get(size) or self.mos(size).box).width()

    def height(self, size):
        return (self.boxes.get(size) or self.mos(size).box).height()

    def span(self, items):
        return sum(self.width(item.size) for item in items) + self.spacing * max(len(items) - 1, 0)

    # packed groups
    def packed(self, kind, devices, holes):
        """First fit by decreasing height: into a hole beside the core of a
        row at least as tall (while its tracks still fit over it), else into
        rows of the section's own. A row keeps the list order."""
        order = {device.name: index for index, device in enumerate(devices)}
        rows = []
        for device in sorted(devices, key=lambda device: (-self.height(size_of(device)), order[device.name])):
            item = item_of(device)
            if any(self.fill(band, item) for band in holes if band.kind == kind):
                continue
            for row in rows:
                if self.span(row + [item]) <= self.target:
                    row.append(item)
                    break
            else:
                rows.append([item])
        return [Band(kind, sorted(row, key=lambda item: order[item.name])) for row in rows]

    def fill(self, band, item):
        height = max(self.height(one.size) for one in band.items)
        if self.height(item.size) > height or len(band.nets | set(item.nets.values())) > route.capacity(height):
            return False
        side = min((band.left, band.right), key=self.span)
        if band.reserve + self.span(side + [item]) + self.spacing > self.target // 2:
            return False
        if side is band.left:
            side.insert(0, item)
        else:
            side.append(item)
        return True

    def beside(self, bands, holes):
        """Places each band's halves left and right of an empty hole's core,
        keeping their mirror symmetry. Returns the bands that found no hole."""
        left = []
        for band in bands:
            half = len(band.items) // 2
            sides = band.items[:half], band.items[half:]
            height = max(self.height(item.size) for item in band.items)
            for hole in holes:
                tall = max(self.height(item.size) for item in hole.items)
                nets = hole.nets | band.nets
                if (hole.kind == band.kind and not hole.left and not hole.right and height <= tall
                        and len(nets) <= route.capacity(tall)
                        and hole.reserve + max(map(self.span, sides)) + self.spacing <= self.target // 2):
                    hole.left, hole.right = list(sides[0]), list(sides[1])
                    break
            else:
                left.append(band)
        return left

    # matched groups
    def matched(self, kind, group, devices):
        classes = defaultdict(list)
        for device in devices:
            classes[size_of(device), device.d, device.g, device.s].append(device)
        ordered = sorted(classes.values(), key=lambda units: (-len(units), -self.width(size_of(units[0])), units[0].name))
        minimum = MIN_ROWS.get(group, 1)
        if minimum == 1 and self.span([item_of(device) for device in devices]) <= self.target:
            return self.grid(kind, group, ordered, 1, len(devices))

        bands = []
        sizes = defaultdict(list)
        for units in ordered:
            sizes[size_of(units[0])].append(units)
        for size, same in sizes.items():
            count = sum(len(units) for units in same)
            edge = self.width(Size(kind, size.finger_w, size.l, 1)) + self.spacing
            fit = max(1, (self.target - 2 * edge + self.spacing) // (self.width(size) + self.spacing))
            rows = max(minimum if count >= 2 * minimum else 1, math.ceil(count / fit))
            bands += self.grid(kind, group, same, rows, math.ceil(count / rows))
        return bands

    def grid(self, kind, group, classes, rows, columns):
        bands = []
        unit = size_of(classes[0][0])
        for r, line in enumerate(centroid(classes, rows, columns)):
            sizes = [size_of(device) for device in line if device is not None] or [unit]
            items = []
            for c, device in enumerate(line):
                mirror = 2 * c + 1 > columns
                if device is None:
                    items.append(dummy(f"dummy_{group}_{r}_{c}", sizes[0], kind))
                else:
                    items.append(item_of(device, mirror))
            ends = [Size(kind, sizes[0].finger_w, sizes[0].l, 1), Size(kind, sizes[-1].finger_w, sizes[-1].l, 1)]
            items = [dummy(f"dummy_{group}_{r}_left", ends[0], kind), *items, dummy(f"dummy_{group}_{r}_right", ends[1], kind)]
            bands.append(Band(kind, items))
        return bands

    def sections(self):
        found = []
        for kind, groups, style in SECTIONS:
            bands = []
            if style != "packed":
                for group in groups:
                    chosen = [device for device in self.devices if device.kind == kind and device.group == group]
                    if chosen:
                        bands += self.matched(kind, group, chosen)
            for band in bands:
                band.reserve = self.span(band.items) - self.span(band.items) // 2 // 5 * 5
            if style == "ringed" and bands:
                ring = max(band.reserve for band in bands) + um(RING_WIDTH)
                for band in bands:
                    band.reserve = ring
            found.append((kind, groups, style, bands))

        # groups beside earlier cores
        holes = []
        for kind, groups, style, bands in found:
            if style == "beside":
                bands[:] = self.beside(bands, holes)
            holes += [band for band in bands if style != "packed"]

        # Packed devices stay out of the rings, so away from the input pair.
        holes = [band for kind, groups, style, bands in found if style in ("matched", "beside") for band in bands]
        for kind, groups, style, bands in found:
            if style == "packed":
                bands += self.packed(kind, [device for device in self.devices if device.kind == kind and device.group in groups], holes)
        return [(kind, style, bands) for kind, _, style, bands in found if bands]

    # rows and their height
    def row(self, band, flipped):
        """The band's placements, its core centred on x = 0, and its router
        row. A flipped row hangs below its rail, so y runs from -height to 0."""
        core = self.span(band.items) // 2 // 5 * 5
        starts = (-band.reserve - self.spacing - self.span(band.left), -core, band.reserve + self.spacing)
        placed, pins = [], []
        for x, items in zip(starts, (band.left, band.items, band.right)):
            for item in items:
                mos = self.mos(item.size)
                box = mos.box
                turn = {(False, False): db.Trans.R0, (True, False): db.Trans.M90,
                        (False, True): db.Trans.M0, (True, True): db.Trans.R180}[item.mirror, flipped]
                trans = db.Trans(turn, x + box.right if item.mirror else x - box.left, box.bottom if flipped else -box.bottom)
                placed.append((mos, trans))
                pins += [route.Pin(item.nets[terminal], trans * mos.pins[terminal]) for terminal in TERMINALS]
                x += box.width() + self.spacing
        height = max(self.height(item.size) for item in band.left + band.items + band.right)
        return placed, route.Row(pins, RAILS[band.kind], height, flipped)

    def plan(self):
        return Plan(self, self.sections())


class Plan:
    """Rows, block edges and router of one row width. Rows are taken in
    pairs that share a tap, the lower one flipped."""

    def __init__(self, floorplan, sections):
        self.primitives = floorplan.primitives
        runs = []
        for kind, style, bands in sections:
            if runs and style != "ringed" and runs[-1][:2] == (kind, "open"):
                runs[-1][2].extend(bands)
            else:
                runs.append((kind, "ringed" if style == "ringed" else "open", list(bands)))

        self.sections = []
        self.dummies = [item for _, _, bands in runs for band in bands
                        for item in band.left + band.items + band.right if item.dummy]
        widest = 0
        for kind, style, bands in runs:
            rows = [floorplan.row(band, index % 2 == 0 and index + 1 < len(bands)) for index, band in enumerate(bands)]
            ring = bands[0].reserve if style == "ringed" else 0
            self.sections.append((kind, ring, rows))
            for placed, _ in rows:
                boxes = [trans * mos.box for mos, trans in placed]
                widest = max(widest, ring, -min(box.left for box in boxes), max(box.right for box in boxes))
        half = widest // 5 * 5 + 5
        self.left, self.right = -half, half

        gap, strap = um(STRAP_GAP), um(STRAP_WIDTH)
        self.straps = {"vss": (self.left - gap - strap, self.left - gap), "vdd": (self.right + gap, self.right + gap + strap)}
        supplies = {net: (low + high) // 2 // 5 * 5 for net, (low, high) in self.straps.items()}
        everything = [row for _, _, rows in self.sections for _, row in rows]
        self.router = route.Router(everything, supplies, self.left, self.right, floorplan.anchors)
        self.height = list(self.walk())[-1][1]
        self.area = (self.straps["vdd"][1] - self.straps["vss"][0]) * self.height

    def walk(self):
        """Yields, from the bottom up, ("tap", kind, pieces, y), ("row",
        placed, row, anchor, tap index), ("gap", kind, spans, bottom, top),
        ("ring", kind, inner box, top side), ("well", kind, bottom, top) and
        last ("top", y). A ringed run's taps are cut where the ring's sides
        cross them, and a gap's spans are the x extents of the devices that
        face it."""
        tap, width = um(TAP_HEIGHT), um(RING_WIDTH)
        y, taps, previous, facing = 0, 0, None, None
        for number, (kind, ring, rows) in enumerate(self.sections):
            if previous is not None and previous != kind:
                y += um(self.primitives.WELL_SPACING_UM)
                # the gap still follows a row of the other well, but its pSD stays off that row
                facing = [] if facing is not None else None
            start = y
            following = self.sections[number + 1] if number + 1 < len(self.sections) else None
            # Stacked rings of one well share a side, so the lower one stays open.
            shared = bool(ring) and following is not None and following[0] == kind and following[1] >= ring
            pieces = [(self.left, self.right)]
            if ring:
                y += width
                facing = None
                pieces = [(self.left, -ring), (-ring + width, ring - width), (ring, self.right)]
                # a piece beside the ring too short for a contact or for Act.d is left out
                pieces = [(low, high) for low, high in pieces
                          if high - low >= um(self.primitives.TAP_MIN_UM[TAPS[kind]])
                          and self.primitives.tap_activ_area(TAPS[kind], (high - low) * DBU, TAP_HEIGHT)
                          >= self.primitives.ACTIV_MIN_AREA]

            index = 0
            while index < len(rows):
                placed, row = rows[index]
                if row.flipped:
                    if facing is not None:
                        spans = [((trans * mos.box).left, (trans * mos.box).right) for mos, trans in facing + placed]
                        yield "gap", kind, spans, y, y + um(ROW_GAP)
                        y += um(ROW_GAP)
                    y += row.channel + row.height
                    yield "tap", kind, pieces, y
                    yield "row", placed, row, y, taps
                    y += tap
                    placed, row = rows[index + 1]
                    index += 1
                else:
                    yield "tap", kind, pieces, y
                    y += tap
                yield "row", placed, row, y, taps
                y += row.height + row.channel
                facing = placed
                taps += 1
                index += 1

            if ring:
                yield "ring", kind, db.Box(-ring + width, start + width, ring - width, y), not shared
                if not shared:
                    y += width
                facing = None
            yield "well", kind, start, y
            previous = kind
        yield "top", y


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
def _plan(devices, primitives, capacitors):
    if primitives is None:
        from haavo.layout import primitives
    layout = db.Layout()
    layout.dbu = DBU
    # the MIM column is centred on x = 0, so the trunks of its plates are kept there
    anchors = {net: 0 for capacitor in capacitors for net in (capacitor.plus, capacitor.minus)}
    return layout, primitives, Floorplan(primitives, devices, layout, anchors).plan()


def draw(devices, ports, primitives=None, capacitors=()):
    """The amplifier's layout and its router, from a device list and the MIM
    capacitors drawn over it."""
    check(devices, ports)
    layout, primitives, plan = _plan(devices, primitives, capacitors)
    top = layout.create_cell(TOP)

    taps, rails, wells = {}, {}, []
    for event in plan.walk():
        if event[0] == "tap":
            _, kind, pieces, y = event
            metal = [place_tap(layout, top, primitives, taps, kind, piece, y) for piece in pieces]
            rails[len(rails)] = db.Box(plan.left, metal[0].bottom, plan.right, metal[0].top)
        elif event[0] == "row":
            _, placed, row, anchor, rail = event
            for mos, trans in placed:
                top.insert(db.CellInstArray(mos.cell.cell_index(), db.Trans(0, anchor) * trans))
            plan.router.place(row, anchor, rails[rail])
        elif event[0] == "ring":
            _, kind, inner_box, top_side = event
            ring = primitives.draw_guard_ring(layout, TAPS[kind], inner_box, RING_WIDTH, top_side)
            top.insert(db.CellInstArray(ring.cell_index(), db.Trans()))
        elif event[0] == "gap" and event[1] == "pmos":
            _, _, spans, bottom, upper = event
            implant = top.shapes(layout.layer(*primitives.PSD))
            for low, high in spans:
                implant.insert(db.Box(low, bottom, high, upper))
        elif event[0] == "well" and event[1] == "pmos":
            wells.append(db.Box(plan.left, event[2], plan.right, event[3]))
        elif event[0] == "top":
            height = event[1]

    # wells
    top.shapes(layout.layer(*NWELL)).insert(db.Region(wells).merged())

    # supplies and trunks
    straps = {net: db.Box(low, 0, high, height) for net, (low, high) in plan.straps.items()}
    plan.router.finish(straps)
    plan.router.draw(layout, top)
    if capacitors:
        place_capacitors(layout, top, primitives, plan.router, capacitors, height)

    # port labels
    for port in ports:
        layer, point = plan.router.label_point(port)
        top.shapes(layout.layer(layer[0], route.LABEL)).insert(db.Text(port, point.x, point.y))
    return layout, plan.router


def dummies(devices, primitives=None, capacitors=()):
    """The dummy devices that the floorplan draws, each with every terminal
    on its rail, as netlist devices of the group dummy."""
    from haavo.circuit import Device

    _, _, plan = _plan(devices, primitives, capacitors)
    return [Device(item.name, item.size.kind, item.size.finger_w, item.size.l, item.size.fingers,
                   *[RAILS[item.size.kind]] * 4, "dummy") for item in plan.dummies]


def place_tap(layout, top, primitives, taps, kind, span, y):
    width = span[1] - span[0]
    key = kind, width
    if key not in taps:
        taps[key] = primitives.draw_tap(layout, TAPS[kind], width * DBU, TAP_HEIGHT)
    cell, metal = taps[key]
    frame = cell.bbox()
    trans = db.Trans(span[0] - frame.left, y - frame.bottom)
    top.insert(db.CellInstArray(cell.cell_index(), trans))
    return trans * metal


# ------------------------------------------------------------------------------
# MIM capacitors over the rows
# ------------------------------------------------------------------------------
VIA4         = (66, 0)
VIA4_SIZE    = 190    # V4.a
VIA4_PITCH   = 2000
ISLAND       = 1000   # Metal5 landing of a top plate
ISLAND_GAP   = 1000   # Metal5 space to the bottom plate, past Mn.f
PLATE_GAP    = 3000   # between MIMs, so the TopMetal1 plates keep TM1.b
STRAP        = 1640   # TM1.a
STRAP_ENDCAP = 420    # TV1.d
TRUNK_MARGIN = 500


def place_capacitors(layout, top, primitives, router, capacitors, height):
    """A column of MIMs on one bottom-plate net, centred on x = 0 over the
    rows. The bottom plates merge into one Metal5 sheet, tied by Via4s to the
    Metal4 trunk of that net where it runs under the sheet. The first MIM's
    top plate drops by a TopMetal1 strap to a Metal5 island below the sheet,
    and the last one's rises to an island above it; each island takes a Via4
    onto the Metal4 trunk of its top-plate net."""
    if len(capacitors) > 2 or len({capacitor.minus for capacitor in capacitors}) != 1:
        raise LayoutError("the MIM column holds one or two capacitors on one bottom-plate net")
    minus = capacitors[0].minus
    trunks = {}
    for net in {minus, *(capacitor.plus for capacitor in capacitors)}:
        if net not in router.trunks:
            raise LayoutError(f"the net {net} of a MIM has no Metal4 trunk")
        trunks[net] = router.shapes[route.METAL4, net].bbox()

    cells = [primitives.draw_mim(layout, capacitor.w, capacitor.l) for capacitor in capacitors]
    # the sheet starts above the first landing and on the bottom-plate trunk
    first = trunks[capacitors[0].plus]
    y = max(first.bottom + TRUNK_MARGIN + ISLAND // 2 + ISLAND_GAP, trunks[minus].bottom) + primitives.MIM_METAL5
    sheets, placed = [], []
    for capacitor, mim in zip(capacitors, cells):
        x = -(mim.mim.width() // 2) // 5 * 5
        trans = db.Trans(x, y)
        top.insert(db.CellInstArray(mim.cell.cell_index(), trans))
        placed.append((capacitor, trans * mim.top))
        sheets.append(trans * mim.bottom)
        y += mim.mim.height() + PLATE_GAP
    sheet = db.Box(min(box.left for box in sheets), sheets[0].bottom, max(box.right for box in sheets), sheets[-1].top)
    top.shapes(layout.layer(*primitives.METAL5)).insert(sheet)

    # bottom plate onto its trunk
    trunk = trunks[minus]
    if not (sheet.left + TRUNK_MARGIN <= trunk.center().x <= sheet.right - TRUNK_MARGIN
            and trunk.bottom <= sheet.bottom and trunk.top >= sheet.top):
        raise LayoutError(f"the Metal4 trunk of {minus} does not run under the MIM column")
    for via_y in range(sheet.bottom + ISLAND, sheet.top - ISLAND + 1, VIA4_PITCH):
        _square(top, layout, VIA4, trunk.center().x, via_y // 5 * 5, VIA4_SIZE)

    # top plates onto their trunks
    ends = [(placed[0], -1)] + ([(placed[-1], 1)] if len(placed) > 1 else [])
    for (capacitor, plate), sense in ends:
        trunk = trunks[capacitor.plus]
        x = trunk.center().x
        if not plate.left + STRAP // 2 <= x <= plate.right - STRAP // 2:
            raise LayoutError(f"the Metal4 trunk of {capacitor.plus} does not run under its MIM")
        edge = sheet.bottom if sense < 0 else sheet.top
        island_y = (edge + sense * (ISLAND_GAP + ISLAND // 2)) // 5 * 5
        if not trunk.bottom + TRUNK_MARGIN <= island_y <= trunk.top - TRUNK_MARGIN:
            raise LayoutError(f"the Metal4 trunk of {capacitor.plus} does not reach its MIM's landing")
        if not (0 <= island_y - ISLAND and island_y + ISLAND <= height):
            raise LayoutError("a MIM landing falls outside the block")
        _square(top, layout, primitives.METAL5, x, island_y, ISLAND)
        _square(top, layout, VIA4, x, island_y, VIA4_SIZE)
        _square(top, layout, primitives.TOPVIA1, x, island_y, primitives.MIM_VIA)
        reach = primitives.MIM_VIA // 2 + STRAP_ENDCAP
        low, high = (island_y - reach, plate.bottom) if sense < 0 else (plate.top, island_y + reach)
        top.shapes(layout.layer(*primitives.TOPMET1)).insert(db.Box(x - STRAP // 2, low, x + STRAP // 2, high))


def _square(top, layout, layer, x, y, size):
    half = size // 2
    top.shapes(layout.layer(*layer)).insert(db.Box(x - half, y - half, x - half + size, y - half + size))


def build(path=LAYOUT):
    from haavo import circuit

    layout, _ = draw(circuit.devices(), circuit.PORTS, capacitors=circuit.capacitors())
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_libname = "generated by haavo/layout/amplifier.py"
    finish(layout)
    layout.write(str(path), options)
    return path


def finish(layout):
    """Drops the device cells that the floorplan drew but placed nowhere,
    and moves the block's lower-left corner to the origin, where its LEF
    and a placer expect it."""
    top = layout.cell(TOP)
    for cell in list(layout.top_cells()):
        if cell.cell_index() != top.cell_index():
            layout.delete_cell_rec(cell.cell_index())
    box = top.bbox()
    top.transform(db.Trans(-box.left, -box.bottom))
