.subckt bias IBIAS VBN VBP VDD VSS

* reference diode, ten fingers
* L=4 for mirror accuracy; 20 um total sets about 0.1 uA per um at 2 uA
XDIODE IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10 mult=10 $ ten fingers, L=4 for matching

* gate line to the DACs and the fine line's bias copy
RVBN IBIAS VBN sky130_fd_pr__res_generic_m3 w=0.3 l=20
Cwire_vbn VBN VSS 10f

* decoupling against switching kicks from the mirrors
XDECAP VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate area against switching kicks

* PMOS gate line of both coarse DACs
* One reference for both paths, so its mismatch moves both paths alike and
* drops out of their difference. The line carries some 5 pF of unit gates,
* and 8 uA brings it within 0.2 mV of its final value 300 ns after the supply
* ramp at ss_cold.
XREF VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=40 mult=40 $ forty bias fingers, 8 uA
XREFD VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=148 mult=148 $ 148 unit fingers, so a unit takes 54 nA
Cwire_vbp VBP VSS 20f
.ends bias
