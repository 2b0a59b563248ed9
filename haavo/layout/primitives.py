# ==============================================================================
# primitives.py
# MOS, tap and guard-ring cells for IHP SG13G2
# ==============================================================================
import math
from dataclasses import dataclass
from typing import NamedTuple

import klayout.db as db

DBU = 0.001
GRID = 5

# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------------------
ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
METAL1  = (8, 0)
METAL2  = (10, 0)
PSD     = (14, 0)
VIA1    = (19, 0)
NWELL   = (31, 0)
MIM     = (36, 0)
METAL5  = (67, 0)
TOPVIA1 = (125, 0)
TOPMET1 = (126, 0)
VMIM    = (129, 0)
OUTLINE = (189, 4)

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
TAP_KINDS = ("ptap", "ntap")

# ------------------------------------------------------------------------------
# Rules in nm, from the kit's DRC deck
# ------------------------------------------------------------------------------
MIN_W          = 150   # Act.a, sg13_lv min W
MIN_L          = 130   # Gat.a1, Gat.a2
CONT_SIZE      = 160   # Cnt.a
CONT_SPACE     = 180   # Cnt.b
CONT_SPACE_BIG = 200   # Cnt.b1
ACTIV_CONT     = 70    # Cnt.c
GATE_CONT      = 110   # Cnt.f
NARROW_GATE    = 140   # Cnt.c + Gat.d, beside a widened contact region
CONT_ACTIV     = 300   # 2 Cnt.c + Cnt.a
POLY_CONT      = 70    # Cnt.d
POLY_ENDCAP    = 180   # Gat.c
M1_SPACE       = 180   # M1.b
VIA_SIZE       = 190   # V1.a
VIA_ENDCAP     = 50    # V1.c1, M2.c1
M2_WIDTH       = 200   # Mn.a
M2_SPACE       = 210   # Mn.b
NWELL_P_ACTIV  = 310   # NW.c
NWELL_N_ACTIV  = 310   # NW.d
NWELL_TIE      = 240   # NW.e
PSD_N_ACTIV    = 180   # pSD.d

# ------------------------------------------------------------------------------
# Cell geometry in nm
# ------------------------------------------------------------------------------
BAR        = VIA_SIZE + 2 * VIA_ENDCAP   # Metal1 bars stay under 0.3 um (M1.e)
GATE_PAD   = 320                         # Metal1 pad width, area over M1.d
POLY_BAR   = CONT_SIZE + 2 * POLY_CONT
M1_EDGE    = 90                          # half of M1.b
M2_EDGE    = 105                         # half of Mn.b
POLY_EDGE  = 90                          # half of Gat.b
ACTIV_EDGE = {"nmos": PSD_N_ACTIV, "pmos": NWELL_P_ACTIV}
TAP_EDGE   = {"ptap": 130, "ntap": NWELL_TIE}   # ptap for M1.e beside a MOS bar

# ------------------------------------------------------------------------------
# Placement constants in um
# ------------------------------------------------------------------------------
MOS_SPACING_UM  = 0.0
WELL_SPACING_UM = round((NWELL_N_ACTIV - ACTIV_EDGE["nmos"]) * DBU, 3)
TAP_MIN_UM      = {kind: round((2 * TAP_EDGE[kind] + CONT_ACTIV) * DBU, 3) for kind in TAP_KINDS}
ACTIV_MIN_AREA  = 0.122   # Act.d, um2


def tap_activ_area(kind, width, height):
    """Diffusion area in um2 of a tap of width by height um, as draw_tap draws it."""
    edge = TAP_EDGE[kind] * DBU
    return max(width - 2 * edge, 0.0) * max(height - 2 * edge, 0.0)


@dataclass
class Mos:
    cell: db.Cell
    box: db.Box
    pins: dict
    kind: str
    finger_w: float
    l: float
    fingers: int


class Tap(NamedTuple):
    cell: db.Cell
    metal1: db.Box


# ------------------------------------------------------------------------------
# Checks and small helpers
# ------------------------------------------------------------------------------
def to_nm(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{what} must be a number in um, not {value!r}")
    scaled = value / DBU
    nm = round(scaled)
    if abs(scaled - nm) > 1e-6 or nm % GRID:
        raise ValueError(f"{what} of {value} um is off the 5 nm grid")
    return int(nm)


def check_layout(layout):
    if not isinstance(layout, db.Layout):
        raise ValueError(f"expected a klayout.db.Layout, not {type(layout).__name__}")
    if abs(layout.dbu - DBU) > 1e-12:
        raise ValueError(f"the layout's dbu is {layout.dbu} um; primitives are drawn at {DBU} um")


def new_cell(layout, name, default):
    if name is None:
        return layout.create_cell(layout.unique_cell_name(default))
    if not isinstance(name, str) or not name:
        raise ValueError(f"cell name must be a non-empty string, not {name!r}")
    if layout.has_cell(name):
        raise ValueError(f"the layout already has a cell named {name}")
    return layout.create_cell(name)


def snap_down(value):
    return value // GRID * GRID


def snap_up(value):
    return -(-value // GRID) * GRID


def spread(start, end, pitch):
    """Starts of contacts centred in [start, end] at the given pitch."""
    space = pitch - CONT_SIZE
    count = max(1, (end - start + space) // pitch)
    offset = snap_down((end - start - count * CONT_SIZE - (count - 1) * space) // 2)
    return [start + offset + index * pitch for index in range(count)]


class Painter:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Box(left, bottom, right, top))

    def square(self, layer, x, y, size):
        self.box(layer, x, y, x + size, y + size)

    def contacts(self, left, bottom, right, top, pitch_x, pitch_y):
        for x in spread(left, right, pitch_x):
            for y in spread(bottom, top, pitch_y):
                self.square(CONT, x, y, CONT_SIZE)


# ------------------------------------------------------------------------------
# MOS transistor
# ------------------------------------------------------------------------------
def draw_mos(layout, kind, finger_w, l, fingers, name=None):
    """Draw a thin-oxide sg13_lv_nmos or sg13_lv_pmos with joined fingers.

    The diffusions run S D S D ... from the left, so an even finger count puts
    a source at both ends. The source columns are strapped by a Metal1 bar
    below the diffusion, the drain columns by a bar above it, and the gates by
    a poly bar above the diffusion that is contacted once, at its left end.
    Each terminal has one Metal2 stripe, 0.2 um wide, which runs the full
    height of the box and carries the terminal's only Via1. From the left the
    stripes are g, s and d. The g stripe starts 0.24 um (nmos) or 0.37 um
    (pmos) from the box's left edge, over the gate contact. The s and d
    stripes follow at least 0.21 um apart, and the pair is centred on the
    diffusion when the device is wide enough. A router can extend any stripe
    up or down and land a Via2 outside the box. No other Metal2 is drawn.

    The box is outlined on prBoundary.boundary (189/4) and holds every shape.
    In a pmos the NWell and pSD fill the whole box and the diffusion keeps
    0.31 um inside it. An nmos has no implant layer and keeps its diffusion
    0.18 um inside the box. Every other layer keeps at least half of its own
    spacing rule from the box edge. Cells of the same well can therefore abut
    in x (MOS_SPACING_UM is 0), and abutted pmos cells share one NWell, which
    must then carry a single body net. A pmos or ntap box needs
    WELL_SPACING_UM from an nmos or ptap box, for NW.d and NW.f. In y the
    stripes end on the box edge, so two MOS rows need a routing channel
    between them, while a tap of the same well may abut a MOS box.

    finger_w (one finger) and l are in um on the 5 nm grid, and the layout's
    dbu must be 0.001 um. A finger narrower than 0.3 um gets contact regions
    widened to 0.3 um, as in the kit's PCell. The cell is only valid while
    its layout object is alive.
    """
    check_layout(layout)
    if kind not in MODELS:
        raise ValueError(f"unknown MOS kind {kind!r}; expected one of {', '.join(MODELS)}")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"fingers must be a whole number of at least 1, not {fingers!r}")
    w, length = to_nm(finger_w, "finger width"), to_nm(l, "gate length")
    if w < MIN_W:
        raise ValueError(f"finger width {finger_w} um is below the {MIN_W * DBU:g} um minimum")
    if length < MIN_L:
        raise ValueError(f"gate length {l} um is below the {MIN_L * DBU:g} um minimum")

    cell = new_cell(layout, name, f"{kind}_w{w}_l{length}_f{fingers}")
    paint = Painter(layout, cell)

    # vertical plan
    widen = snap_up((CONT_ACTIV - w + 1) // 2) if w < CONT_ACTIV else 0
    source_bar = (M1_EDGE, M1_EDGE + BAR)
    region_bottom = source_bar[1] + M1_SPACE
    channel = (region_bottom + widen, region_bottom + widen + w)
    region_top = channel[1] + widen
    top_row = region_top + M1_SPACE
    height = top_row + POLY_BAR + POLY_EDGE

    # horizontal plan
    gap = NARROW_GATE if widen else GATE_CONT
    pitch = length + 2 * gap + CONT_SIZE
    activ_left = ACTIV_EDGE[kind]
    columns = [activ_left + ACTIV_CONT + index * pitch for index in range(fingers + 1)]
    gates = [column + CONT_SIZE + gap for column in columns[:-1]]
    activ_right = columns[-1] + CONT_SIZE + ACTIV_CONT

    gate_x = activ_left + GATE_PAD // 2
    stripe_g = gate_x - M2_WIDTH // 2
    pair = 2 * M2_WIDTH + M2_SPACE
    stripe_s = max(stripe_g + M2_WIDTH + M2_SPACE, snap_down((activ_left + activ_right - pair) // 2))
    stripe_d = stripe_s + M2_WIDTH + M2_SPACE
    via_s = stripe_s + (M2_WIDTH - VIA_SIZE) // 2
    via_d = stripe_d + (M2_WIDTH - VIA_SIZE) // 2

    sources, drains = columns[0::2], columns[1::2]
    source_span = (sources[0], max(sources[-1] + CONT_SIZE, via_s + VIA_SIZE + VIA_ENDCAP))
    drain_span = (min(drains[0], via_d - VIA_ENDCAP), max(drains[-1] + CONT_SIZE, via_d + VIA_SIZE + VIA_ENDCAP))
    width = snap_up(max(activ_right + ACTIV_EDGE[kind], stripe_d + M2_WIDTH + M2_EDGE,
                        source_span[1] + M1_EDGE, drain_span[1] + M1_EDGE))

    # diffusion, with contact regions widened for narrow fingers
    paint.box(ACTIV, activ_left, channel[0], activ_right, channel[1])
    if widen:
        for column in columns:
            paint.box(ACTIV, column - ACTIV_CONT, region_bottom, column + CONT_SIZE + ACTIV_CONT, region_top)

    # gates and their poly bar
    for gate in gates:
        paint.box(GATPOLY, gate, channel[0] - POLY_ENDCAP, gate + length, top_row + POLY_BAR)
    paint.box(GATPOLY, activ_left, top_row, gates[-1] + length, top_row + POLY_BAR)
    paint.square(CONT, gate_x - CONT_SIZE // 2, top_row + POLY_CONT, CONT_SIZE)
    paint.box(METAL1, activ_left, top_row, activ_left + GATE_PAD, top_row + BAR)
    paint.square(VIA1, gate_x - VIA_SIZE // 2, top_row + VIA_ENDCAP, VIA_SIZE)

    # source and drain columns
    for column in columns:
        for y in spread(region_bottom + ACTIV_CONT, region_top - ACTIV_CONT, CONT_SIZE + CONT_SPACE):
            paint.square(CONT, column, y, CONT_SIZE)
    for column in sources:
        paint.box(METAL1, column, source_bar[0], column + CONT_SIZE, region_top)
    for column in drains:
        paint.box(METAL1, column, region_bottom, column + CONT_SIZE, top_row + BAR)

    # straps and vias
    paint.box(METAL1, source_span[0], source_bar[0], source_span[1], source_bar[1])
    paint.box(METAL1, drain_span[0], top_row, drain_span[1], top_row + BAR)
    paint.square(VIA1, via_s, source_bar[0] + VIA_ENDCAP, VIA_SIZE)
    paint.square(VIA1, via_d, top_row + VIA_ENDCAP, VIA_SIZE)

    # stripes, wells and outline
    pins = {terminal: db.Box(left, 0, left + M2_WIDTH, height)
            for terminal, left in (("g", stripe_g), ("s", stripe_s), ("d", stripe_d))}
    for stripe in pins.values():
        cell.shapes(layout.layer(*METAL2)).insert(stripe)
    box = db.Box(0, 0, width, height)
    if kind == "pmos":
        paint.box(NWELL, 0, 0, width, height)
        paint.box(PSD, 0, 0, width, height)
    cell.shapes(layout.layer(*OUTLINE)).insert(box)
    return Mos(cell=cell, box=box, pins=pins, kind=kind, finger_w=finger_w, l=l, fingers=fingers)


# ------------------------------------------------------------------------------
# Taps and guard rings
# ------------------------------------------------------------------------------
def check_tap_kind(kind):
    if kind not in TAP_KINDS:
        raise ValueError(f"unknown tap kind {kind!r}; expected one of {', '.join(TAP_KINDS)}")


def tap_body(paint, kind, frame, activ):
    """One rectangle of tap, with its implant or well over frame and diffusion, contacts and Metal1 over activ."""
    paint.box(PSD if kind == "ptap" else NWELL, *frame)
    paint.box(ACTIV, *activ)
    paint.box(METAL1, *activ)
    left, bottom, right, top = activ
    paint.contacts(left + ACTIV_CONT, bottom + ACTIV_CONT, right - ACTIV_CONT, top - ACTIV_CONT,
                   CONT_SIZE + CONT_SPACE, CONT_SIZE + CONT_SPACE_BIG)


def draw_tap(layout, kind, width, height):
    """Draw a substrate tap (ptap) or well tap (ntap) filling a width by height box in um.

    The pSD (ptap) or NWell (ntap) fills the box, whose lower left corner is
    the origin. The diffusion and the Metal1 over it, which is returned, keep
    0.13 um (ptap) or 0.24 um (ntap) inside the box, so a tap can abut MOS
    cells of its own well on any side. TAP_MIN_UM gives the least width and
    height.
    """
    check_layout(layout)
    check_tap_kind(kind)
    size = to_nm(width, "tap width"), to_nm(height, "tap height")
    least = 2 * TAP_EDGE[kind] + CONT_ACTIV
    if min(size) < least:
        raise ValueError(f"a {kind} must be at least {least * DBU:g} um on each side, not {width} x {height} um")
    cell = new_cell(layout, None, f"{kind}_{size[0]}x{size[1]}")
    edge = TAP_EDGE[kind]
    activ = (edge, edge, size[0] - edge, size[1] - edge)
    tap_body(Painter(layout, cell), kind, (0, 0, *size), activ)
    return Tap(cell=cell, metal1=db.Box(*activ))


def draw_guard_ring(layout, kind, inner_box, ring_width, top_side=True):
    """Draw a ptap or ntap ring in the band ring_width um wide around inner_box.

    inner_box is in dbu, and the ring cell uses the same coordinates, so it is
    placed without a transformation. The pSD or NWell fills the band, and the
    diffusion and Metal1 keep the tap's edge distance from both sides of it,
    so the enclosed cells may abut inner_box. The band must be at least
    TAP_MIN_UM wide. Without its top side the ring is left open, for a band
    of the same kind that the caller places on inner_box's top edge.
    """
    check_layout(layout)
    check_tap_kind(kind)
    if not isinstance(inner_box, db.Box) or inner_box.empty() or inner_box.width() <= 0 or inner_box.height() <= 0:
        raise ValueError(f"inner_box must be a non-empty klayout.db.Box in dbu, not {inner_box!r}")
    if any(value % GRID for value in (inner_box.left, inner_box.bottom, inner_box.right, inner_box.top)):
        raise ValueError(f"inner_box {inner_box} is off the 5 nm grid")
    band = to_nm(ring_width, "ring width")
    least = 2 * TAP_EDGE[kind] + CONT_ACTIV
    if band < least:
        raise ValueError(f"a {kind} ring must be at least {least * DBU:g} um wide, not {ring_width} um")

    name = f"{kind}_ring_{inner_box.width()}x{inner_box.height()}_{band}" + ("" if top_side else "_open")
    cell = new_cell(layout, None, name)
    paint = Painter(layout, cell)
    edge = TAP_EDGE[kind]
    left, bottom, right, top = inner_box.left, inner_box.bottom, inner_box.right, inner_box.top
    outer = (left - band, bottom - band, right + band, top + band)

    # bottom and top sides run the full width, left and right sides fit between
    for y0, y1 in ((outer[1], bottom), (top, outer[3]))[:2 if top_side else 1]:
        tap_body(paint, kind, (outer[0], y0, outer[2], y1), (outer[0] + edge, y0 + edge, outer[2] - edge, y1 - edge))
    for x0, x1 in ((outer[0], left), (right, outer[2])):
        paint.box(PSD if kind == "ptap" else NWELL, x0, bottom, x1, top)
        activ = (x0 + edge, bottom - edge, x1 - edge, top + edge)
        paint.box(ACTIV, *activ)
        paint.box(METAL1, *activ)
        low = activ[1] - ACTIV_CONT + CONT_SPACE_BIG
        high = activ[3] + ACTIV_CONT - CONT_SPACE_BIG
        if high - low >= CONT_SIZE:
            paint.contacts(activ[0] + ACTIV_CONT, low, activ[2] - ACTIV_CONT, high,
                           CONT_SIZE + CONT_SPACE, CONT_SIZE + CONT_SPACE_BIG)
    return cell


# ------------------------------------------------------------------------------
# MIM capacitor
# ------------------------------------------------------------------------------
MIM_MIN        = 1140   # MIM.a
MIM_MIN_AREA   = 1.3    # MIM.f, um2
MIM_MAX_AREA   = 5625   # MIM.g, um2
MIM_METAL5     = 600    # MIM.c
MIM_VIA_EDGE   = 360    # MIM.d
MIM_VIA        = 420    # TV1.a, the kit's Vmim size
MIM_VIA_SPACE  = 840    # the kit's Vmim spacing
MIM_TOP_MARGIN = 300    # TopMetal1 beyond the MIM, inside the Metal5 margin


class Mim(NamedTuple):
    cell: db.Cell
    mim: db.Box
    bottom: db.Box
    top: db.Box


def draw_mim(layout, w, l, name=None):
    """Draw a MIM capacitor of w by l um (the cap_cmim device), lower left
    corner of the MIM at the origin.

    The Metal5 bottom plate encloses the MIM by MIM.c. The top plate is a
    TopMetal1 sheet over an array of Vmim at the kit's pitch, and reaches
    MIM_TOP_MARGIN beyond the MIM on every side, so a TopMetal1 strap joins
    it outside the MIM. Both plates are returned, with the MIM.
    """
    check_layout(layout)
    size = to_nm(w, "MIM width"), to_nm(l, "MIM length")
    area = size[0] * size[1] * DBU ** 2
    if min(size) < MIM_MIN or area < MIM_MIN_AREA - 1e-9 or area > MIM_MAX_AREA + 1e-9:
        raise ValueError(f"a MIM must be at least {MIM_MIN * DBU:g} um on each side and {MIM_MIN_AREA:g} to "
                         f"{MIM_MAX_AREA:g} um2, not {w} x {l} um")
    cell = new_cell(layout, name, f"mim_{size[0]}x{size[1]}")
    paint = Painter(layout, cell)
    mim = db.Box(0, 0, *size)
    bottom = mim.enlarged(MIM_METAL5, MIM_METAL5)
    top = mim.enlarged(MIM_TOP_MARGIN, MIM_TOP_MARGIN)
    for layer, box in ((MIM, mim), (METAL5, bottom), (TOPMET1, top)):
        paint.box(layer, box.left, box.bottom, box.right, box.top)

    # Vmim array centred in the MIM
    pitch = MIM_VIA + MIM_VIA_SPACE
    starts = []
    for extent in size:
        count = (extent - 2 * MIM_VIA_EDGE + MIM_VIA_SPACE) // pitch
        offset = snap_down((extent - count * pitch + MIM_VIA_SPACE) // 2)
        starts.append([offset + index * pitch for index in range(count)])
    for x in starts[0]:
        for y in starts[1]:
            paint.square(VMIM, x, y, MIM_VIA)
    return Mim(cell, mim, bottom, top)

