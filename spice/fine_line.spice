.subckt fine_line IN OUT F4 F3 F2 F1 F0 VBN VDD VSS

* Local bias copy. It takes 1 uA from VBN and makes its own VFN, so the limiters'
* switching kicks land on VFN and never on the DACs' gate line.
XFREF VFP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 mult=5 $ five bias fingers, 1 uA
XFPD VFP VFP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long diode at 1 uA
XFPM VFN VFP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ two fingers, 2 uA into VFN
XFND VFN VFN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long diode, VFN near 0.98 V at 2 uA

* Bit inverters scale with the bit. Each one carries its varactors' channel charge
* on every edge, and a weak MSB driver let its line bounce and lose weight.
XINVN0 FB0 F0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with the bit's varactor count
XINVP0 FB0 F0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with the bit's varactor count
XINVN1 FB1 F1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ scaled with the bit's varactor count
XINVP1 FB1 F1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ scaled with the bit's varactor count
XINVN2 FB2 F2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ scaled with the bit's varactor count
XINVP2 FB2 F2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ scaled with the bit's varactor count
XINVN3 FB3 F3 VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ scaled with the bit's varactor count
XINVP3 FB3 F3 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ scaled with the bit's varactor count
XINVN4 FB4 F4 VSS VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ scaled with the bit's varactor count
XINVP4 FB4 F4 VDD VDD sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ scaled with the bit's varactor count

* loaded stage 1, limiter at about 0.2 mA so the step goes as C V / I
XSP1 A IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ switch pair, light self load
XSN1 A IN FT1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ switch pair, light self load
XLIM1 FT1 VFN VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18 $ limiter, sets the step as C V / I
* unit varactors, channel tied to the inverted bit so a set bit inverts them
* (a bit's units are one instance with m and mult equal)
XVAR1_0_0 FB0 A FB0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit varactor
XVAR1_1 FB1 A FB1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2 $ unit varactor
XVAR1_2 FB2 A FB2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4 $ unit varactor
XVAR1_3 FB3 A FB3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8 $ unit varactor
XVAR1_4 FB4 A FB4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 mult=16 $ unit varactor

XMP M A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ plain restoring inverter
XMN M A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ plain restoring inverter

* loaded stage 2, limiter at about 0.2 mA so the step goes as C V / I
XSP2 B M VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ switch pair, light self load
XSN2 B M FT2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ switch pair, light self load
XLIM2 FT2 VFN VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18 $ limiter, sets the step as C V / I
* unit varactors, channel tied to the inverted bit so a set bit inverts them
XVAR2_0_0 FB0 B FB0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit varactor
XVAR2_1 FB1 B FB1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2 $ unit varactor
XVAR2_2 FB2 B FB2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4 $ unit varactor
XVAR2_3 FB3 B FB3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8 $ unit varactor
XVAR2_4 FB4 B FB4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 mult=16 $ unit varactor

* output inverter
XOP OUT B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the driver's first stage
XON OUT B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the driver's first stage
.ends fine_line
