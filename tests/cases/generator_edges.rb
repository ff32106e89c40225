# encoding: utf-8
# ---------------------------------------------------------------------------
# generator_edges.rb: limits of the diode plan and template helpers
# ---------------------------------------------------------------------------

require_relative "../../layout/diode_array"
require_relative "../../layout/template"

def expect_raise(label)
  yield
  puts "#{label}: accepted"
rescue StandardError => error
  puts "#{label}: refused (#{error.class})"
end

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
puts "clear 1.0 to 1.2: #{template.rail_band_clear?(1.0, 1.2)}"
puts "clear 0.4 to 0.6: #{template.rail_band_clear?(0.4, 0.6)}"
puts "implant 0.47 to 11.53: #{template.implant_clear?(0.47, 11.53, 12.0)}"
puts "implant 0.465 to 11.53: #{template.implant_clear?(0.465, 11.53, 12.0)}"
puts "implant 0.47 to 11.535: #{template.implant_clear?(0.47, 11.535, 12.0)}"
puts "nmos bands: #{template.nmos_bands.inspect}"
puts "grid 17: #{template.grid_y(17)}"
expect_raise("grid 18") { template.grid_y(18) }
