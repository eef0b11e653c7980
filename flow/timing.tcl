# One corner of the routed block: extraction, timing and figures

set corner $::env(CORNER)
set out $::env(STA_DIR)

read_liberty $::env(CORNER_LIB)
read_db $::env(FINAL_ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $out/$corner.spef
read_spef $out/$corner.spef
report_parasitic_annotation > $out/$corner.annotation.rpt

# Reports
check_setup -verbose > $out/$corner.check_setup.rpt
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 > $out/$corner.setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 > $out/$corner.hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/$corner.drv.rpt

# An unconstrained design still reports a slack, of 1e30
if {[file size $out/$corner.check_setup.rpt] > 0} {
    error "check_setup at $corner is not clean, see $out/$corner.check_setup.rpt"
}
set setup [worst_slack -max]
set hold [worst_slack -min]
if {abs($setup) > 100 || abs($hold) > 100} {
    error "no constrained path at $corner"
}

set figures [open $out/$corner.figures w]
puts $figures "setup_slack_${corner}_ns = [format %.4f $setup]"
puts $figures "hold_slack_${corner}_ns = [format %.4f $hold]"

# Typical corner only: power at a fixed activity. The comparator words
# change on one clock in ten on average, reset stays released, and OpenSTA
# carries that activity through the logic.
if {$corner eq "typical"} {
    set_power_activity -input -activity 0.1
    set_power_activity -input_port rst_n -activity 0.0
    report_power -digits 6 > $out/$corner.power.rpt
    set total [lindex [sta::design_power [sta::cmd_scene]] 3]
    puts $figures "power_uw = [format %.3f [expr {$total * 1e6}]]"
}

# Cells with signal pins, so taps, decaps and fillers are left out
if {$corner eq "slow"} {
    set count 0
    set area 0.0
    foreach inst [[ord::get_db_block] getInsts] {
        set master [$inst getMaster]
        foreach term [$master getMTerms] {
            if {[$term getSigType] in {SIGNAL CLOCK}} {
                incr count
                set area [expr {$area + [$master getWidth] * [$master getHeight]}]
                break
            }
        }
    }
    set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
    puts $figures "cell_count = $count"
    puts $figures "cell_area_um2 = [format %.1f [expr {$area / $dbu / $dbu}]]"
}
close $figures
