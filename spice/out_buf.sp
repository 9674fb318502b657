.subckt out_buf VDD VSS INP INN OUTP OUTN SNSP SNSN VBN

* CML PRE-DRIVER
XRP VDD SNSN VSS sky130_fd_pr__res_high_po w=4 l=3.7 $ 410 ohm, 0.2 V drop at half the tail
XRN VDD SNSP VSS sky130_fd_pr__res_high_po w=4 l=3.7 $ 410 ohm, 0.2 V drop at half the tail
* gm/Id near 7, tail keeps 0.15 V at ff_hot. Two fingers of 6 um a side: narrower fingers raise
* Vth and cost the tail 34 mV of headroom at ss, 85 C, 1.62 V with low R.
XM1 SNSN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2
XM2 SNSP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2
XDM TAIL VSS TAIL VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2 $ end dummies in the pair diffusion
* The sinks are drawn in fingers of 10 um like the VBN diode, which halves the drain strips
* and buses on OUTP and OUTN against 5 um fingers.
XM3 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=40 $ tail 1 mA at the VBN density

* SOURCE FOLLOWERS
XM4 VDD SNSP OUTP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 $ low Vov lifts the output common mode
XM5 VDD SNSN OUTN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 $ low Vov lifts the output common mode
XM6 OUTP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=50 $ sink 1.25 mA, keeps 0.3 V at ff_hot
XM7 OUTN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=50 $ sink 1.25 mA, keeps 0.3 V at ff_hot

.ends
