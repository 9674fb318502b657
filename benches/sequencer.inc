* SEQUENCER AND ITS PINS
* CLK runs at 100 MHz with rising edges at 5 ns + k 10 ns until {clkstop}. RST_N rises at
* 20 ns and EN at {ten}; {rstpulse} and {enlow} place a 20 ns low pulse on each. With {enop}
* at 1 EN is high from the start, for an operating point with the loop closed.
VCLK clkr 0 PULSE(0 {vdd} 4.95n 100p 100p 4.9n 10n)
BCLK clkg 0 V = v(clkr) * (time < {clkstop})
RCLK clkg clk 100
VRST rstr 0 PWL(0 0 20n 0 20.1n {vdd} {rstpulse} {vdd} {rstpulse+0.1n} 0 {rstpulse+20n} 0 {rstpulse+20.1n} {vdd})
RRST rstr rst_n 1k
VEN enr 0 PWL(0 {vdd*enop} {ten} {vdd*enop} {ten+0.1n} {vdd} {enlow} {vdd} {enlow+0.1n} 0 {enlow+20n} 0 {enlow+20.1n} {vdd})
REN enr en 1k

.include code_pins.inc
