# ==============================================================================
# route.py
# Track router over rows of device primitives
# ==============================================================================
import statistics
from collections import defaultdict
from dataclasses import dataclass, field

import klayout.db as db

from haavo.layout.primitives import METAL1, METAL2, VIA1  # noqa: F401

# ------------------------------------------------------------------------------
# Layers above the primitives (GDS number, datatype)
# ------------------------------------------------------------------------------
VIA2   = (29, 0)
METAL3 = (30, 0)
VIA3   = (49, 0)
METAL4 = (50, 0)
LABEL  = 25

# ------------------------------------------------------------------------------
# Wire rules in nm (V1.a, Vn.a, Mn.b, Mn.c1, Mn.d)
# ------------------------------------------------------------------------------
VIA          = 190
ENDCAP       = 50
REACH        = VIA // 2 + ENDCAP
PIN_WIDTH    = 200
SPACE        = 210
TRACK        = 220
TRACK_PITCH  = 440
TRACK_SPACE  = 240
TRUNK        = 260
TRUNK_PITCH  = 520
PAD          = 400
OVERHANG     = 200
SHORTEST     = 1000
GRID         = 5


class RouteError(ValueError):
    pass


@dataclass(frozen=True)
class Pin:
    net: str
    box: db.Box


@dataclass
class Row:
    """One row of devices beside its rail. Pin boxes are Metal2 stripes, with
    y measured from the rail side of the devices: 0 to height in a row above
    its rail, -height to 0 in a flipped one below it. height is that of the
    tallest device."""

    pins: list
    rail: str
    height: int
    flipped: bool = False
    tracks: dict = field(default_factory=dict)
    spans: dict = field(default_factory=dict)
    count: int = 0
    anchor: int = 0
    rail_box: db.Box = None

    @property
    def channel(self):
        """Height needed beyond the devices when their own height holds too few tracks."""
        if not self.count:
            return 0
        return max(0, 2 * REACH + (self.count - 1) * TRACK_PITCH - self.height)

    def track_y(self, net):
        offset = REACH + self.tracks[net] * TRACK_PITCH
        return self.anchor - offset if self.flipped else self.anchor + offset

    @property
    def signals(self):
        return [pin for pin in self.pins if pin.net != self.rail]


def capacity(height):
    """Tracks that fit over a row of this height."""
    return max(0, (height - 2 * REACH) // TRACK_PITCH + 1)


def _box(x, y, half_width, half_height):
    return db.Box(x - half_width, y - half_height, x + half_width, y + half_height)


def check_row(row):
    for pin in row.pins:
        if not pin.net or any(character.isspace() for character in pin.net):
            raise RouteError(f"a pin at {pin.box} has no usable net name ({pin.net!r})")
        if pin.box.width() < PIN_WIDTH:
            raise RouteError(f"the pin of {pin.net} at {pin.box} is narrower than {PIN_WIDTH} nm")
        low, high = (-row.height, 0) if row.flipped else (0, row.height)
        if pin.box.bottom < low or pin.box.top > high:
            raise RouteError(f"the pin of {pin.net} at {pin.box} leaves its row of height {row.height} nm")
    ordered = sorted(row.pins, key=lambda pin: pin.box.left)
    for left, right in zip(ordered, ordered[1:]):
        if right.box.left < left.box.right + SPACE:
            raise RouteError(f"the pins of {left.net} and {right.net} at {right.box} are closer than {SPACE} nm")


# ------------------------------------------------------------------------------
# Router
# ------------------------------------------------------------------------------
class Router:
    """Each pin reaches either its row's rail (Via1) or a Metal3 track of
    its net laid over the row (Via2), its stripe lengthened when the track
    lies beyond it. Nets found in several rows are joined by Metal4 trunks,
    and supplies by Metal4 straps at the x given in supplies."""

    def __init__(self, rows, supplies, left, right, anchors=None):
        for row in rows:
            check_row(row)
        self.rows = rows
        self.supplies = supplies
        self.anchors = anchors or {}
        self.shapes = defaultdict(db.Region)
        self.trunks = self._trunks(left, right)
        for row in rows:
            self._assign(row)

    def add(self, layer, net, box):
        self.shapes[layer, net].insert(box)

    def via(self, layer, net, x, y):
        self.add(layer, net, _box(x, y, VIA // 2, VIA // 2))

    # planning
    def _trunks(self, left, right):
        """One Metal4 column for each net found in more than one row, the
        nearest free one to the middle of its pins, or to the x that anchors
        gives the net. Nets whose rows do not overlap share columns."""
        rows = defaultdict(set)
        xs = defaultdict(list)
        for index, row in enumerate(self.rows):
            for pin in row.signals:
                rows[pin.net].add(index)
                xs[pin.net].append(pin.box.center().x)
        wanted = [net for net in rows if net not in self.supplies and len(rows[net]) > 1]
        wanted.sort(key=lambda net: (min(rows[net]) - max(rows[net]), net))
        columns = list(range(left + TRUNK // 2, right - TRUNK // 2 + 1, TRUNK_PITCH))
        taken = defaultdict(list)
        found = {}
        for net in wanted:
            low, high = min(rows[net]), max(rows[net])
            middle = self.anchors.get(net, statistics.median(xs[net]))
            for column in sorted(columns, key=lambda column: (abs(column - middle), column)):
                if all(high < other_low or low > other_high for other_low, other_high in taken[column]):
                    break
            else:
                raise RouteError(f"no free Metal4 column is left for the net {net}")
            taken[column].append((low, high))
            found[net] = column // GRID * GRID
        return found

    def ends(self, net):
        if net in self.supplies:
            return [self.supplies[net]]
        return [self.trunks[net]] if net in self.trunks else []

    def _assign(self, row):
        """Left-edge packing of the row's net spans onto tracks."""
        xs = defaultdict(list)
        for pin in row.signals:
            xs[pin.net].append(pin.box.center().x)
        for net, found in xs.items():
            points = found + self.ends(net)
            low, high = min(points) - OVERHANG, max(points) + OVERHANG
            if high - low < SHORTEST:
                middle = (low + high) // (2 * GRID) * GRID
                low, high = middle - SHORTEST // 2, middle + SHORTEST // 2
            row.spans[net] = (low, high)
        lasts = []
        for net, (low, high) in sorted(row.spans.items(), key=lambda item: (item[1], item[0])):
            for index, last in enumerate(lasts):
                if last + TRACK_SPACE <= low:
                    break
            else:
                index = len(lasts)
                lasts.append(None)
            lasts[index] = high
            row.tracks[net] = index
        row.count = len(lasts)

    # drawing
    def place(self, row, anchor, rail_box):
        if rail_box.bottom < anchor if row.flipped else rail_box.top > anchor:
            raise RouteError("a rail must lie beside its row, on the side of y = 0")
        if rail_box.height() < 2 * REACH:
            raise RouteError(f"a rail must be at least {2 * REACH} nm high")
        row.anchor, row.rail_box = anchor, rail_box

    def finish(self, straps):
        """Draws every row, track, trunk and strap. straps maps each supply to its Metal4 box."""
        for net, box in straps.items():
            self.add(METAL4, net, box)
        heights = defaultdict(list)
        taps = defaultdict(list)
        for row in self.rows:
            if row.rail_box is None:
                raise RouteError("a row was never placed")
            if row.rail not in straps:
                raise RouteError(f"the rail {row.rail} has no strap")
            self.add(METAL1, row.rail, row.rail_box)
            self._stack(row.rail, row.rail_box, straps[row.rail])

            for pin in row.pins:
                x, box = pin.box.center().x, pin.box.moved(0, row.anchor)
                if pin.net == row.rail:
                    y = row.rail_box.center().y
                    reach = (box.top, y + REACH) if row.flipped else (y - REACH, box.bottom)
                    self.add(METAL2, pin.net, db.Box(box.left, reach[0], box.right, reach[1]))
                    taps[row.rail, row.rail_box.left, row.rail_box.bottom, row.rail_box.right, row.rail_box.top].append(box)
                else:
                    y = row.track_y(pin.net)
                    if y - REACH < box.bottom:
                        self.add(METAL2, pin.net, db.Box(box.left, y - REACH, box.right, box.bottom))
                    if y + REACH > box.top:
                        self.add(METAL2, pin.net, db.Box(box.left, box.top, box.right, y + REACH))
                    self.via(VIA2, pin.net, x, y)

            for net, (low, high) in row.spans.items():
                y = row.track_y(net)
                self.add(METAL3, net, db.Box(low, y - TRACK // 2, high, y + TRACK // 2))
                for x in self.ends(net):
                    self.via(VIA3, net, x, y)
                heights[net].append(y)

        for (net, *rail), stripes in taps.items():
            self._taps(net, db.Box(*rail), stripes)

        for net, x in self.trunks.items():
            self.add(METAL4, net, db.Box(x - TRUNK // 2, min(heights[net]) - REACH, x + TRUNK // 2, max(heights[net]) + REACH))

    def _taps(self, net, rail, stripes):
        """Via1s onto a rail shared by the rows on both sides of it. Stripes
        closer than Mn.b are bridged and take one via between them."""
        y = rail.center().y
        last = None
        for stripe in sorted(stripes, key=lambda stripe: (stripe.left, stripe.right)):
            if last is not None and stripe.left < last.right + SPACE:
                if stripe.left > last.right:
                    self.add(METAL2, net, db.Box(last.right, y - REACH, stripe.left, y + REACH))
                last = db.Box(last.left, 0, max(last.right, stripe.right), 0)
                continue
            self.via(VIA1, net, stripe.center().x, y)
            last = stripe

    def _stack(self, net, rail, strap):
        x, y = strap.center().x, rail.center().y
        self.add(METAL1, net, db.Box(min(rail.left, x - PAD // 2), rail.bottom, max(rail.right, x + PAD // 2), rail.top))
        for via, pad in ((VIA1, METAL2), (VIA2, METAL3)):
            self.via(via, net, x, y)
            self.add(pad, net, _box(x, y, PAD // 2, PAD // 2))
        self.via(VIA3, net, x, y)

    # output
    def label_point(self, net):
        """A point on the lowest track of net, or on its strap."""
        for row in self.rows:
            if net in row.spans:
                low, high = row.spans[net]
                return METAL3, db.Point((low + high) // (2 * GRID) * GRID, row.track_y(net))
        strap = self.shapes.get((METAL4, net))
        if strap is not None and not strap.is_empty():
            return METAL4, strap.bbox().center()
        raise RouteError(f"the net {net} has no track or strap to carry its label")

    def draw(self, layout, cell):
        for (layer, _), region in self.shapes.items():
            cell.shapes(layout.layer(*layer)).insert(region.merged())
