set corner $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

read_liberty $::env(FLOW_LIBERTY)
read_db $results/5_route.odb

# extraction
# the corner's RC rules from the PDK, so slow times with maximum RC and fast with minimum
set spef $results/6_$corner.spef
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RC_RULES)
write_spef $spef

# constraints
# Sourced with the tree built, so that the port delays take the reference register.
# The SPEF is read after them, because a load set after the parasitics is timed wrongly.
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $spef

set timing $reports/timing_$corner.rpt
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} > $timing
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} >> $timing
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $timing
report_clock_skew >> $timing

if {$corner eq "typical"} {
    set block [ord::get_db_block]
    set dbu [$block getDbUnitsPerMicron]
    set area 0.0
    set cells 0
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        if {[string match "sg13g2_fill_*" [$master getName]]} continue
        set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
        incr cells
    }
    set die [$block getDieArea]
    figure cell_area_um2 $area
    figure die_area_um2 [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]
    figure cell_count $cells

    # power with the timer's default activity on the data inputs
    set power_file $reports/power_typical.json
    report_power -format json > $power_file
    set file [open $power_file]
    set text [read $file]
    close $file
    if {![regexp {"Total"\s*:\s*\{[^\}]*"total"\s*:\s*([-0-9.eE+]+)} $text -> total]} {
        puts stderr "no total power in $power_file"
        exit 1
    }
    figure power_typical_mw [expr {$total * 1e3}]

    set antennas [check_antennas -report_file $reports/antennas.rpt]
    figure antenna_violations $antennas
} else {
    set setup [sta::worst_slack_cmd max]
    set hold [sta::worst_slack_cmd min]
    foreach value [list $setup $hold] {
        if {abs($value) > 1e3} {
            puts stderr "no constrained path was timed at the $corner corner"
            exit 1
        }
    }
    figure setup_slack_${corner}_ns [sta::time_sta_ui $setup]
    figure hold_slack_${corner}_ns [sta::time_sta_ui $hold]
}
