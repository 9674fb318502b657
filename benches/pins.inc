* STATIC LOGIC PINS
* EN high closes the DC-offset loop; seg_on is the thermometer code of {code}
VEN enr 0 {vdd}
REN enr en 1k
VSEG0 segr0 0 {vdd*(code > 0)}
VSEG1 segr1 0 {vdd*(code > 1)}
VSEG2 segr2 0 {vdd*(code > 2)}
VSEG3 segr3 0 {vdd*(code > 3)}
VSEG4 segr4 0 {vdd*(code > 4)}
VSEG5 segr5 0 {vdd*(code > 5)}
VSEG6 segr6 0 {vdd*(code > 6)}
RSEG0 segr0 seg0 1k
RSEG1 segr1 seg1 1k
RSEG2 segr2 seg2 1k
RSEG3 segr3 seg3 1k
RSEG4 segr4 seg4 1k
RSEG5 segr5 seg5 1k
RSEG6 segr6 seg6 1k
