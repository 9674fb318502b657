.subckt nelcellvga VDD VSS INP INN OUTP OUTN IGC EN SEG0 SEG1 SEG2 SEG3 SEG4 SEG5 SEG6
Xcore VDD VSS INP INN OUTP OUTN IGC SEGN0 SEGN1 SEGN2 SEGN3 SEGN4 SEGN5 SEGN6 DCOC_ON nelcellvga_core

* SEGMENT DRIVERS
Xinv0 SEG0 VSS VSS VDD VDD SEGN0 sky130_fd_sc_hd__inv_2
Xinv1 SEG1 VSS VSS VDD VDD SEGN1 sky130_fd_sc_hd__inv_2
Xinv2 SEG2 VSS VSS VDD VDD SEGN2 sky130_fd_sc_hd__inv_2
Xinv3 SEG3 VSS VSS VDD VDD SEGN3 sky130_fd_sc_hd__inv_2
Xinv4 SEG4 VSS VSS VDD VDD SEGN4 sky130_fd_sc_hd__inv_2
Xinv5 SEG5 VSS VSS VDD VDD SEGN5 sky130_fd_sc_hd__inv_2
Xinv6 SEG6 VSS VSS VDD VDD SEGN6 sky130_fd_sc_hd__inv_2

* DCOC ENABLE
* EN reaches DCOC_ON through buffers alone, so the loop closes without a clock
Xbuf0 EN VSS VSS VDD VDD EN_BUF sky130_fd_sc_hd__buf_2
Xbuf1 EN_BUF VSS VSS VDD VDD DCOC_ON sky130_fd_sc_hd__buf_2
.ends
