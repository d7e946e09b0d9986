# ==============================================================================
# timing.tcl  Routed posy_search at one corner, derated
# ==============================================================================

set corner $::env(POSY_CORNER)

read_liberty $::env(POSY_LIBERTY)
read_db      $::env(POSY_ODB)

# The SDC's set_load is only timed right once the SPEF is read after it, and
# its port delays need the tree's latencies, so the SPEF is read twice
read_spef $::env(POSY_SPEF)
set ::clock_tree_built 1
source $::env(POSY_SDC)
read_spef $::env(POSY_SPEF)

set sta_recovery_removal_checks_enabled 1

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

if {![check_setup -verbose]} {
    puts stderr "timing: check_setup is not clean at $corner"
    exit 1
}

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold  [sta::time_sta_ui [sta::worst_slack_cmd min]]

# a side with no constrained path reports an infinite slack
foreach {name value} [list setup $setup hold $hold] {
    if {abs($value) > 1e6} {
        puts stderr "timing: no constrained $name path at $corner"
        exit 1
    }
}

set block [ord::get_db_block]
set dbu   [$block getDbUnitsPerMicron]

set cells 0
set area  0.0
set kinds [dict create]
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    dict incr kinds [$master getType]
    if {[$master getType] eq "CORE"} {
        incr cells
        set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
    }
}
dict for {kind count} $kinds { puts "instances of class $kind: $count" }

set die [$block getDieArea]

puts "corner = $corner"
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
puts "cells = $cells"
puts [format "cell_area_um2 = %.2f" $area]
puts [format "die_area_um2 = %.2f" [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]]
