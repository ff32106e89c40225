# encoding: utf-8
# ---------------------------------------------------------------------------
# esd_dn_sq.rb: 140 square N+ segments of 0.48 um
# ---------------------------------------------------------------------------

require_relative "../../layout/diode_array"

plan = Perivolt::DiodeArray::Plan.new(width: 0.48, length: 0.48, columns: 10, rows: 14, gap: 0.72)
Perivolt::DiodeArray.write("esd_dn_sq", plan, $output || "build/gds/esd_dn_sq.gds")
