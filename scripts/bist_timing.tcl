# ----------------------------------------------------------------------------
# bist_timing.tcl: routed segmora_bist slacks, both corners, derated
# ----------------------------------------------------------------------------

set results $::env(BIST_RESULTS)
set library $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design and parasitics
define_corners slow fast
read_liberty -corner slow $library/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $library/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_sdc $::env(BIST_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Constraint check, empty when every path is timed
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

# Worst slack, ns
foreach corner {slow fast} {
    puts "slack setup $corner [sta::worst_slack -max -corner $corner]"
    puts "slack hold $corner [sta::worst_slack -min -corner $corner]"
}

# Logic cells and their area, without fill, tap and decap
set block [ord::get_db_block]
set units [[$block getTech] getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[regexp {fill|tap|decap} [$master getName]]} {
        continue
    }
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $units / $units}]
}
puts "cells $cells"
puts "area $area"
