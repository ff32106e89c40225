# encoding: utf-8
# ---------------------------------------------------------------------------
# generator_edges.rb: limits of the diode plan and template helpers
# ---------------------------------------------------------------------------

require_relative "../../layout/diode_array"
require_relative "../../layout/template"
require_relative "expect"

# diode plan: N+ to p+ space at Act.b and just under it
expect_raise("gap 0.72") { Perivolt::DiodeArray::Plan.new(width: 0.48, length: 0.48, columns: 2, rows: 2, gap: 0.72) }
expect_raise("gap 0.715") { Perivolt::DiodeArray::Plan.new(width: 0.48, length: 0.48, columns: 2, rows: 2, gap: 0.715) }

# template widths and tracks
template = Perivolt::Template
expect_raise("width 12.0") { template.check_width(12.0) }
expect_raise("width 12.01") { template.check_width(12.01) }
expect_raise("track 8") { template.track_y(8) }
puts "sites 25: #{template.width_for_sites(25)}"
puts "track 3: #{template.track_y(3)} mirror #{template.mirror_y(template.track_y(3))}"
puts "track 7: #{template.track_y(7)} mirror #{template.mirror_y(template.track_y(7))}"

# rail bands: 0.50 um on Via1 to Via4 and Metal2 to Metal4, 0.60 um on
# Metal5, none allowed on TopVia1 and above
puts "clear Metal2 1.0 to 1.2: #{template.rail_band_clear?("Metal2", 1.0, 1.2)}"
puts "clear Metal2 0.4 to 0.6: #{template.rail_band_clear?("Metal2", 0.4, 0.6)}"
puts "clear Metal2 0.5 to 1.0: #{template.rail_band_clear?("Metal2", 0.5, 1.0)}"
puts "clear Metal2 0.495 to 1.0: #{template.rail_band_clear?("Metal2", 0.495, 1.0)}"
puts "clear Via1 3.0 to 3.28: #{template.rail_band_clear?("Via1", 3.0, 3.28)}"
puts "clear Via1 3.0 to 3.285: #{template.rail_band_clear?("Via1", 3.0, 3.285)}"
puts "clear Metal5 0.6 to 1.0: #{template.rail_band_clear?("Metal5", 0.6, 1.0)}"
puts "clear Metal5 0.595 to 1.0: #{template.rail_band_clear?("Metal5", 0.595, 1.0)}"
puts "clear TopMetal1 1.5 to 2.0: #{template.rail_band_clear?("TopMetal1", 1.5, 2.0)}"
expect_raise("clear Metal1") { template.rail_band_clear?("Metal1", 1.5, 2.0) }

# implant inset, device bands and the track grid
puts "implant 0.47 to 11.53: #{template.implant_clear?(0.47, 11.53, 12.0)}"
puts "implant 0.465 to 11.53: #{template.implant_clear?(0.465, 11.53, 12.0)}"
puts "implant 0.47 to 11.535: #{template.implant_clear?(0.47, 11.535, 12.0)}"
puts "nmos bands: #{template.nmos_bands.inspect}"
puts "grid 17: #{template.grid_y(17)}"
expect_raise("grid 18") { template.grid_y(18) }
