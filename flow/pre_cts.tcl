# Tree for the second gate's clock only
# The ungated CLK reaches just the first gating cell and the prescaler's
# first stage. A tree on it would run at the full rate while tracking, so
# the builder is given a gating cell's output as its root. The first gate
# drives its nine sinks (the synchronisers and the second gate) directly,
# because a tree there delays every gated flop and the decode launched from
# the ungated first stage then needs more hold delay.
set gates [get_cells -quiet -filter "ref_name == sky130_fd_sc_hd__dlclkp_1" *]
if {[llength $gates] != 2} {
  error "pre_cts: expected two gating cells, found [llength $gates]"
}
set gated_nets {}
foreach gate $gates {
  if {[get_full_name $gate] eq "core_gate.gating_cell"} {
    lappend gated_nets [get_full_name [get_nets -of_objects [get_pins -of_objects $gate -filter "direction == output"]]]
  }
}
if {[llength $gated_nets] != 1} {
  error "pre_cts: no second gating cell among [lmap gate $gates {get_full_name $gate}]"
}

# The gated tree runs only in wakes while tracking, but small buffers still
# keep its share of the tracking current down
set ::env(CTS_ARGS) [list -sink_clustering_enable -repair_clock_nets -clk_nets [join $gated_nets] \
  -root_buf sky130_fd_sc_hd__clkbuf_4 -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4} \
  -dont_use_dummy_load]
