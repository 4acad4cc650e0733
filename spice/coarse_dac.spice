.subckt coarse_dac VBP D4 D3 D2 D1 D0 VSN VSP VDD VSS

* A group of unit fingers is one instance with m and mult equal. It draws its
* mismatch once, with the sigma of the group's whole area, and costs one
* device evaluation instead of dozens.


* bit inverters for the steering pairs
XINVN0 DB0 D0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XINVP0 DB0 D0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XINVN1 DB1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XINVP1 DB1 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XINVN2 DB2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XINVP2 DB2 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XINVN3 DB3 D3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XINVP3 DB3 D3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XINVN4 DB4 D4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XINVP4 DB4 D4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static

* bit 0: 1 unit source, steered to VSN when low, to the dump when high
XU0_0 S0 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit fingers, the reference diode's geometry
XSWO0 VSN D0 S0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum steering switch
XSWD0 DUMP DB0 S0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum steering switch

* bit 1: 2 unit sources, steered to VSN when low, to the dump when high
XU1 S1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ unit fingers, the reference diode's geometry
XSWO1 VSN D1 S1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum steering switch
XSWD1 DUMP DB1 S1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum steering switch

* bit 2: 4 unit sources, steered to VSN when low, to the dump when high
XU2 S2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ unit fingers, the reference diode's geometry
XSWO2 VSN D2 S2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum steering switch
XSWD2 DUMP DB2 S2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum steering switch

* bit 3: 8 unit sources, steered to VSN when low, to the dump when high
XU3 S3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ unit fingers, the reference diode's geometry
XSWO3 VSN D3 S3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum steering switch
XSWD3 DUMP DB3 S3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum steering switch

* bit 4: 16 unit sources, steered to VSN when low, to the dump when high
XU4 S4 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16 $ unit fingers, the reference diode's geometry
XSWO4 VSN D4 S4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum steering switch
XSWD4 DUMP DB4 S4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum steering switch

* offset of 80 unit fingers. Narrow PMOS do not scale with width here, so
* every source on VBP has the diode's exact geometry. With 80 units the
* largest coarse step is about 1.4 times the smallest.
XOFF SOFF VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=80 mult=80 $ 80 offset units
* always-on switch, so the offset sees the same drain drop as the bits
XSWOFF VSN VSS SOFF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches the steering switches' drop

* NMOS starving line and its dump twin, so steering keeps every node still
* One finger, the feet's geometry, so each foot takes the whole current. At
* about 5 uA a W/L of 1/4 is in strong inversion (gm/I near 5), which keeps the
* feet's mismatch low, and the line's modest area keeps its time constant near
* 7 ns.
XVSND VSN VSN VSS VSS sky130_fd_pr__nfet_01v8 w=1.1 l=4.4 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ one finger, a foot's twin
XDUMPD DUMP DUMP VSS VSS sky130_fd_pr__nfet_01v8 w=1.1 l=4.4 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ twin of the VSN diode
Cwire_vsn VSN VSS 5f

* PMOS starving line from eight units of its own
* The heads set only the falling edge, which the loop does not compare, so
* VSP need not follow the code. Taking it from VBP keeps every extra gate off
* VSN, which must settle within a cycle of each code step.
XUH SH VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ eight unit fingers, 0.43 uA
XHD SH SH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum-width diode, accuracy is not needed
XHM VSP SH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the diode into VSP
XVSPD0 VSP VSP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four times a head's length, so a head carries a few times the copy's current
Cwire_vsp VSP VSS 5f
.ends coarse_dac
