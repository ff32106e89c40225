# ---------------------------------------------------------------------------
# pdn.tcl: demonstrator power grid with wide stripe gaps
# ---------------------------------------------------------------------------

# The platform's grid with the TopMetal1 and TopMetal2 stripes set by
# config.mk, whose gaps hold the widest row cell; place_rows.tcl reads the
# same values

# --- global connections -----------------------------------------------------

add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# --- voltage domain ---------------------------------------------------------

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# --- grid -------------------------------------------------------------------

set stripe_offset $::env(PERIVOLT_STRIPE_OFFSET)
set stripe_pitch  $::env(PERIVOLT_STRIPE_PITCH)
set stripe_width  $::env(PERIVOLT_STRIPE_WIDTH)
set cross_pitch   $::env(PERIVOLT_CROSS_PITCH)
set rail_layer    $::env(TEMPLATE_RAIL_LAYER)
set rail_width    $::env(TEMPLATE_RAIL_WIDTH)
set rail_pitch    $::env(TEMPLATE_CELL_HEIGHT)

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
add_pdn_ring -grid {grid} -layers {TopMetal1 TopMetal2} -widths {5.0} -spacings {2.0} \
  -core_offsets {4.5} -connect_to_pads
add_pdn_stripe -grid {grid} -layer $rail_layer -width $rail_width -pitch $rail_pitch -offset {0} -followpins \
  -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width $stripe_width -pitch $stripe_pitch \
  -offset $stripe_offset -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {TopMetal2} -width $stripe_width -pitch $cross_pitch \
  -offset $stripe_offset -extend_to_core_ring
add_pdn_connect -grid {grid} -layers [list $rail_layer TopMetal1]
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}
