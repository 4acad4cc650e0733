* Bang-bang phase detector, NAND SR-latch racing circuit
.subckt bpd REF FB BPD_EN LATE EARLY VDD VDD_FB VSS

* input inverters on their own rails
* Low-Vt pair, because at 1.52 V and 0 C a standard-Vt FB inverter barely overdrives its threshold
* and its delay on the slow planted edge grows far more than REF's. The low-Vt PMOS has a 0.35 um
* minimum length. At 2/5.5 both thresholds stay within 45 mV of their own mid-swing at every corner.
XMNR1 REFB REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drive against the self load, input under 20 fF
XMPR1 REFB REF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.5 l=0.35 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ threshold at mid-swing
XMNF1 FBB FB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as REF side
XMPF1 FBB FB VDD_FB VDD_FB sky130_fd_pr__pfet_01v8_lvt w=5.5 l=0.35 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ same as REF side

* enable
XMNE ENB BPD_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMPE ENB BPD_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static

* second stages, NOR with the enable
* Disabled, both latch inputs sit low, so the latch rests with both outputs high and never toggles.
* Each input inverter sees only this one gate.
XMNR2 SETB REFB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on REFB
XMNR3 SETB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clamp while disabled
XMPR3 SR ENB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ header, wide to keep the stack fast
XMPR2 SETB REFB SR VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the latch input
XMNF2 RESETB FBB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as REF side
XMNF3 RESETB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as REF side
XMPF3 SF ENB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as REF side
XMPF2 RESETB FBB SF VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as REF side

* racing latch, both outputs high until the first input rises
XMNQ1 Q SETB NQ1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit latch, same on both halves
XMNQ2 NQ1 QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit latch
XMPQ1 Q SETB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit latch
XMPQ2 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit latch
XMNB1 QB RESETB NB1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of XMNQ1
XMNB2 NB1 Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of XMNQ2
XMPB1 QB RESETB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of XMPQ1
XMPB2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of XMPQ2

* Schmitt output inverters
* The loser's dip in a close race stays above the low threshold, so it never reaches LATE or EARLY.
XMNL1 LATE Q NL VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ Schmitt stack
XMNL2 NL Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ Schmitt stack
XMNL3 NL LATE VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum feedback sets the hysteresis
XMPL1 LATE Q PL VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Schmitt stack, twice the NMOS
XMPL2 PL Q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Schmitt stack
XMPL3 PL LATE VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum feedback
XMNE1 EARLY QB NE VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as LATE side
XMNE2 NE QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as LATE side
XMNE3 NE EARLY VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as LATE side
XMPE1 EARLY QB PE VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as LATE side
XMPE2 PE QB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as LATE side
XMPE3 PE EARLY VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as LATE side
.ends bpd
