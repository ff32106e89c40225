# encoding: utf-8
# ---------------------------------------------------------------------------
# tap_gaps.rb: template VDD tap with gaps for crossings
# ---------------------------------------------------------------------------

require_relative "../../layout/kit"
require_relative "../../layout/template"
require_relative "expect"

kit      = Perivolt::Kit
template = Perivolt::Template

# Activ and contacts under each rail, in the cell's um
def report(layout, cell, y)
  activ = RBA::Region.new(cell.begin_shapes_rec(Perivolt::Kit.layer(layout, :activ)))
  cuts  = RBA::Region.new(cell.begin_shapes_rec(Perivolt::Kit.layer(layout, :cont)))
  band  = RBA::Region.new(RBA::Box.new(-1000, ((y - 0.2) * 1000).round, 100_000, ((y + 0.2) * 1000).round))
  spans = (activ & band).merged.each.map { |shape| format("%.3f-%.3f", shape.bbox.left / 1000.0, shape.bbox.right / 1000.0) }
  count = (cuts & band).count
  puts "rail #{y}: activ #{spans.join(' ')} contacts #{count}"
end

# two gaps of 1.0 um and 0.5 um
layout = kit.new_layout
cell = layout.create_cell("tap_gaps")
template.draw(layout, cell, 10, vdd_gaps: [[2.0, 3.0], [0.60, 1.10]])
template.rail_y.each { |y| report(layout, cell, y) }

# gaps that leave the cell, have no width, or leave a sliver of Activ
expect_raise("gap 4.0 to 4.5") { template.tap_spans(4.8, [[4.0, 4.5]]) }
expect_raise("gap 4.0 to 4.65") { template.tap_spans(4.8, [[4.0, 4.65]]) }
expect_raise("gap 4.0 to 4.66") { template.tap_spans(4.8, [[4.0, 4.66]]) }
expect_raise("gap 4.5 to 4.9") { template.tap_spans(4.8, [[4.5, 4.9]]) }
expect_raise("gap 3.0 to 3.0") { template.tap_spans(4.8, [[3.0, 3.0]]) }

# a gap that leaves a piece of tap too short for a contact
cut = kit.new_layout
expect_raise("piece 0.00 to 0.30") { template.draw(cut, cut.create_cell("piece"), 10, vdd_gaps: [[0.30, 1.00]]) }
expect_raise("piece 0.00 to 0.40") { template.draw(cut, cut.create_cell("whole"), 10, vdd_gaps: [[0.40, 1.00]]) }
