* vga_cell feedback loop broken at the Gf gates, maximum gain

* SUPPLY AND GAIN CONTROL
VDD vdd 0 {vdd}
IGC vdd igcsrc {igc}
RGC vdd igcsrc 1G
VIGC igcsrc igc 0
XBIAS vdd 0 igc isig isig_gate isig_next vdump vbf vbn gc_bias

* TIA-LIKE SOURCE, NO SIGNAL
VCM tia 0 {vdd-0.45}
RSP tia inp 100
RSN tia inn 100
CSP inp 0 100f
CSN inn 0 100f

* DCOC PINS HELD AT THE CML COMMON MODE
VDC dc 0 {vdd-0.2}
RDP dc dcp 10k
RDN dc dcn 10k

* CELL UNDER TEST
XCELL vdd 0 inp inn outp outn fbp fbn isig vdump vbf dcp dcn vbn vga_cell

* LOOP BREAK
* The inductors carry the output DC to the Gf gates and the capacitors inject the test
* signal, so the gates see the loop's own bias and an open loop at every frequency of interest.
LBP outp fbp 1k
LBN outn fbn 1k
CBP tp fbp 1
CBN tn fbn 1
VTP tp 0 dc 0 ac 0.5
VTN tn 0 dc 0 ac -0.5

* LOADS
* A second cell keeps the Gf gate load that the break removed, with its X nodes biased as in use.
XGATE vdd 0 tia tia gatep gaten outp outn isig_gate vdump vbf 0 0 0 vga_cell
XNEXT vdd 0 outp outn nextp nextn nextp nextn isig_next vdump vbf 0 0 0 vga_cell

.control
set num_threads=1
save v(outp) v(outn) v(fbp) v(fbn) i(vigc)
op
let igc_ua = i(vigc)*1e6
print igc_ua

ac dec 50 1e6 100e9
let loop = -(v(outp)-v(outn))/(v(fbp)-v(fbn))
let sens = db(1/mag(1+loop))
let ms_db = -1e3
meas ac ms_db max sens
let loopdb = db(mag(loop))
let t0_db = -1e3
meas ac t0_db find loopdb at=1e6
if ms_db > -100
  print ms_db
else
  echo "ms_db = 1e3"
end
print t0_db
.endc

.end
