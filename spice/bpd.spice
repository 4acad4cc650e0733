* Bang-bang phase detector, comparator front end into a NAND SR-latch racing circuit
.subckt bpd REF FB BPD_EN LATE EARLY VDD VDD_FB VSS

* mid-swing references
* Each input is compared with half of its own rail, so CLK_FB is judged at VDD_FB/2 whatever its
* edge rate. XRRB is 0.4 um short to cancel the voltage coefficient of XRRT and the switch.
XRRT VDD MIDR VSS sky130_fd_pr__res_high_po_1p41 l=20 $ 5 kohm, wide and long for 0.5% matching
XRRB MIDR DIVR VSS sky130_fd_pr__res_high_po_1p41 l=19.6 $ MIDR within 1 mV of VDD/2 at tt and ss_cold
XMRS DIVR BPD_EN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 50 ohm, off when disabled
XRFT VDD_FB MIDF VSS sky130_fd_pr__res_high_po_1p41 l=20 $ same as REF side
XRFB MIDF DIVF VSS sky130_fd_pr__res_high_po_1p41 l=19.4 $ 1 percent short of XRRB, so the nominal decision point sits at 0 ps at tt
XMFS DIVF BPD_EN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as REF side

* first stage, resistively loaded pairs on VDD
* When disabled, the tail stays on and the loads turn off, so no current flows and the source
* stays at ground. A tail turned off instead lets the source float up and takes about 2 fF off
* REF, which would move the held REF edge by 4 ps after lock.
XM1R A1R REF T1R VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ low-Vt for headroom at 1.62 V, L = 0.3 halves the threshold variance at little speed
XM2R B1R MIDR T1R VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ matches XM1R
XML1R A1R ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ triode load, a larger swing makes the second stage's offset cost less time
XML2R B1R ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches XML1R
XMT1R T1R VDD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ always on, the pair sets the current
XM1F A1F FB T1F VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ same as REF side
XM2F B1F MIDF T1F VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ same as REF side
XML1F A1F ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as REF side
XML2F B1F ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as REF side
XMT1F T1F VDD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as REF side

* input load balance
* Disabled, the input device is in triode from its threshold up and loads its input slightly more
* than the enabled pair does. These gates form a channel only while enabled (ENB low), so the
* REF and CLK_FB edges stay within 1 ps when BPD_EN falls.
XMCR ENB REF ENB VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ standard Vt, so it adds little at ss_cold where the pair needs no balance
XMCF ENB FB ENB VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ same as REF side

* second stage, resistively loaded pairs
XM3R A2R A1R T2R VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gain before the mirror stage
XM4R B2R B1R T2R VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XM3R
XML3R A2R VSS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ triode load
XML4R B2R VSS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XML3R
XMT2R T2R BPD_EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switched tail, outputs near 1.4 V
XM3F A2F A1F T2F VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as REF side
XM4F B2F B1F T2F VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as REF side
XML3F A2F VSS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as REF side
XML4F B2F VSS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as REF side
XMT2F T2F BPD_EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as REF side

* third stage, mirror-loaded pairs to a single rail-to-rail output
XM5R D3R A2R T3R VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode side
XM6R C3R B2R T3R VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output side
XMP5R D3R D3R VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide diode, low Vgs keeps XM5R in saturation
XMP6R C3R D3R VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMP5R
XMT3R T3R BPD_EN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ switched tail
XMUR C3R BPD_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the output high while disabled
XM5F D3F A2F T3F VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as REF side
XM6F C3F B2F T3F VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as REF side
XMP5F D3F D3F VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as REF side
XMP6F C3F D3F VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as REF side
XMT3F T3F BPD_EN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as REF side
XMUF C3F BPD_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as REF side

* restoring inverters
XMNIR REFB C3R VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the NOR and about 13 fF of wiring, wide for a 7 mV threshold spread
XMPIR REFB C3R VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the NMOS, the rising REFB edge is not timed
XMNIF FBB C3F VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as REF side
XMPIF FBB C3F VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as REF side

* enable
XMNE ENB BPD_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMPE ENB BPD_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static

* NOR with the enable
* Disabled, both latch inputs sit low, so the latch rests with both outputs high and never toggles.
XMNR2 SETB REFB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets the latch input
XMNR3 SETB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp while disabled
XMPR3 SR ENB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ header, wide to keep the stack fast
XMPR2 SETB REFB SR VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives the latch input and about 18 fF of wiring
XMNF2 RESETB FBB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as REF side
XMNF3 RESETB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as REF side
XMPF3 SF ENB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as REF side
XMPF2 RESETB FBB SF VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as REF side

* racing latch, both outputs high until the first input rises
XMNQ1 Q SETB NQ1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide against the 30 fF of wiring on Q and QB, which made a w=2 latch slow and its mismatch costly
XMNQ2 NQ1 QB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XMNQ1
XMPQ1 Q SETB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XMNQ1
XMPQ2 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XMNQ1
XMNB1 QB RESETB NB1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror of XMNQ1
XMNB2 NB1 Q VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror of XMNQ2
XMPB1 QB RESETB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror of XMPQ1
XMPB2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror of XMPQ2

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
