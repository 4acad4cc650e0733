# Trees for the gated clocks only
# The ungated CLK reaches just the first gating cell and the prescaler's
# first stage. A tree on it would run at the full rate while tracking, so
# the builder is given the gating cells' outputs as its roots.
set gates [get_cells -quiet -filter "ref_name == sky130_fd_sc_hd__dlclkp_1" *]
if {[llength $gates] != 2} {
  error "pre_cts: expected two gating cells, found [llength $gates]"
}
set gated_nets {}
foreach gate $gates {
  lappend gated_nets [get_full_name [get_nets -of_objects [get_pins -of_objects $gate -filter "direction == output"]]]
}

# The gated trees run only in wakes and polls while tracking, but small
# buffers still keep their share of the tracking current down
set ::env(CTS_ARGS) [list -sink_clustering_enable -repair_clock_nets -clk_nets [join $gated_nets] \
  -root_buf sky130_fd_sc_hd__clkbuf_4 -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4} \
  -dont_use_dummy_load]
