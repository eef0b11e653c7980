# Logic power at the typical corner from a VCD of its inputs, on the routed block or a netlist

read_liberty $::env(LIBERTY)
if {[info exists ::env(DESIGN_ODB)]} {
    read_db $::env(DESIGN_ODB)
    read_spef $::env(DESIGN_SPEF)
} else {
    read_lef $::env(TECH_LEF)
    read_lef $::env(CELL_LEF)
    read_verilog $::env(DESIGN_NETLIST)
    link_design comtaf_logic
}
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# Activity of the inputs from the record, carried through the logic by OpenSTA
read_vcd -scope comtaf_logic $::env(VCD)
report_activity_annotation -report_annotated > $::env(REPORT_DIR)/activity.rpt
report_power -digits 6 > $::env(REPORT_DIR)/power.rpt
puts "logic_power_w = [lindex [sta::design_power [sta::cmd_scene]] 3]"
