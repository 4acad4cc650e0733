# Controller power while tracking, in openroad on the routed design at the
# typical Liberty, with the activity of the netlist simulation in POWER_VCD

foreach name {POWER_RESULTS POWER_LIBERTY POWER_SDC POWER_VCD POWER_SCOPE POWER_REPORTS} {
  if {![info exists ::env($name)]} {
    error "power: $name is not set"
  }
}
set results $::env(POWER_RESULTS)
set reports $::env(POWER_REPORTS)

read_db [file join $results 6_final.odb]
read_liberty $::env(POWER_LIBERTY)
read_spef [file join $results 6_final.spef]
set ::clock_tree_built 1
source $::env(POWER_SDC)

read_vcd -scope $::env(POWER_SCOPE) $::env(POWER_VCD)
report_activity_annotation -report_unannotated > [file join $reports annotation.rpt]
report_power -digits 6 > [file join $reports power.rpt]

# Cell and flop counts, physical cells aside, and the capacitance of the CLK
# net. report_power leaves that net's switching to its driver, the clock
# input, so it is given beside the controller's own power.
set cells [get_cells -filter "ref_name !~ *__fill* && ref_name !~ *__tap* && ref_name !~ *__decap*" *]
set clock_net [get_nets CLK]
set clock_farads [expr {[$clock_net pin_capacitance [sta::cmd_scene] max] + [$clock_net wire_capacitance [sta::cmd_scene] max]}]
set channel [open [file join $reports counts.txt] w]
puts $channel "cells = [llength $cells]"
puts $channel "flops = [llength [all_registers -cells -edge_triggered]]"
puts $channel "clock_net_ff = [format %.4f [expr {$clock_farads * 1e15}]]"
close $channel
