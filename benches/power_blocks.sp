nelcellvga power_blocks: supply current of each analog block and the output common mode, loop closed, code 0
* The core's instances are repeated here with a supply source each; the instance lines and
* wire loads follow spice/nelcellvga_core.sp.
.param igc=100u

* SUPPLY, GAIN CONTROL, SOURCE AND LOAD AS IN fixture.inc
VDD vdd 0 {vdd}
VIGS igs 0 {vdd}
IIGC igs igcs {igc}
RIGC igs igcs 1G
VIGC igcs igc 0
RSP tiap inp 100
RSN tian inn 100
CSP inp 0 100f
CSN inn 0 100f
CLP outp 0 100f
CLN outn 0 100f

* ANALOG BLOCKS ON THEIR OWN SUPPLIES
VDDB vdd vdd_bias 0
VDDV vdd vdd_vga 0
VDDO vdd vdd_buf 0
VDDD vdd vdd_dcoc 0
Xbias vdd_bias 0 igc isig1 isig2 isig3 vdump vbf vbn gc_bias
Xvga vdd_vga 0 inp inn stgp stgn isig1 isig2 isig3 vdump vbf dcp dcn vbn vga_cascade
Xbuf vdd_buf 0 stgp stgn outp outn snsp snsn vbn out_buf
Xdcoc vdd_dcoc 0 snsp snsn dcp dcn segn segn segn segn segn segn segn dcoc_on vbn dcoc_lpf
Cw_stgp stgp 0 10f
Cw_stgn stgn 0 10f
Cw_snsp snsp 0 15f
Cw_snsn snsn 0 15f
Cw_dcp dcp 0 30f
Cw_dcn dcn 0 30f

* LOGIC PINS OF THE CORE
VSEG segr 0 {vdd}
RSEG segr segn 1k
VEN enr 0 {vdd}
REN enr dcoc_on 1k

* INPUT
VCM cm 0 {vdd-0.45}
VDP tiap cm dc 0
VDN tian cm dc 0

.control
set num_threads=1
op
let igc_ua = i(vigc)*1e6
echo "igc_ua = $&igc_ua"
let bias_ma = i(vddb)*1e3
let vga_ma = i(vddv)*1e3
let buf_ma = i(vddo)*1e3
let dcoc_ma = i(vddd)*1e3
let total_ma = bias_ma + vga_ma + buf_ma + dcoc_ma
echo "gc_bias_ma = $&bias_ma"
echo "vga_cascade_ma = $&vga_ma"
echo "out_buf_ma = $&buf_ma"
echo "dcoc_lpf_ma = $&dcoc_ma"
echo "total_ma = $&total_ma"
let out_cm = (v(outp) + v(outn))/2
echo "out_cm_v = $&out_cm"
.endc
.end
