* Tile clock net, bench model: pi section on kit metal and MIM devices
* cnet is the total net capacitance; rnet is set by the met3 run length
.subckt tile_net NEAR FAR VSS cnet=1p
.param side = {sqrt(cnet/2/2e-15) - 0.15}

* near-end half of the net capacitance
XCN NEAR VSS sky130_fd_pr__cap_mim_m3_1 w={side} l={side}

* 200 ohm at nominal: 0.3 um met3, about 4000 squares
RNET NEAR FAR sky130_fd_pr__res_generic_m3 w=0.3 l=1196

* far-end half
XCF FAR VSS sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
.ends tile_net
