# ==============================================================================
# layout_rules.drc
# Latch-up tie reach and wide-metal space rules
# ==============================================================================
source($input, $top_cell)
report("Haavo layout rules", $report)
deep

# Markers are flattened into the top cell before output, so that a marker in a
# repeated cell is counted once for every placement.

# ------------------------------------------------------------------------------
# Rule values in um, named as in the kit's sg13g2_tech_default.json
# ------------------------------------------------------------------------------
LU_b    = 20.0

M1_e    = 0.22
M1_e_w  = 0.3
M1_e_cr = 1.0
M1_f    = 0.6
M1_f_w  = 10.0
M1_f_cr = 10.0

Mn_e    = 0.24
Mn_e_w  = 0.39
Mn_e_cr = 1.0
Mn_f    = 0.6
Mn_f_w  = 10.0
Mn_f_cr = 10.0

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
activ       = polygons(1, 0)
cont        = polygons(6, 0)
nsd_block   = polygons(7, 21)
psd         = polygons(14, 0)
nwell       = polygons(31, 0)
pwell_block = polygons(46, 21)

metals = {
  1 => polygons(8, 0),
  2 => polygons(10, 0),
  3 => polygons(30, 0),
  4 => polygons(50, 0),
  5 => polygons(67, 0),
}

# ------------------------------------------------------------------------------
# LU.b, N+ Activ out of a tie's reach
# ------------------------------------------------------------------------------
pwell  = extent.not(nwell).not(pwell_block)
nplus  = activ.not(psd.join(nsd_block)).and(pwell)
ties   = activ.and(psd).and(pwell).merged.covering(cont)

# The reach is a 128-gon inscribed in a circle one database unit inside 20 um,
# so rounding its vertices never carries it past 20 um and the reach is never
# overestimated. Along its edges it falls short of the circle by at most 7 nm.
radius = (LU_b / dbu).round - 1
corners = (0...128).map do |index|
  angle = 2 * Math::PI * index / 128
  RBA::Point.new((radius * Math.cos(angle)).round, (radius * Math.sin(angle)).round)
end
disc = RBA::Polygon.new(corners)
reach = DRC::DRCLayer.new(self, ties.data.minkowski_sum(disc))

nplus.not(reach).merged.flatten.output("LU.b_portion",
  "N+ Activ in PWell farther than #{LU_b} um from every pSD-PWell tie")

# ------------------------------------------------------------------------------
# M1.e to M5.f, space along the merged parallel run
# ------------------------------------------------------------------------------
# A two-layer check of metal against its wide part misses two wide lines side
# by side, because the wide line's own metal edge shields it. The space is
# therefore checked on the metal alone, and a gap is kept when one of its two
# edges lies on a wide line. Edge pairs of a projection check hold only the
# projected parts of both edges, so their polygons cover the gap and no more.
# The gaps of a jogged neighbour are merged into one zone, and the zone's
# longer side is taken as the parallel run.
def run_check(metal, name, space, width, run)
  wide = metal.sized(-width / 2).sized(width / 2)
  pairs = metal.space(space, projection)
  facing = pairs.edges.and(wide.edges)
  zones = pairs.polygons.interacting(facing).merged
  zones.with_bbox_max(run + 0.001, nil).flatten.output(name,
    "space under #{space} um beside a line wider than #{width} um, over a run of more than #{run} um")
end

metals.each do |number, metal|
  space, width, run = number == 1 ? [M1_e, M1_e_w, M1_e_cr] : [Mn_e, Mn_e_w, Mn_e_cr]
  run_check(metal, "M#{number}.e_run", space, width, run)
end

metals.each do |number, metal|
  space, width, run = number == 1 ? [M1_f, M1_f_w, M1_f_cr] : [Mn_f, Mn_f_w, Mn_f_cr]
  run_check(metal, "M#{number}.f_run", space, width, run)
end
