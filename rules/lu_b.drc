# usage: klayout -b -r rules/lu_b.drc -rd input=FILE.gds [-rd top=CELL] [-rd report=FILE.lyrdb]
# exit status: 0 clean, 1 markers, 2 bad layout or arguments, 3 internal error

LIMIT_UM = 20.0

# a distance is resolved to this before it is compared with the limit and printed
TOLERANCE_UM = 0.0001

def abort_check(message)
  $stderr.puts("ERROR lu_b: #{message}")
  exit(2)
end

# An error in the deck itself exits with 3, because KLayout exits with 1, the marker status, on an
# uncaught error.
def internal_error(error)
  place = (error.backtrace || []).first.to_s[/[^\/]+:\d+/] || "unknown line"
  $stderr.puts("ERROR lu_b: internal error at #{place}: #{error.class}: #{error.message}")
  exit(3)
end

# layout
path = $input.to_s
abort_check("no layout given (use -rd input=FILE)") if path.empty?
abort_check("#{path}: no such file") unless File.file?(path)
abort_check("#{path}: not readable") unless File.readable?(path)

layout = RBA::Layout.new
begin
  layout.read(path)
rescue => error
  abort_check("#{path}: #{error.message}")
end

tops = layout.top_cells
abort_check("#{path}: no top cell") if tops.empty?
top_cell = if $top.to_s.empty?
  abort_check("#{path}: #{tops.size} top cells, name one with -rd top=CELL") if tops.size > 1
  tops.first
else
  layout.cell($top.to_s) || abort_check("#{path}: no cell #{$top}")
end

# distance to the ties
def edge_distance(x, y, edge)
  x1, y1, dx, dy, length2 = edge
  t = ((x - x1) * dx + (y - y1) * dy) / length2
  t = 0.0 if t < 0.0
  t = 1.0 if t > 1.0
  Math.hypot(x - x1 - t * dx, y - y1 - t * dy)
end

# The distance to a single tie edge is convex, so over a convex cell its maximum sits on a vertex.
# That gives an exact lower bound (the best vertex) and an upper bound (the nearest edge's worst
# vertex) for every cell, and cells are split only where two edges compete.
def cell_bounds(points, edges)
  nearest = Array.new(points.size, Float::INFINITY)
  upper = Float::INFINITY
  edges.each do |edge|
    worst = 0.0
    points.each_with_index do |(x, y), index|
      distance = edge_distance(x, y, edge)
      worst = distance if distance > worst
      nearest[index] = distance if distance < nearest[index]
    end
    upper = worst if worst < upper
  end
  index = nearest.each_index.max_by { |i| nearest[i] }
  [nearest[index], points[index], upper]
end

def clip_side(points, axis, value, keep_below)
  inside = lambda { |point| keep_below ? point[axis] <= value : point[axis] >= value }
  result = []
  points.each_with_index do |current, index|
    previous = points[index - 1]
    if inside.call(current)
      result << cut_point(previous, current, axis, value) unless inside.call(previous)
      result << current
    elsif inside.call(previous)
      result << cut_point(previous, current, axis, value)
    end
  end
  result
end

def cut_point(a, b, axis, value)
  t = (value - a[axis]) / (b[axis] - a[axis])
  other = 1 - axis
  point = [0.0, 0.0]
  point[axis] = value
  point[other] = a[other] + t * (b[other] - a[other])
  point
end

def box_of(points)
  xs = points.map { |point| point[0] }
  ys = points.map { |point| point[1] }
  [xs.min, ys.min, xs.max, ys.max]
end

# branch and bound over convex pieces of one violating part
def farthest(pieces, edges)
  best = -1.0
  best_point = nil
  cells = pieces.map { |points| [points, box_of(points)] }
  until cells.empty?
    scored = cells.map do |points, box|
      lower, point, upper = cell_bounds(points, edges)
      if lower > best
        best = lower
        best_point = point
      end
      [upper, points, box]
    end
    cells = []
    scored.each do |upper, points, box|
      next if upper <= best + TOLERANCE_UM
      left, bottom, right, top = box
      next if right - left < 1e-6 && top - bottom < 1e-6
      middle_x = 0.5 * (left + right)
      middle_y = 0.5 * (bottom + top)
      [[left, middle_x], [middle_x, right]].each do |x_low, x_high|
        [[bottom, middle_y], [middle_y, top]].each do |y_low, y_high|
          part = clip_side(points, 0, x_low, false)
          part = clip_side(part, 0, x_high, true)
          part = clip_side(part, 1, y_low, false)
          part = clip_side(part, 1, y_high, true)
          cells << [part, [x_low, y_low, x_high, y_high]] if part.size >= 3
        end
      end
    end
  end
  [best, best_point]
end

# check
begin
  source(top_cell)
  flat
  dbu = layout.dbu

  # derived layers
  #
  # These follow the kit's own latch-up table (feol/7_2_latchup.drc with the common derivations
  # in ihp-sg13g2.drc). N+ Activ is Activ 1/0 covered by neither pSD 14/0 nor nSD:block 7/21, and
  # PWell is the layout extent less NWell 31/0 and PWell:block 46/21. The kit checks LU.b on N+
  # Activ in PWell with no device exclusion, so the collector Activ of an npn13G2 counts as N+.
  # Its emitter is drawn on Activ:mask 1/20 under nSD:block and does not.
  #
  # The kit measures to any P+ Activ (Activ and pSD) in PWell and leaves the contacts to LU.d1 of
  # its maximal deck. Here a tie must hold a Cont 6/0 under Metal1 8/0, as the ptap1 PCell and the
  # guard ring draw it, so that a P+ island without a contact never passes. This includes the
  # uncontacted P+ ring that the npn13G2 PCell draws around its TRANS area, which the kit's deck
  # would count.
  activ = input(1, 0)
  psd = input(14, 0)
  nsd_block = input(7, 21)
  nwell = input(31, 0)
  pwell_block = input(46, 21)
  cont = input(6, 0)
  metal1 = input(8, 0)
  abort_check("#{path}: no Activ 1/0 in cell #{top_cell.name}") if activ.is_empty?

  pwell = extent - nwell - pwell_block
  nplus = (activ - psd - nsd_block) & pwell
  ptap = activ & psd & pwell
  tie = ptap.overlapping(cont & metal1)

  # tie edges in um
  edges = []
  tie.data.each do |polygon|
    polygon.each_edge do |edge|
      x1 = edge.p1.x * dbu
      y1 = edge.p1.y * dbu
      dx = edge.p2.x * dbu - x1
      dy = edge.p2.y * dbu - y1
      edges << [x1, y1, dx, dy, dx * dx + dy * dy]
    end
  end

  # candidate parts
  # The ties are grown by a polygon inscribed in a circle a little under the limit, so every point
  # beyond the limit stays in a candidate. Each candidate is then measured exactly.
  radius = ((LIMIT_UM - 0.002) / dbu).floor
  circle = RBA::Polygon.new((0...256).map do |step|
    angle = 2.0 * Math::PI * step / 256
    RBA::Point.new((radius * Math.cos(angle)).truncate, (radius * Math.sin(angle)).truncate)
  end)
  reach = RBA::Region.new
  tie.data.each { |polygon| reach.insert(RBA::Region.new(polygon).minkowski_sum(circle)) }
  candidates = (nplus.data - reach).merged

  # measure
  markers = []
  candidates.each do |part|
    if edges.empty?
      center = part.bbox.center
      markers << [part, center.x * dbu, center.y * dbu, Float::INFINITY]
      next
    end
    pieces = part.decompose_trapezoids.map do |piece|
      piece.each_point.map { |point| [point.x * dbu, point.y * dbu] }
    end
    distance, point = farthest(pieces, edges)
    markers << [part, point[0], point[1], distance] if distance > LIMIT_UM + TOLERANCE_UM
  end
  markers.sort_by! { |marker| [marker[1], marker[2]] }

  # report file
  unless $report.to_s.empty?
    database = RBA::ReportDatabase.new("lu_b")
    database.top_cell_name = top_cell.name
    database.original_file = path
    rdb_cell = database.create_cell(top_cell.name)
    category = database.create_category("LU.b")
    category.description = "N+ Activ in PWell farther than #{LIMIT_UM} um from a substrate tie"
    markers.each do |part, x, y, distance|
      item = database.create_item(rdb_cell.rdb_id, category.rdb_id)
      item.add_value(part.to_dtype(dbu))
      item.add_value(RBA::DBox.new(x - 0.05, y - 0.05, x + 0.05, y + 0.05))
      item.add_value(distance.finite? ? format("%.3f um", distance) : "no tie")
    end
    begin
      database.save($report.to_s)
    rescue RuntimeError => error
      abort_check("report #{$report}: #{error.message}")
    end
  end

  # print
  markers.each do |_, x, y, distance|
    value = distance.finite? ? format("%.3f", distance) : "inf"
    puts(format("LU.b N+Activ at (%.3f, %.3f) um: %s um", x, y, value))
  end
  puts("lu_b markers: #{markers.size}")

  exit(markers.empty? ? 0 : 1)
rescue SystemExit, SignalException
  raise
rescue Exception => error
  internal_error(error)
end
