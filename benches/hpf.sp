nelcellvga hpf: lower corner of the DC-offset loop at the slowest and fastest codes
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

* GAIN-CONTROL CURRENT
op
let igc_ua = i(vigc)*1e6
echo "igc_ua = $&igc_ua"

* SLOWEST CODE
alterparam code=0
reset
ac dec 40 1k 100Meg
let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac mid find gain at=20e6
let g3 = mid - 3
let slow = -1e3
meas ac slow when gain=g3 rise=1
let fl_slow = slow/1e3
echo "fl_slow_khz = $&fl_slow"

* FASTEST CODE
alterparam code=7
reset
ac dec 40 1k 100Meg
let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac mid find gain at=20e6
let g3 = mid - 3
let fast = -1e6
meas ac fast when gain=g3 rise=1
let fl_fast = fast/1e6
echo "fl_fast_mhz = $&fl_fast"
.endc
.end
