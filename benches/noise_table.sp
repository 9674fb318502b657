nelcellvga noise table: input-referred noise of each device at 100 MHz, maximum gain
.param code=0
.include ../spice/nelcellvga.sp
.include ../spice/nelcellvga_core.sp
.include fixture.inc
.include pins.inc

* INPUT
* the whole differential input sits in VDP, so inoise is referred to it
VCM cm 0 {vdd-0.45}
VDP tiap cm dc 0 ac 1
VDN tian cm dc 0

.control
set num_threads=1
op
let igc_ua = i(vigc)*1e6
echo "igc_ua = $&igc_ua"
noise v(outp,outn) VDP lin 1 100Meg 100Meg 1
setplot noise1
let vn_nv = inoise_spectrum*1e9
echo "vn_nv = $&vn_nv"
print all
.endc
.end
