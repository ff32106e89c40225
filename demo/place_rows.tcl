# ---------------------------------------------------------------------------
# place_rows.tcl: fixed placement of the row cells under the stripes
# ---------------------------------------------------------------------------

# Slots count upwards from the core's lower edge, two CoreSite rows each.
# Stripes count from the core's left edge, VSS first. Each cell puts the
# x given in um, or its centre, on its stripe's centre line and moves back
# inside the core where it would leave it. clock_rx puts its crossings of
# the VDD rail under the VDD stripe, so the routed check sees a via stack
# over them.
set placements {
    data_term    4  0  centre
    data_rx      4  2  centre
    bias         6  1  centre
    clock_term   8  2  centre
    clock_rx    10  1  28.04
}

# Stripes of the grid script that the flow runs, the platform's own
set grid_script  $::env(PDN_TCL)
set stripe_layer TopMetal1

# Pass values as arguments, because the flow sources this file inside a
# procedure and its variables are not global

# --- grid script ------------------------------------------------------------

# Run the grid script in a child interpreter whose pdn commands only keep
# their arguments, so the stripes follow the script without a copy of it
proc grid_commands {path} {
    set child [interp create]
    interp eval $child {
        set ::commands {}
        proc record {name args} {
            lappend ::commands [list $name $args]
        }
        foreach name {set_voltage_domain define_pdn_grid add_pdn_stripe} {
            interp alias {} $name {} record $name
        }
        proc unknown {args} {}
    }
    if {[catch {interp eval $child [list source $path]} message]} {
        interp delete $child
        error "$path did not run: $message"
    }
    set commands [interp eval $child {set ::commands}]
    interp delete $child
    return $commands
}

proc option {words name default} {
    set index [lsearch -exact $words $name]
    if {$index < 0} {
        return $default
    }
    return [lindex $words [expr {$index + 1}]]
}

# Width, pitch and offset of the layer's stripes and their nets in turn.
# define_pdn_grid starts with the ground net unless told otherwise.
proc stripe_values {path layer} {
    set stripes {}
    set first   GROUND
    set nets    {}
    foreach command [grid_commands $path] {
        lassign $command name words
        switch $name {
            set_voltage_domain {
                set nets [dict create POWER [option $words -power {}] GROUND [option $words -ground {}]]
            }
            define_pdn_grid {
                set first [option $words -starts_with $first]
            }
            add_pdn_stripe {
                if {[option $words -layer {}] eq $layer} {
                    lappend stripes $words
                }
            }
        }
    }
    if {[llength $stripes] != 1} {
        error "$path has [llength $stripes] $layer stripe commands, not one"
    }
    set words [lindex $stripes 0]
    foreach name {-spacing -number_of_straps -nets} {
        if {[lsearch -exact $words $name] >= 0} {
            error "$path gives $layer stripes $name, which this script does not read"
        }
    }
    set first [option $words -starts_with $first]
    if {$nets eq "" || [dict get $nets POWER] eq "" || [dict get $nets GROUND] eq ""} {
        error "$path sets no voltage domain with a power and a ground net"
    }
    set values {}
    foreach name {-width -pitch -offset} {
        set value [option $words $name {}]
        if {![string is double -strict $value]} {
            error "$path gives $layer stripes no number for $name"
        }
        lappend values $value
    }
    set second [expr {$first eq "GROUND" ? "POWER" : "GROUND"}]
    return [list {*}$values [list [dict get $nets $first] [dict get $nets $second]]]
}

# --- stripes ----------------------------------------------------------------

# Extent and net of each stripe. The grid puts the first centre line at
# the offset from the core's left edge and, with no spacing given, the
# nets half a pitch apart.
proc stripes {core units values} {
    lassign $values width pitch offset nets
    set spans {}
    set step [expr {round($pitch * $units / 2)}]
    set half [expr {round($width * $units / 2)}]
    set turn 0
    for {set x [expr {[$core xMin] + round($offset * $units)}]} {$x < [$core xMax]} {incr x $step} {
        lappend spans [list [expr {$x - $half}] [expr {$x + $half}] [lindex $nets $turn]]
        set turn [expr {1 - $turn}]
    }
    return $spans
}

proc under {spans left right} {
    set found {}
    foreach span $spans {
        lassign $span low high net
        if {$left < $high && $right > $low} {
            lappend found $span
        }
    }
    return $found
}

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

# --- placement --------------------------------------------------------------

proc place_row_cells {placements spans} {
    set block [ord::get_db_block]
    set units [$block getDbUnitsPerMicron]
    set rows  [core_rows $block]

    foreach {name slot stripe at} $placements {
        set instance [$block findInst $name]
        if {$instance eq "NULL" || $instance eq ""} {
            error "instance $name is not in the netlist"
        }
        if {$stripe < 0 || $stripe >= [llength $spans]} {
            error "$name asks for stripe $stripe, and the core holds [llength $spans]"
        }

        # Slot and site
        set row   [slot_row $rows $slot]
        check_slot_site $block $row $slot
        set site  [[$row getSite] getWidth]
        set width [[$instance getMaster] getWidth]
        lassign [$row getOrigin] row_x row_y
        set row_end [[$row getBBox] xMax]

        # On the stripe, on a site, inside the row
        lassign [lindex $spans $stripe] low high
        set at [expr {$at eq "centre" ? $width / 2 : round($at * $units)}]
        if {$at < 0 || $at > $width} {
            error "$name puts a point outside the cell on stripe $stripe"
        }
        set x [expr {($low + $high) / 2 - $at}]
        set x [expr {$row_x + round(double($x - $row_x) / $site) * $site}]
        set x [expr {max($row_x, min($x, $row_end - $width))}]
        if {$x + $width > $row_end} {
            error "$name does not fit in slot $slot"
        }

        # Clear of the cells already in the slot
        if {[info exists taken($slot)]} {
            foreach other $taken($slot) {
                lassign $other other_name left right
                if {$x < $right && $x + $width > $left} {
                    error "$name overlaps $other_name in slot $slot"
                }
            }
        }
        lappend taken($slot) [list $name $x [expr {$x + $width}]]

        # Fixed origin
        $instance setOrient R0
        $instance setOrigin $x $row_y
        $instance setPlacementStatus FIRM

        # Stripes over it
        set master [[$instance getMaster] getName]
        if {![info exists nets($master)]} {
            set nets($master) {}
        }
        set found {}
        foreach span [under $spans $x [expr {$x + $width}]] {
            lassign $span low high net
            lappend found [format "%s %.3f" $net [expr {($low + $high) / 2.0 / $units}]]
            lappend nets($master) $net
        }
        utl::report [format "Placed %s at (%.3f, %.3f) R0 FIRM in slot %d, under %s" \
            $name [expr {double($x) / $units}] [expr {double($row_y) / $units}] $slot \
            [expr {$found eq "" ? "no stripe" : [join $found ", "]}]]
    }

    # Each kind under a stripe of each net
    set supplies [lsort -unique [lmap span $spans {lindex $span 2}]]
    foreach master [lsort [array names nets]] {
        foreach net $supplies {
            if {[lsearch -exact $nets($master) $net] < 0} {
                error "no $master lies under a $net stripe"
            }
        }
    }
}

set block [ord::get_db_block]
set spans [stripes [$block getCoreArea] [$block getDbUnitsPerMicron] [stripe_values $grid_script $stripe_layer]]
place_row_cells $placements $spans
