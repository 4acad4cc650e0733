.subckt coarse_line IN OUT VSN VSP VDD VSS

* The rising output edge is the starved fall of each X node, set by its foot
* on VSN. A foot that idles at zero drain voltage shares its channel charge
* with X at turn-on, so the steering switch SD keeps the foot's drain at VDD
* and its current flowing while the stage input is low. At the input's rise SD
* and SN hand the current over, and X starts its fall at the foot's current.
* The steering current flows only in a window before each input rise, so
* the feet draw little while the line is idle. Stage 0 steers once its own
* output has fallen, and stage 1 from the rise of IN until R0 rises.

* Two stages, about 2 ns each at tt and mid-code

* stage 0, starved inverter and its restoring inverter
XHEAD0_0 HP0 VSP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one head finger, the VSP diode geometry
XSP0 X0 IN HP0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
XSN0 X0 IN FN0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
XSD0 FN0 IN SW0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steering switch, minimum
XSW0 SW0 OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ window, open while OUT is low; wider so the stack drops little
XFOOT0_0 FN0 VSN VSS VSS sky130_fd_pr__nfet_01v8 w=1.1 l=4.4 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ one foot finger, the VSN diode geometry; strong inversion for matching
XRP0 R0 X0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restoring inverter, long for a matched threshold on the slow X ramp
XRN0 R0 X0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restoring inverter, long: a minimum NMOS mismatches by about 50 mV

* stage 1
XHEAD1_0 HP1 VSP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one head finger, the VSP diode geometry
XSP1 X1 R0 HP1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
XSN1 X1 R0 FN1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
XSD1 FN1 R0 SW1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steering switch, minimum
XSW1 SW1 INB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ window, open while IN is high; wider so FN1 is at VDD well before R0 rises

* window inverter for stage 1
XINBP INB IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum pair, light load on IN
XINBN INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pair, light load on IN
XFOOT1_0 FN1 VSN VSS VSS sky130_fd_pr__nfet_01v8 w=1.1 l=4.4 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ one foot finger, the VSN diode geometry; strong inversion for matching
XRP1 OUT X1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restoring inverter, long for a matched threshold on the slow X ramp
XRN1 OUT X1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restoring inverter, long: a minimum NMOS mismatches by about 50 mV

Cwire_vsn VSN VSS 5f
Cwire_vsp VSP VSS 5f
.ends coarse_line
