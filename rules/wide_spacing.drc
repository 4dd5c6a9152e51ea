# usage: klayout -b -r rules/wide_spacing.drc -rd input=FILE.gds [-rd top=CELL] [-rd report=FILE.lyrdb]
# exit status: 0 clean, 1 markers, 2 bad layout or arguments, 3 internal error

# rule, layer, GDS layer, width over, run over, spacing (um)
RULES = [
  ["M1.e", "Metal1", 8, 0.30, 1.0, 0.22],
  ["M1.f", "Metal1", 8, 10.0, 10.0, 0.60],
  ["Mn.e", "Metal2", 10, 0.39, 1.0, 0.24],
  ["Mn.f", "Metal2", 10, 10.0, 10.0, 0.60],
  ["Mn.e", "Metal3", 30, 0.39, 1.0, 0.24],
  ["Mn.f", "Metal3", 30, 10.0, 10.0, 0.60],
  ["Mn.e", "Metal4", 50, 0.39, 1.0, 0.24],
  ["Mn.f", "Metal4", 50, 10.0, 10.0, 0.60],
  ["Mn.e", "Metal5", 67, 0.39, 1.0, 0.24],
  ["Mn.f", "Metal5", 67, 10.0, 10.0, 0.60],
  ["TM2.bR", "TopMetal2", 134, 5.0, 50.0, 5.0]
]

def abort_check(message)
  $stderr.puts("ERROR wide_spacing: #{message}")
  exit(2)
end

# An error in the deck itself exits with 3, because KLayout exits with 1, the marker status, on an
# uncaught error.
def internal_error(error)
  place = (error.backtrace || []).first.to_s[/[^\/]+:\d+/] || "unknown line"
  $stderr.puts("ERROR wide_spacing: internal error at #{place}: #{error.class}: #{error.message}")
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

def segment_point_distance(point, a, b)
  dx = b.x - a.x
  dy = b.y - a.y
  length2 = dx * dx + dy * dy
  return Math.hypot(point.x - a.x, point.y - a.y) if length2 == 0
  t = ((point.x - a.x) * dx + (point.y - a.y) * dy) / length2
  t = [[t, 0.0].max, 1.0].min
  Math.hypot(point.x - a.x - t * dx, point.y - a.y - t * dy)
end

# point of edge at parameter t along it (in dbu of length)
def along(edge, t)
  length = edge.length.to_f
  RBA::DPoint.new(edge.p1.x + (edge.p2.x - edge.p1.x) * t / length,
                  edge.p1.y + (edge.p2.y - edge.p1.y) * t / length)
end

def projected(point, edge)
  dx = (edge.p2.x - edge.p1.x).to_f
  dy = (edge.p2.y - edge.p1.y).to_f
  ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / Math.hypot(dx, dy)
end

# The facing stretch between a piece of the wide line's edge and the other edge of a pair, as
# [run, place, spacing] in dbu, or nil where the piece does not face the other edge.
def facing(piece, other)
  t1 = projected(piece.p1, other)
  t2 = projected(piece.p2, other)
  low = [[t1, t2].min, 0.0].max
  high = [[t1, t2].max, other.length.to_f].min
  return nil if high <= low
  a = along(other, low)
  b = along(other, high)
  piece_low = along(piece, projected(a, piece).clamp(0.0, piece.length.to_f))
  piece_high = along(piece, projected(b, piece).clamp(0.0, piece.length.to_f))
  spacing = [
    segment_point_distance(a, piece_low, piece_high),
    segment_point_distance(b, piece_low, piece_high),
    segment_point_distance(piece_low, a, b),
    segment_point_distance(piece_high, a, b)
  ].min
  place = RBA::DPoint.new((a.x + b.x + piece_low.x + piece_high.x) / 4.0,
                          (a.y + b.y + piece_low.y + piece_high.y) / 4.0)
  [high - low, place, spacing]
end

# check
begin
  source(top_cell)
  flat
  dbu = layout.dbu

  # metal layers
  metals = RULES.map { |rule| rule[2] }.uniq.to_h { |gds_layer| [gds_layer, input(gds_layer, 0)] }
  if metals.values.all?(&:is_empty?)
    names = metals.keys.map { |gds_layer| "#{gds_layer}/0" }.join(", ")
    abort_check("#{path}: none of the layers #{names} in cell #{top_cell.name}")
  end

  # checks
  # Pairs come from the space check of the whole metal, so that the measurement sees real edges and
  # is shielded by metal in between. A pair is kept where the part of one edge that bounds a wide
  # line faces the other edge over more than the run.
  markers = []
  RULES.each do |rule, name, gds_layer, width, run, spacing|
    metal = metals[gds_layer]
    next if metal.is_empty?

    # integers are database units in the DRC language
    half = (width / 2.0 / dbu).round
    wide = metal.sized(-half).sized(half)
    next if wide.is_empty?

    run_dbu = (run / dbu).round
    pairs = metal.space((spacing / dbu).round, projection, projection_limits(run_dbu + 1, nil))
    wide_edges = wide.edges.data

    found_here = []
    pairs.data.each do |pair|
      found = nil
      [[pair.first, pair.second], [pair.second, pair.first]].each do |edge, other|
        (RBA::Edges.new(edge) & wide_edges).each do |piece|
          result = facing(piece, other)
          next unless result && result[0] > run_dbu && result[2] < (spacing / dbu).round
          found = result if found.nil? || result[2] < found[2]
        end
        break if found
      end
      found_here << [rule, name, found[1].x * dbu, found[1].y * dbu, found[2] * dbu] if found
    end
    markers.concat(found_here.sort_by { |marker| [marker[2], marker[3]] })
  end

  # report file
  unless $report.to_s.empty?
    database = RBA::ReportDatabase.new("wide_spacing")
    database.top_cell_name = top_cell.name
    database.original_file = path
    rdb_cell = database.create_cell(top_cell.name)
    categories = {}
    markers.each do |rule, name, x, y, spacing|
      key = "#{rule} #{name}"
      categories[key] ||= database.create_category(key)
      item = database.create_item(rdb_cell.rdb_id, categories[key].rdb_id)
      item.add_value(RBA::DBox.new(x - 0.05, y - 0.05, x + 0.05, y + 0.05))
      item.add_value(format("%.3f um", spacing))
    end
    begin
      database.save($report.to_s)
    rescue RuntimeError => error
      abort_check("report #{$report}: #{error.message}")
    end
  end

  # print
  markers.each do |rule, name, x, y, spacing|
    puts(format("%s %s at (%.3f, %.3f) um: %.3f um", rule, name, x, y, spacing))
  end
  puts("wide_spacing markers: #{markers.size}")

  exit(markers.empty? ? 0 : 1)
rescue SystemExit, SignalException
  raise
rescue Exception => error
  internal_error(error)
end
