* Replica driver, first stage at full size, the rest and the net at 1/16
.subckt replica_driver IN OUT VDD VSS

* stage 1, same size and load as the tile's
XMN1 S1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the tile driver's first stage
XMP1 S1 IN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the tile driver's first stage

* dummy gate, the other 15/16 of the tile's stage 2
* Gate-only devices, because the tile's stage 2 output barely moves while its input switches.
XMND VSS S1 VSS VSS sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ rest of the tile's stage-2 gate
XMPD VDD S1 VDD VDD sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 ad=3.654 as=3.654 pd=25.78 ps=25.78 $ rest of the tile's stage-2 gate

* stage 2 at 1/16
XMN2 S2 S1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1/16 of the tile stage
XMP2 S2 S1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 1/16 of the tile stage

* stage 3 at 1/16
XMN3 S3 S2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.125 l=0.15 ad=0.32625 as=0.32625 pd=2.83 ps=2.83 $ 1/16 of the tile stage
XMP3 S3 S2 VDD VDD sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ 1/16 of the tile stage

* stage 4 at 1/16
XMN4 NEAR S3 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1/16 of the tile stage
XMP4 NEAR S3 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1/16 of the tile stage

* scaled net, 3.2 kohm between two halves of 31.25 fF
* li keeps the resistor short; its temperature coefficient is lower than met3's, so REF runs about 6 ps early at ff_hot.
XCN NEAR VSS sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8 $ 31.25 fF, 1/16 of the near half
RNET NEAR OUT sky130_fd_pr__res_generic_l1 w=0.5 l=134.5 $ 3.2 kohm, 16 times the net
* far half less the detector input (about 7 fF as drawn) and the REF wiring (3 fF)
XCF OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.12 l=3.12 $ far half less the detector input and wiring
.ends replica_driver
