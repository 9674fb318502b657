nelcellvga fl_codes: lower corner of the DC-offset loop at every code, maximum gain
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
op
let igc_ua = i(vigc)*1e6
echo "igc_ua = $&igc_ua"

* CODE 0
alterparam code=0
reset
ac dec 40 1k 100Meg
let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac mid find gain at=20e6
let g3 = mid - 3
let corner0 = -1e3
meas ac corner0 when gain=g3 rise=1
let fl0 = corner0/1e3
echo "fl_code0_khz = $&fl0"

* CODE 1
alterparam code=1
reset
ac dec 40 1k 100Meg
let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac mid find gain at=20e6
let g3 = mid - 3
let corner1 = -1e3
meas ac corner1 when gain=g3 rise=1
let fl1 = corner1/1e3
echo "fl_code1_khz = $&fl1"

* CODE 2
alterparam code=2
reset
ac dec 40 1k 100Meg
let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac mid find gain at=20e6
let g3 = mid - 3
let corner2 = -1e3
meas ac corner2 when gain=g3 rise=1
let fl2 = corner2/1e3
echo "fl_code2_khz = $&fl2"

* CODE 3
alterparam code=3
reset
ac dec 40 1k 100Meg
let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac mid find gain at=20e6
let g3 = mid - 3
let corner3 = -1e3
meas ac corner3 when gain=g3 rise=1
let fl3 = corner3/1e3
echo "fl_code3_khz = $&fl3"

* CODE 4
alterparam code=4
reset
ac dec 40 1k 100Meg
let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac mid find gain at=20e6
let g3 = mid - 3
let corner4 = -1e3
meas ac corner4 when gain=g3 rise=1
let fl4 = corner4/1e3
echo "fl_code4_khz = $&fl4"

* CODE 5
alterparam code=5
reset
ac dec 40 1k 100Meg
let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac mid find gain at=20e6
let g3 = mid - 3
let corner5 = -1e3
meas ac corner5 when gain=g3 rise=1
let fl5 = corner5/1e3
echo "fl_code5_khz = $&fl5"

* CODE 6
alterparam code=6
reset
ac dec 40 1k 100Meg
let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac mid find gain at=20e6
let g3 = mid - 3
let corner6 = -1e3
meas ac corner6 when gain=g3 rise=1
let fl6 = corner6/1e3
echo "fl_code6_khz = $&fl6"

* CODE 7
alterparam code=7
reset
ac dec 40 1k 100Meg
let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac mid find gain at=20e6
let g3 = mid - 3
let corner7 = -1e3
meas ac corner7 when gain=g3 rise=1
let fl7 = corner7/1e3
echo "fl_code7_khz = $&fl7"
.endc
.end
