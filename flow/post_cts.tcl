# Port budgets against the built tree, then the timing repair that CTS skipped
set ::clock_tree_built 1
source $::env(CONSTRAINTS_SDC)
estimate_parasitics -placement

# The prescaler's outputs toggle at up to 25 MHz, where a hold buffer would
# cost more than a microamp. Keeping them untouched makes the repair delay
# the paths after the decode, whose nets move a few times an interval.
set_dont_touch [get_nets -of_objects [get_pins -of_objects \
  [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dfrbp_*" prescaler*] -filter "direction == output"]]

repair_timing_helper
detailed_placement
check_placement -verbose
