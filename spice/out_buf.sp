.subckt out_buf VDD VSS INP INN OUTP OUTN SNSP SNSN VBN

* CML PRE-DRIVER
XRP VDD SNSN VSS sky130_fd_pr__res_high_po w=4 l=3.7 $ 410 ohm, 0.2 V drop at half the tail
XRN VDD SNSP VSS sky130_fd_pr__res_high_po w=4 l=3.7 $ 410 ohm, 0.2 V drop at half the tail
* gm/Id near 7, tail keeps 0.15 V at ff_hot. Eight fingers of 1.5 um a side, drawn in two-finger
* units, keep each drain contact under the via1 limit and the gate resistance low.
XM1 SNSN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=8
XM2 SNSP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=8
XDM TAIL VSS TAIL VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=2 $ end dummies in the pair diffusion
* The sinks are drawn in fingers of 10 um like the VBN diode, which halves the drain strips
* and buses on OUTP and OUTN against 5 um fingers.
XM3 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=40 $ tail 1 mA at the VBN density

* SOURCE FOLLOWERS
XM4 VDD SNSP OUTP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 $ low Vov lifts the output common mode
XM5 VDD SNSN OUTN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 $ low Vov lifts the output common mode
XM6 OUTP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=50 $ sink 1.25 mA, keeps 0.3 V at ff_hot
XM7 OUTN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=50 $ sink 1.25 mA, keeps 0.3 V at ff_hot

.ends
