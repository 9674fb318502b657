nelcellvga offset: residual output offset 2 us after enable at the slowest code
* The 5 mV input offset comes through the source; mismatch comes from the sample's seed.
* The pin parameters move the mode runs: a mid-run RST_N pulse, an EN low pulse, another
* hold, or CLK stopped at {clkstop}.
.param igc=100u code=0 fl=0 hold=100 ten=50n rstpulse=1 enlow=1 clkstop=1
.param voff=5m
.include ../spice/nelcellvga.sp
.include ../spice/nelcellvga_core.sp
.include ../spice/vga_cascade.sp
.include fixture.inc
.include sequencer.inc

* INPUT
VCM cm 0 {vdd-0.45}
VOFP tiap cm dc {voff/2}
VOFN tian cm dc {-voff/2}

.control
set num_threads=1
save vdd outp outn seg0 xdut.xcore.dcp xdut.xcore.dcn
tran 1n 2.15u 0 2n
let supply = v(vdd)[0]
let half = supply / 2
let vout = v(outp) - v(outn)
let dcoc_diff = v(xdut.xcore.dcp) - v(xdut.xcore.dcn)

* HAND-OVER
meas tran handover when v(seg0)=half fall=last
meas tran dcoc_hand find dcoc_diff at=handover
let handover_ns = handover * 1e9
let dcoc_hand_mv = dcoc_hand * 1e3
echo "handover_ns = $&handover_ns"
echo "dcoc_handover_mv = $&dcoc_hand_mv"

* RESIDUAL OFFSET
* read over the 10 ns that end 2 us after EN rises
meas tran residual avg vout from=2.04u to=2.05u
let offset_mv = abs(residual) * 1e3
echo "offset_mv = $&offset_mv"
.endc
.end
