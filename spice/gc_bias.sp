.subckt gc_bias VDD VSS IGC ISIG1 ISIG2 ISIG3 VDUMP VBF VBN

* CONSTANT-GM CORE
* 25 uA at 6.25 uA/um
XM1 vbnc vbnc VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* K = 4
XM2 vbp vbnc src VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 $ drawn as two fingers
* R_B sets 25 uA at tt. The core runs at half the density of the first cut, with R_B cut by
* sqrt(2) to keep its current, so M2 keeps 0.1 V of margin at ss, 85 C, 1.62 V with low R.
XRB src VSS VSS sky130_fd_pr__res_high_po w=1 l=11.3
* 0.63 uA/um keeps Vsg low enough for M2 and the vbp mirrors at 1.62 V
XM3 vbnc vbp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 $ drawn in 10 um fingers, as every PMOS but XS1
XM4 vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4

* START-UP
* long pull-up, about 1 uA
XS1 kick VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* holds kick low once the core runs
XS2 kick vbnc VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pulls vbp down while kick is high
XS3 vbp kick VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FIXED BIASES
* 50 uA into 2.5 uA/um at L = 1, so every VBN mirror keeps its Vdsat near 0.15 V
XPN VBN vbp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8
XNN VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 $ drawn as two fingers
* 25 uA into 2.5 uA/um at L = 1
XPF VBF vbp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4
XNF VBF VBF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* GAIN-CONTROL INPUT
* sinks I_gc, 14 uA/um at 100 uA
XIG IGC IGC VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
* 10/7 of I_gc puts the knee near 31 uA at tt
XG gsense IGC VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Floor of about I_T/14 beside the I_gc mirror. It keeps the gain at 1 uA of I_gc far
* above the capacitive feedthrough, so the low-gain response does not peak.
XFL gsense vbnc VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SIGNAL TAIL CLAMP
* The replica source feeds the sense diode and four copies of it, so past the knee each
* carries a fifth and I_gc drops out of the signal tail. One copy sets the dump bias here and
* one feeds each cell, whose own diode sits beside its tails, so the VSS drop along the
* cascade leaves the tails alone.
* 250 uA, five times I_T/20
XPT clamp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=40
* 0.63 uA/um at the knee, low Vsg for the XPT margin
XPS gsense gsense clamp VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8
XPM0 vsig gsense clamp VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8
XPM1 ISIG1 gsense clamp VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8
XPM2 ISIG2 gsense clamp VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8
XPM3 ISIG3 gsense clamp VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8
* the diode of each cell, 3.3 uA/um
XNS vsig vsig VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58 m=2 $ two 7.5 um fingers, drawn between those of XNSD

* DUMP BIAS
* 100 uA, twice I_T/20
XPTD VDUMP vbp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16
* removes twice the signal share
XNSD VDUMP vsig VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58 m=4
* 40 uA/um, 1/5 of a dump sink
XND VDUMP VDUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

.ends gc_bias
