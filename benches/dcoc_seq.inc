* SEQUENCER THROUGH D_COSIM
* The logic pins are analog nodes at VSS and {vdd}. signoff inlines this file before it
* replaces $ROOT, so the library path resolves in every deck that includes it.
.subckt dcoc_logic CLK RST_N EN FL0 FL1 FL2 HOLD0 HOLD1 HOLD2 HOLD3 HOLD4 HOLD5 HOLD6 HOLD7
+ SEG0 SEG1 SEG2 SEG3 SEG4 SEG5 SEG6

Ain [CLK RST_N EN FL2 FL1 FL0 HOLD7 HOLD6 HOLD5 HOLD4 HOLD3 HOLD2 HOLD1 HOLD0]
+ [dclk drst_n den dfl2 dfl1 dfl0 dhold7 dhold6 dhold5 dhold4 dhold3 dhold2 dhold1 dhold0] pin_in
.model pin_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* d_cosim takes each vector from its most significant bit
Aseq [dclk drst_n den dfl2 dfl1 dfl0 dhold7 dhold6 dhold5 dhold4 dhold3 dhold2 dhold1 dhold0]
+ [dseg6 dseg5 dseg4 dseg3 dseg2 dseg1 dseg0] sequencer
.model sequencer d_cosim simulation="$ROOT/build/cosim/dcoc_seq_cosim.so" delay=100p

Aout [dseg0 dseg1 dseg2 dseg3 dseg4 dseg5 dseg6] [seg0 seg1 seg2 seg3 seg4 seg5 seg6] pin_out
.model pin_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* output resistance of a small logic cell
Rseg0 seg0 SEG0 500
Rseg1 seg1 SEG1 500
Rseg2 seg2 SEG2 500
Rseg3 seg3 SEG3 500
Rseg4 seg4 SEG4 500
Rseg5 seg5 SEG5 500
Rseg6 seg6 SEG6 500
.ends
