.subckt vga_cell VDD VSS INP INN OUTP OUTN FBP FBN ISIG VDUMP VBF DCP DCN VBDC

* FIRST STAGE G1
* R_L near 500 ohm, 0.25 V drop at 0.5 mA. Wide loads keep the head resistance, whose
* mismatch is 6.3 %/sqrt(w), near a tenth of R_L, so the pair offset stays small.
XRX1 VDD xp VSS sky130_fd_pr__res_high_po w=6 l=7.96
XRX2 VDD xn VSS sky130_fd_pr__res_high_po w=6 l=7.96
* gm near 5.6 mS at 0.5 mA, gm/Id 11
XG1P xn INP s1 VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=100.6 ps=100.6
XG1N xp INN s1 VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=100.6 ps=100.6
* The signal tails mirror a diode of their own, fed with a current, so a drop on the VSS rail
* moves diode and tails together. 3.3 uA/um keeps 0.1 V of margin with the aux current on X
* at ss, 85 C, 1.62 V and low resistors.
XDS ISIG ISIG VSS VSS sky130_fd_pr__nfet_01v8 w=3.75 l=0.5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ 1/80 of a tail
XT1 s1 ISIG VSS VSS sky130_fd_pr__nfet_01v8 w=3.75 l=0.5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 m=80 $ unit fingers of the diode, which a wide device misses by 12 %
* dump sinks, half the spare tail current each
XD1P xp VDUMP VSS VSS sky130_fd_pr__nfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
XD1N xn VDUMP VSS VSS sky130_fd_pr__nfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58

* SECOND STAGE G2
XRO1 VDD OUTP VSS sky130_fd_pr__res_high_po w=6 l=7.96
XRO2 VDD OUTN VSS sky130_fd_pr__res_high_po w=6 l=7.96
* same as G1
XG2P OUTN xp s2 VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=100.6 ps=100.6
XG2N OUTP xn s2 VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=100.6 ps=100.6
XT2 s2 ISIG VSS VSS sky130_fd_pr__nfet_01v8 w=3.75 l=0.5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 m=80
XD2P OUTP VDUMP VSS VSS sky130_fd_pr__nfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
XD2N OUTN VDUMP VSS VSS sky130_fd_pr__nfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58

* FEEDBACK PAIR GF
* gm near 0.7 mS a side sets A0*beta near 1
XGFP xp FBP sf VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XGFN xn FBN sf VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 100 uA at the VBF density
XTF sf VBF VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* DCOC AUX PAIR
* The residual offset is the input offset times gm_G1/gm_aux, so gm_aux is near 0.7 gm_G1.
* 280 uA a side at 7 uA/um, gm near 4.3 mS. L = 0.3 halves the pair's own offset.
XAP xp DCP sa VSS sky130_fd_pr__nfet_01v8 w=40 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58
XAN xn DCN sa VSS sky130_fd_pr__nfet_01v8 w=40 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 560 uA at the VBN density. Each 20 uA more costs cell 1's G2 tail 8 mV of margin at the
* hot, low-R, 1.62 V crossing.
XTA sa VBDC VSS VSS sky130_fd_pr__nfet_01v8 w=224 l=1 ad=64.96 as=64.96 pd=448.6 ps=448.6

* WIRE LOADS
* estimated wire load
CWXP xp VSS 5f
* estimated wire load
CWXN xn VSS 5f
* estimated wire load
CWOP OUTP VSS 5f
* estimated wire load
CWON OUTN VSS 5f

.ends vga_cell
