* Veelock deskew channel, top level
.subckt deskew VDD VSS VDD_DRV VDD_FB IBIAS CLK_IN CLK_TILE CLK_FB
+ COARSE4 COARSE3 COARSE2 COARSE1 COARSE0 FINE4 FINE3 FINE2 FINE1 FINE0
+ BPD_EN CLK_EN LATE EARLY CLK_CTRL

* input, bias
Xinput CLK_IN CLK_EN path_in_tile path_in_replica CLK_CTRL VDD VSS clock_input
Xbias IBIAS vbn vbp VDD VSS bias

* tile path
Xdac_tile vbp COARSE4 COARSE3 COARSE2 COARSE1 COARSE0 vsn_tile vsp_tile VDD VSS coarse_dac
Xcoarse_tile path_in_tile coarse_out_tile vsn_tile vsp_tile VDD VSS coarse_line
Xfine_tile coarse_out_tile fine_out_tile FINE4 FINE3 FINE2 FINE1 FINE0 vbn VDD VSS fine_line
Xdriver fine_out_tile CLK_TILE VDD_DRV VSS tile_driver

* replica path, codes tied to 16
Xdac_replica vbp VDD VSS VSS VSS VSS vsn_replica vsp_replica VDD VSS coarse_dac
Xcoarse_replica path_in_replica coarse_out_replica vsn_replica vsp_replica VDD VSS coarse_line
Xfine_replica coarse_out_replica fine_out_replica VDD VSS VSS VSS VSS vbn VDD VSS fine_line
Xreplica fine_out_replica ref VDD VSS replica_driver

* detector
Xbpd ref CLK_FB BPD_EN LATE EARLY VDD VDD_FB VSS bpd

* estimated wire loads
Cwire_vbn vbn VSS 20f
Cwire_path_in_tile path_in_tile VSS 4f
Cwire_path_in_replica path_in_replica VSS 4f
Cwire_clk_fb CLK_FB VSS 5f
Cwire_late LATE VSS 3f
Cwire_early EARLY VSS 3f
Cwire_clk_ctrl CLK_CTRL VSS 3f
.ends deskew
