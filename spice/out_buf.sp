.subckt out_buf VDD VSS INP INN OUTP OUTN SNSP SNSN VBN

* CML PRE-DRIVER
XRP VDD SNSN VSS sky130_fd_pr__res_high_po w=4 l=3.7 $ 410 ohm, 0.2 V drop at half the tail
XRN VDD SNSP VSS sky130_fd_pr__res_high_po w=4 l=3.7 $ 410 ohm, 0.2 V drop at half the tail
XM1 SNSN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2 $ gm/Id near 7, tail keeps 0.15 V at ff_hot
XM2 SNSP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2 $ gm/Id near 7, tail keeps 0.15 V at ff_hot
XM3 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=80 $ tail 1 mA at the VBN density

* SOURCE FOLLOWERS
XM4 VDD SNSP OUTP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 $ low Vov lifts the output common mode
XM5 VDD SNSN OUTN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 $ low Vov lifts the output common mode
XM6 OUTP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=100 $ sink 1.25 mA, keeps 0.3 V at ff_hot
XM7 OUTN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=100 $ sink 1.25 mA, keeps 0.3 V at ff_hot

* WIRING
CWP SNSP VSS 5f $ estimated wire load
CWN SNSN VSS 5f $ estimated wire load
CWOP OUTP VSS 10f $ estimated wire load
CWON OUTN VSS 10f $ estimated wire load
.ends
