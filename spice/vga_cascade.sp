.subckt vga_cascade VDD VSS INP INN OUTP OUTN ISIG1 ISIG2 ISIG3 VDUMP VBF DCP DCN VBDC

XC1 VDD VSS INP INN o1p o1n o1p o1n ISIG1 VDUMP VBF DCP DCN VBDC vga_cell
* The aux pair and its tail are tied off in the second and third cells, which stay identical.
XC2 VDD VSS o1p o1n o2p o2n o2p o2n ISIG2 VDUMP VBF VSS VSS VSS vga_cell
XC3 VDD VSS o2p o2n OUTP OUTN OUTP OUTN ISIG3 VDUMP VBF VSS VSS VSS vga_cell

.ends vga_cascade
