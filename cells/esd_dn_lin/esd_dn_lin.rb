# encoding: utf-8
# ---------------------------------------------------------------------------
# esd_dn_lin.rb: four linear N+ stripes of 0.48 um
# ---------------------------------------------------------------------------

require_relative "../../layout/diode_array"

plan = Perivolt::DiodeArray::Plan.new(width: 0.48, length: 16.67, columns: 4, rows: 1, gap: 0.72)
Perivolt::DiodeArray.write("esd_dn_lin", plan, $output || "build/gds/esd_dn_lin.gds")
