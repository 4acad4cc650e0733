# Tree for the gated clock only
# The ungated CLK reaches just the gating cell and the prescaler's first
# stage. A tree on it would run at the full rate while tracking, so the
# builder is given the gating cell's output as its one root.
set gates [get_cells -quiet -filter "ref_name == sky130_fd_sc_hd__dlclkp_1" *]
if {[llength $gates] != 1} {
  error "pre_cts: expected one gating cell, found [llength $gates]"
}
set gated_net [get_nets -of_objects [get_pins -of_objects $gates -filter "direction == output"]]

# The gated tree runs only in wakes and polls while tracking, but small
# buffers still keep its share of the tracking current down
set ::env(CTS_ARGS) [list -sink_clustering_enable -repair_clock_nets -clk_nets [get_full_name $gated_net] \
  -root_buf sky130_fd_sc_hd__clkbuf_4 -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4} \
  -dont_use_dummy_load]
