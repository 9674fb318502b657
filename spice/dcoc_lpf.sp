.subckt dcoc_lpf VDD VSS SNSP SNSN DCP DCN SEGN0 SEGN1 SEGN2 SEGN3 SEGN4 SEGN5 SEGN6 DCOC_ON VBN

* CHAIN GATE BIAS
* The replica load copies the CML load drop, so the diode sits at the sense common mode
* and the chain overdrive follows the constant-gm current instead of |Vtp|.
XRrep VDD VREP VSS sky130_fd_pr__res_high_po w=1 l=25.8 $ 8.7 kohm, drop of a CML load at 22 uA
XMrep VG VG VREP VDD sky130_fd_pr__pfet_01v8 w=1 l=2 m=30 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit width like the chain, overdrive near 0.15 V at 22 uA
XMsink VG VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 22 uA from VBN, 0.14 V above Vdsat at every corner
XMdec VDD VG VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 0.2 pF, holds VG against chain coupling

* CHAIN P
XMpb SNSP VG BP0 VDD sky130_fd_pr__pfet_01v8 w=1 l=1.02 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.02 sq, base, sets R(code 7)
XMp0 BP0 VG BP1 VDD sky130_fd_pr__pfet_01v8 w=1 l=5.62 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5.62 sq, sets R(code 0)
XMp1 BP1 VG BP2 VDD sky130_fd_pr__pfet_01v8 w=1 l=3.77 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3.77 sq, R(code 1) = 1.494 R(code 2)
XMp2 BP2 VG BP3 VDD sky130_fd_pr__pfet_01v8 w=1 l=2.52 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.52 sq, R(code 2) = 1.494 R(code 3)
XMp3 BP3 VG BP4 VDD sky130_fd_pr__pfet_01v8 w=1 l=1.69 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.69 sq, R(code 3) = 1.494 R(code 4)
XMp4 BP4 VG BP5 VDD sky130_fd_pr__pfet_01v8 w=1 l=1.13 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.13 sq, R(code 4) = 1.494 R(code 5)
XMp5 BP5 VG BP6 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.76 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.76 sq, R(code 5) = 1.494 R(code 6)
XMp6 BP6 VG DCP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 sq, R(code 6) = 1.494 R(code 7)

* BYPASS P
* Each switch spans its own segment and every one ahead of it. For a thermometer code this
* is the same as a bypass across each segment, and it leaves one switch in series.
XMsp0 BP0 SEGN0 BP1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 kohm on, 1 % of R(code 7)
XMsp1 BP0 SEGN1 BP2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 kohm on, 1 % of R(code 7)
XMsp2 BP0 SEGN2 BP3 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 kohm on, 1 % of R(code 7)
XMsp3 BP0 SEGN3 BP4 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 kohm on, 1 % of R(code 7)
XMsp4 BP0 SEGN4 BP5 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 kohm on, 1 % of R(code 7)
XMsp5 BP0 SEGN5 BP6 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 kohm on, 1 % of R(code 7)
XMsp6 BP0 SEGN6 DCP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 kohm on, 1 % of R(code 7)

* CHAIN N
XMnb SNSN VG BN0 VDD sky130_fd_pr__pfet_01v8 w=1 l=1.02 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.02 sq, base, sets R(code 7)
XMn0 BN0 VG BN1 VDD sky130_fd_pr__pfet_01v8 w=1 l=5.62 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5.62 sq, sets R(code 0)
XMn1 BN1 VG BN2 VDD sky130_fd_pr__pfet_01v8 w=1 l=3.77 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3.77 sq, R(code 1) = 1.494 R(code 2)
XMn2 BN2 VG BN3 VDD sky130_fd_pr__pfet_01v8 w=1 l=2.52 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.52 sq, R(code 2) = 1.494 R(code 3)
XMn3 BN3 VG BN4 VDD sky130_fd_pr__pfet_01v8 w=1 l=1.69 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.69 sq, R(code 3) = 1.494 R(code 4)
XMn4 BN4 VG BN5 VDD sky130_fd_pr__pfet_01v8 w=1 l=1.13 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.13 sq, R(code 4) = 1.494 R(code 5)
XMn5 BN5 VG BN6 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.76 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.76 sq, R(code 5) = 1.494 R(code 6)
XMn6 BN6 VG DCN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 sq, R(code 6) = 1.494 R(code 7)

* BYPASS N
XMsn0 BN0 SEGN0 BN1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 kohm on, 1 % of R(code 7)
XMsn1 BN0 SEGN1 BN2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 kohm on, 1 % of R(code 7)
XMsn2 BN0 SEGN2 BN3 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 kohm on, 1 % of R(code 7)
XMsn3 BN0 SEGN3 BN4 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 kohm on, 1 % of R(code 7)
XMsn4 BN0 SEGN4 BN5 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 kohm on, 1 % of R(code 7)
XMsn5 BN0 SEGN5 BN6 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 kohm on, 1 % of R(code 7)
XMsn6 BN0 SEGN6 DCN VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 kohm on, 1 % of R(code 7)

* HOLD CAPACITORS
XMcp VSS DCP VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 m=30 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 25 pF, inverted at 1.6 V
XMcn VSS DCN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 m=30 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 25 pF, inverted at 1.6 V

* EQUALISER
XMeq DCP DCOC_ON DCN VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 kohm, leaves under 1 % of the open-loop offset
.ends
