# Runs in the flow's final session, on 6_final.odb with the flow's own extraction (OpenRCX) read.
set report [open $::env(REPORTS_DIR)/dael_corners.rpt w]

# WORST SLACK AT EACH CORNER
set ns [expr {[sta::unit_scale time] / 1e-9}]
puts $report "clock clk period_ns [format %.4f [expr {[get_property [get_clocks clk] period] * $ns}]]"
foreach corner $::env(CORNERS) {
    set setup [expr {[worst_slack -max -scene $corner] * $ns}]
    set hold [expr {[worst_slack -min -scene $corner] * $ns}]
    puts $report "corner $corner setup_slack_ns [format %.4f $setup] hold_slack_ns [format %.4f $hold]"
}

# SIZE
# Fillers, decaps and well taps are left out of the count and the area, and so are hardened tiles,
# which their own run reports. The tiles line counts them.
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
set tiles {}
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] eq "BLOCK"} {
        lappend tiles [$inst getName]
        continue
    }
    if {[regexp {^(FILLER|DECAP|TAPCELL)} [$master getName]]} continue
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $micron / $micron}]
puts $report "size cells $cells cell_area_um2 [format %.1f $area] core_area_um2 [format %.1f $core_area]"
puts $report "tiles [llength $tiles]"
close $report

# PATHS ACROSS THE TILES
# Each tile is timed from its abstract's Liberty model at each corner. The worst path into a tile
# ends at one of its input pins, and the worst path out of one passes one of its output pins. A path
# end gives its slack in seconds, where worst_slack gives the Liberty's unit.
if {[llength $tiles]} {
    set report [open $::env(REPORTS_DIR)/dael_tiles.rpt w]
    set inputs {}
    set outputs {}
    foreach tile $tiles {
        foreach pin [get_pins -of_objects [get_cells $tile]] {
            set direction [get_property $pin direction]
            if {$direction eq "input" && ![get_property $pin is_clock]} { lappend inputs $pin }
            if {$direction eq "output"} { lappend outputs $pin }
        }
    }
    puts $report "tiles [llength $tiles] input_pins [llength $inputs] output_pins [llength $outputs]"
    foreach corner $::env(CORNERS) {
        foreach {side pins option} [list into $inputs -to out_of $outputs -through] {
            set slacks {}
            foreach check {max min} {
                set ends [find_timing_paths {*}$option $pins -path_delay $check -scene $corner -group_path_count 1]
                lappend slacks [expr {[llength $ends] ? [format %.4f [expr {[[lindex $ends 0] slack] / 1e-9}]] : "none"}]
            }
            puts $report "corner $corner $side setup_slack_ns [lindex $slacks 0] hold_slack_ns [lindex $slacks 1]"
        }
    }
    close $report
    foreach corner $::env(CORNERS) {
        foreach {side pins option} [list into $inputs -to out_of $outputs -through] {
            report_checks {*}$option $pins -path_delay max -scene $corner -fields {input_pins} \
                -format full_clock_expanded > $::env(REPORTS_DIR)/dael_tiles_${side}_$corner.rpt
        }
    }
}

# CONSTRAINTS AS THE SESSION HOLDS THEM
write_sdc $::env(REPORTS_DIR)/dael_final.sdc
