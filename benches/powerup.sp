nelcellvga powerup: residual output offset 2 us after an EN raised {ten} after power-up
* The supply, which also feeds the I_gc source, and the source's common mode ramp from 0 V in
* 10 ns, and the run starts from zero (uic). RST_N is released at 20 ns, after the ramp.
.param igc=100u fl=0 hold=100 ten=100u
.param voff=5m
.include ../spice/nelcellvga.sp
.include ../spice/nelcellvga_core.sp
.include code_pins.inc

* SUPPLY RAMP
* the DC values serve the operating point with EN low that the hold nodes are held to
VDD vdd 0 DC {vdd} PWL(0 0 10n {vdd})

* GAIN CONTROL CURRENT
IIGC vdd igcs {igc}
RIGC vdd igcs 1G
VIGC igcs igc 0

* TIA-LIKE SOURCE
VCM cm 0 DC {vdd-0.45} PWL(0 0 10n {vdd-0.45})
VOFP tiap cm dc {voff/2}
VOFN tian cm dc {-voff/2}
RSP tiap inp 100 noisy=0
RSN tian inn 100 noisy=0
CSP inp 0 100f
CSN inn 0 100f

* CDR INPUT LOAD
CLP outp 0 100f
CLN outn 0 100f

* CLOCK, RESET AND ENABLE
* CLK starts 1 us before EN, or at once for an earlier EN, on the 10 ns grid of the other
* benches. While EN is low the sequencer is cleared without a clock and its outputs stay at
* code 7. Clock edges over the whole wait would bound the time step and take a 100 us wait
* about 45 minutes.
VCLK clkr 0 PULSE(0 {vdd} {max(ten-1u, 0)+4.95n} 100p 100p 4.9n 10n)
RCLK clkr clk 100
VRST rstr 0 PWL(0 0 20n 0 20.1n {vdd})
RRST rstr rst_n 1k
VEN enr 0 PWL(0 0 {ten} 0 {ten+0.1n} {vdd})
REN enr en 1k

* MACRO
Xdut vdd 0 inp inn outp outn igc en seg0 seg1 seg2 seg3 seg4 seg5 seg6 nelcellvga

* EN TIME
* a probe that carries {ten} into the control block
VTEN tenr 0 {ten}
RTEN tenr 0 1k

.control
set num_threads=1

* HOLD NODES WITH EN LOW
* kept in variables, since the tran plot does not see this plot's vectors
op
let ten_s = v(tenr)
let dcp_op = v(xdut.xcore.dcp)
let dcn_op = v(xdut.xcore.dcn)
set ten = "$&ten_s"
set dcp_op = "$&dcp_op"
set dcn_op = "$&dcn_op"

save vdd outp outn xdut.xcore.dcp xdut.xcore.dcn
let tstop = ten_s + 2.15u
* the 20 ns step limit serves the wait; from 1 us before EN the clock edges bound the step
tran 1n $&tstop 0 20n uic

* HOLD-NODE CHARGE
* the last time before EN that either hold node lies 10 mV or more from its operating point,
* and the larger distance at EN
let far_p = abs(v(xdut.xcore.dcp) - $dcp_op) ge 0.01
let far_n = abs(v(xdut.xcore.dcn) - $dcn_op) ge 0.01
let wait = (far_p or far_n) and (time lt $ten)
let last_far = vecmax(wait * vector(length(wait)))
let hold_charge_us = time[last_far] * 1e6
echo "hold_charge_us = $&hold_charge_us"
meas tran dcp_en find v(xdut.xcore.dcp) at=$ten
meas tran dcn_en find v(xdut.xcore.dcn) at=$ten
let gap_p = abs(dcp_en - $dcp_op)
let gap_n = abs(dcn_en - $dcn_op)
let hold_gap_mv = (gap_p + gap_n + abs(gap_p - gap_n)) / 2 * 1e3
echo "hold_gap_mv = $&hold_gap_mv"

* RESIDUAL OFFSET
* read over the 10 ns that end 2 us after EN rises
let vout = v(outp) - v(outn)
let read_from = $ten + 1.99u
let read_to = $ten + 2u
meas tran residual avg vout from=$&read_from to=$&read_to
let offset_mv = abs(residual) * 1e3
echo "offset_mv = $&offset_mv"
.endc
.end
