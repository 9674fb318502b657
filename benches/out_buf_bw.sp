out_buf bandwidth into the CDR load from the cascade output resistance
.include ../spice/out_buf.sp

* SUPPLY
VDD vdd 0 {vdd}

* VBN AS IN GC_BIAS
* A res_high_po from VDD feeds the gc_bias diode size, near 50 uA at tt, and follows the
* supply and the resistor corner much as the constant-gm reference does.
XRB vdd vbr 0 sky130_fd_pr__res_high_po w=1 l=70
VIB vbr vbn 0
XNN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* SOURCE AT THE CASCADE OUTPUT
* 500 ohm a side stands for the cascade load resistance, at its common mode.
VCM cm 0 {vdd-0.25}
VDP srcp cm dc 0 ac 0.5
VDN srcn cm dc 0 ac -0.5
RSP srcp inp 500
RSN srcn inn 500

* BLOCK UNDER TEST
XDUT vdd 0 inp inn outp outn snsp snsn vbn out_buf

* CDR INPUT AND SENSE LOAD
CLP outp 0 100f
CLN outn 0 100f
* first segment of each low-pass chain
XSP snsp 0 snsp vdd sky130_fd_pr__pfet_01v8 w=1 l=1.02 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN snsn 0 snsn vdd sky130_fd_pr__pfet_01v8 w=1 l=1.02 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
save outp outn srcp srcn vib#branch vdd#branch
op
let ibias_ua = i(vib)*1e6
echo "ibias_ua = $&ibias_ua"
let idd_ma = -i(vdd)*1e3
echo "idd_ma = $&idd_ma"
ac dec 40 1meg 50G
let gain = db((v(outp)-v(outn))/(v(srcp)-v(srcn)))
meas ac g20 find gain at=20e6
let peak = vecmax(gain) - g20
let g3 = g20 - 3
meas ac fbw when gain=g3 fall=last
let bw = fbw/1e6
echo "gain_db = $&g20"
echo "peak_db = $&peak"
echo "bw_mhz = $&bw"
.endc
.end
