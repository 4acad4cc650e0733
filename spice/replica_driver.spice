* Replica driver, first stage at full size, the rest and the net at 1/6
.subckt replica_driver IN OUT VDD VSS

* stage 1, same size and load as the tile's
XMN1 S1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the tile driver's first stage
XMP1 S1 IN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the tile driver's first stage

* dummy gate, the other 5/6 of the tile's stage 2
* Gate-only devices, because the tile's stage 2 output barely moves while its input switches.
XMND VSS S1 VSS VSS sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ rest of the tile's stage-2 gate
XMPD VDD S1 VDD VDD sky130_fd_pr__pfet_01v8 w=11.2 l=0.15 ad=3.248 as=3.248 pd=22.98 ps=22.98 $ rest of the tile's stage-2 gate

* stage 2 at 1/6
XMN2 S2 S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 $ 1/6 of the tile stage
XMP2 S2 S1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.24 l=0.15 ad=0.6496 as=0.6496 pd=5.06 ps=5.06 $ 1/6 of the tile stage

* stage 3 at 1/6
XMN3 S3 S2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1/6 of the tile stage
XMP3 S3 S2 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1/6 of the tile stage

* stage 4 at 1/6
XMN4 NEAR S3 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1/6 of the tile stage
XMP4 NEAR S3 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1/6 of the tile stage

* scaled net, 1.2 kohm and 167 fF in all
* The resistor is met1 so that it follows the tile net's met3 over temperature
* (tc1 3.18e-3 against 3.42e-3 per K). At 0.145 um its width loss in the res
* corners moves it by the same fraction as the 0.3 um met3 (+51% high, -32%
* low). The 1.03 mm serpentine carries about 87 fF of its own (85 aF/um),
* shown as wire loads along it, so each end capacitor is reduced by half of it.
XCN NEAR VSS sky130_fd_pr__cap_mim_m3_1 w=4.31 l=4.31 $ 39.8 fF, near half of 1/6 less half the wire
RNET1 NEAR W1 sky130_fd_pr__res_generic_m1 w=0.145 l=256.45 $ 300 ohm, a quarter of the serpentine
RNET2 W1 W2 sky130_fd_pr__res_generic_m1 w=0.145 l=256.45 $ 300 ohm, a quarter of the serpentine
RNET3 W2 W3 sky130_fd_pr__res_generic_m1 w=0.145 l=256.45 $ 300 ohm, a quarter of the serpentine
RNET4 W3 OUT sky130_fd_pr__res_generic_m1 w=0.145 l=256.45 $ 300 ohm, a quarter of the serpentine

* estimated wire loads of the serpentine
Cwire_near NEAR VSS 10.9f
Cwire_1 W1 VSS 21.8f
Cwire_2 W2 VSS 21.8f
Cwire_3 W3 VSS 21.8f
Cwire_far OUT VSS 10.9f

* far half less the detector input (10.7 fF as drawn, enabled, at mid-swing) and the REF wiring (3 fF)
XCF OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.47 l=3.47 $ 26.1 fF, far half less half the wire, the detector input and wiring
.ends replica_driver
