nelcellvga ac: gain, bandwidth and peaking at the buffer output
.param code=0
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
ac dec 40 100k 20G
let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac g20 find gain at=20e6
let peak = vecmax(gain) - g20
let g3 = g20 - 3
meas ac fbw when gain=g3 fall=last
echo "gain_db = $&g20"
echo "peak_db = $&peak"
let bw = fbw/1e6
echo "bw_mhz = $&bw"
wrdata gain.txt gain
.endc
.end
