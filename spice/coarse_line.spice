.subckt coarse_line IN OUT VSN VSP VDD VSS

* The switch sits next to the output and the starving device at the rail, so the
* starving gate never sees the source swing. The switch's small source node is the
* only charge shared with X at turn-on, and one foot finger keeps it small.

* stage 0, starved inverter and its restoring inverter
XHEAD0_0 HP0 VSP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one head finger, the VSP diode geometry
XSP0 X0 IN HP0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, little charge shared at turn-on
XSN0 X0 IN FN0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, little charge shared at turn-on
XFOOT0_0 FN0 VSN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one foot finger, the VSN diode geometry
XRP0 R0 X0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restoring inverter, twice the NMOS
XRN0 R0 X0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restoring inverter, minimum

* stage 1
XHEAD1_0 HP1 VSP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one head finger, the VSP diode geometry
XSP1 X1 R0 HP1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, little charge shared at turn-on
XSN1 X1 R0 FN1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, little charge shared at turn-on
XFOOT1_0 FN1 VSN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one foot finger, the VSN diode geometry
XRP1 R1 X1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restoring inverter, twice the NMOS
XRN1 R1 X1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restoring inverter, minimum

* stage 2
XHEAD2_0 HP2 VSP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one head finger, the VSP diode geometry
XSP2 X2 R1 HP2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, little charge shared at turn-on
XSN2 X2 R1 FN2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, little charge shared at turn-on
XFOOT2_0 FN2 VSN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one foot finger, the VSN diode geometry
XRP2 OUT X2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restoring inverter, twice the NMOS
XRN2 OUT X2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restoring inverter, minimum

Cwire_vsn VSN VSS 5f
Cwire_vsp VSP VSS 5f
.ends coarse_line
