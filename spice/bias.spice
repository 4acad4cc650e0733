.subckt bias IBIAS VBN VDD VSS

* reference diode, ten fingers
* L=4 for mirror accuracy; 20 um total sets about 0.1 uA per um at 2 uA
XDIODE IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10 mult=10 $ ten fingers, L=4 for matching

* gate line to the DACs and the fine line's bias copy
RVBN IBIAS VBN sky130_fd_pr__res_generic_m3 w=0.3 l=20
Cwire_vbn VBN VSS 10f

* decoupling against switching kicks from the mirrors
XDECAP VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate area against switching kicks
.ends bias
