* Tile clock driver on VDD_DRV, four tapered stages
.subckt tile_driver IN OUT VDD_DRV VSS

* stage 1, light load on the fine line
XMN1 S1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper of about 2.7
XMP1 S1 IN VDD_DRV VDD_DRV sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for equal edges

* stage 2, sized so that its 1/16 copy in the replica is the minimum width
XMN2 S2 S1 VSS VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ taper of about 2.7
XMP2 S2 S1 VDD_DRV VDD_DRV sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46 $ twice the NMOS for equal edges

* stage 3, fanout about 2.7
XMN3 S3 S2 VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ taper of about 2.7
XMP3 S3 S2 VDD_DRV VDD_DRV sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ twice the NMOS for equal edges

* stage 4, far-end rise under 500 ps at ss_cold on the lowered supply
XMN4 OUT S3 VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ taper of about 2.7
XMP4 OUT S3 VDD_DRV VDD_DRV sky130_fd_pr__pfet_01v8 w=96 l=0.15 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ twice the NMOS for equal edges
.ends tile_driver
