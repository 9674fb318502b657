.subckt nelcellvga_core VDD VSS INP INN OUTP OUTN IGC SEGN0 SEGN1 SEGN2 SEGN3 SEGN4 SEGN5 SEGN6 DCOC_ON
Xbias VDD VSS IGC ISIG1 ISIG2 ISIG3 VDUMP VBF VBN gc_bias
Xvga VDD VSS INP INN STGP STGN ISIG1 ISIG2 ISIG3 VDUMP VBF DCP DCN VBN vga_cascade
Xbuf VDD VSS STGP STGN OUTP OUTN SNSP SNSN VBN out_buf
Xdcoc VDD VSS SNSP SNSN DCP DCN SEGN0 SEGN1 SEGN2 SEGN3 SEGN4 SEGN5 SEGN6 DCOC_ON VBN dcoc_lpf

* estimated wire loads
Cw_stgp STGP VSS 10f
Cw_stgn STGN VSS 10f
Cw_snsp SNSP VSS 15f
Cw_snsn SNSN VSS 15f
Cw_dcp DCP VSS 30f
Cw_dcn DCN VSS 30f
Cw_isig1 ISIG1 VSS 50f
Cw_isig2 ISIG2 VSS 50f
Cw_isig3 ISIG3 VSS 50f
Cw_vdump VDUMP VSS 50f
Cw_vbf VBF VSS 50f
Cw_vbn VBN VSS 80f
.ends
