# ---------------------------------------------------------------------------
# place_rows.tcl: fixed placement of the row cells between stripes
# ---------------------------------------------------------------------------

# Slots count upwards from the core's lower edge, two CoreSite rows each.
# Cells that share a slot go left to right in the order given.
set placements {
    data_term   4
    data_rx     4
    bias        6
    clock_term  8
    clock_rx    8
}

# TopMetal1 stripes of pdn.tcl, from the values that config.mk exports.
# Their centres sit at the offset from the core's edge and every half pitch
# after it, VSS and VDD in turn, and each carries via stacks down to every
# Metal1 rail.
set stripe_offset $::env(PERIVOLT_STRIPE_OFFSET)
set stripe_pitch  $::env(PERIVOLT_STRIPE_PITCH)
set stripe_width  $::env(PERIVOLT_STRIPE_WIDTH)
set stripe_margin 1.0

# Pass values as arguments, because the flow sources this file inside a
# procedure and its variables are not global

# --- rows -------------------------------------------------------------------

# CoreSite rows from the bottom
proc core_rows {block} {
    set rows {}
    foreach row [$block getRows] {
        if {[[$row getSite] getName] eq $::env(TEMPLATE_KIT_SITE)} {
            lappend rows [list [lindex [$row getOrigin] 1] $row]
        }
    }
    return [lsort -integer -index 0 $rows]
}

# Lower row of a slot
proc slot_row {rows slot} {
    set lower [lindex $rows [expr {2 * $slot}] 1]
    set upper [lindex $rows [expr {2 * $slot + 1}] 1]
    if {$lower eq "" || $upper eq ""} {
        error "slot $slot is outside the core"
    }
    if {[$lower getOrient] ne "R0" || [$upper getOrient] ne "MX"} {
        error "slot $slot has rows [$lower getOrient] and [$upper getOrient], not R0 and MX"
    }
    return $lower
}

# Refuse odd slots, because the floorplan alternates the PerivoltSlot rows
# too and only every other one is R0
proc check_slot_site {block row slot} {
    set y [lindex [$row getOrigin] 1]
    foreach other [$block getRows] {
        if {[[$other getSite] getName] eq $::env(TEMPLATE_SITE_NAME) && [lindex [$other getOrigin] 1] == $y} {
            if {[$other getOrient] ne "R0"} {
                error "slot $slot lies on an [$other getOrient] $::env(TEMPLATE_SITE_NAME) row"
            }
            return
        }
    }
    error "slot $slot has no $::env(TEMPLATE_SITE_NAME) row"
}

# --- stripe keep-outs -------------------------------------------------------

# Spans around each stripe
proc keepouts {core units offset pitch width margin} {
    set spans {}
    set step [expr {round($pitch * $units / 2)}]
    set half [expr {round(($width / 2 + $margin) * $units)}]
    for {set x [expr {[$core xMin] + round($offset * $units)}]} {$x - $half < [$core xMax]} {incr x $step} {
        lappend spans [list [expr {$x - $half}] [expr {$x + $half}]]
    }
    return $spans
}

# First site at or after x that clears each span
proc clear_x {spans x width row_x site} {
    while {1} {
        set moved $x
        foreach span $spans {
            lassign $span left right
            if {$moved < $right && $moved + $width > $left} {
                set moved $right
            }
        }
        set moved [expr {$row_x + (($moved - $row_x + $site - 1) / $site) * $site}]
        if {$moved == $x} {
            return $x
        }
        set x $moved
    }
}

# --- placement --------------------------------------------------------------

proc place_row_cells {placements spans} {
    set block [ord::get_db_block]
    set units [$block getDbUnitsPerMicron]
    set rows  [core_rows $block]

    foreach {name slot} $placements {
        set instance [$block findInst $name]
        if {$instance eq "NULL" || $instance eq ""} {
            error "instance $name is not in the netlist"
        }

        # Slot and site
        set row   [slot_row $rows $slot]
        check_slot_site $block $row $slot
        set site  [[$row getSite] getWidth]
        set width [[$instance getMaster] getWidth]
        lassign [$row getOrigin] row_x row_y

        # Next free place
        if {![info exists cursor($slot)]} {
            set cursor($slot) $row_x
        }
        set x [clear_x $spans $cursor($slot) $width $row_x $site]
        if {$x + $width > [[$row getBBox] xMax]} {
            error "$name does not fit in slot $slot"
        }

        # Fixed origin
        $instance setOrient R0
        $instance setOrigin $x $row_y
        $instance setPlacementStatus FIRM
        set cursor($slot) [expr {$x + $width}]

        utl::report [format "Placed %s at (%.3f, %.3f) R0 FIRM in slot %d" \
            $name [expr {double($x) / $units}] [expr {double($row_y) / $units}] $slot]
    }
}

set block [ord::get_db_block]
set spans [keepouts [$block getCoreArea] [$block getDbUnitsPerMicron] \
    $stripe_offset $stripe_pitch $stripe_width $stripe_margin]
place_row_cells $placements $spans
