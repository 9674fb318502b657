nelcellvga gc: gain control range from I_gc = 1 uA to 100 uA
.param code=0 igc=100u
.include ../spice/nelcellvga.sp
.include ../spice/nelcellvga_core.sp
.include fixture.inc
.include pins.inc

* INPUT
VCM cm 0 {vdd-0.45}
VDP tiap cm dc 0 ac 0.5
VDN tian cm dc 0 ac -0.5

.control
set num_threads=1
save outp outn inp inn vigc#branch

* MAXIMUM GAIN
alterparam igc=100u
reset
op
let igc_high_ua = i(vigc)*1e6
echo "igc_high_ua = $&igc_high_ua"
ac lin 1 20e6 20e6
let high = db((v(outp)-v(outn))/(v(inp)-v(inn)))
echo "gain_high_db = $&high"

* MINIMUM GAIN
alterparam igc=1u
reset
op
let igc_low_ua = i(vigc)*1e6
echo "igc_low_ua = $&igc_low_ua"
ac lin 1 20e6 20e6
let low = db((v(outp)-v(outn))/(v(inp)-v(inn)))
echo "gain_low_db = $&low"

let range = ac1.high - low
echo "range_db = $&range"
.endc
.end
