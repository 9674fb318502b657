* FL AND HOLD PINS AND THE SEQUENCER
.include dcoc_seq.inc

VFL0 flr0 0 {vdd*(fl - 2*floor(fl/2))}
VFL1 flr1 0 {vdd*(floor(fl/2) - 2*floor(fl/4))}
VFL2 flr2 0 {vdd*floor(fl/4)}
RFL0 flr0 fl0 1k
RFL1 flr1 fl1 1k
RFL2 flr2 fl2 1k

VHOLD0 holdr0 0 {vdd*(hold - 2*floor(hold/2))}
VHOLD1 holdr1 0 {vdd*(floor(hold/2) - 2*floor(hold/4))}
VHOLD2 holdr2 0 {vdd*(floor(hold/4) - 2*floor(hold/8))}
VHOLD3 holdr3 0 {vdd*(floor(hold/8) - 2*floor(hold/16))}
VHOLD4 holdr4 0 {vdd*(floor(hold/16) - 2*floor(hold/32))}
VHOLD5 holdr5 0 {vdd*(floor(hold/32) - 2*floor(hold/64))}
VHOLD6 holdr6 0 {vdd*(floor(hold/64) - 2*floor(hold/128))}
VHOLD7 holdr7 0 {vdd*floor(hold/128)}
RHOLD0 holdr0 hold0 1k
RHOLD1 holdr1 hold1 1k
RHOLD2 holdr2 hold2 1k
RHOLD3 holdr3 hold3 1k
RHOLD4 holdr4 hold4 1k
RHOLD5 holdr5 hold5 1k
RHOLD6 holdr6 hold6 1k
RHOLD7 holdr7 hold7 1k

Xlogic clk rst_n en fl0 fl1 fl2 hold0 hold1 hold2 hold3 hold4 hold5 hold6 hold7
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 dcoc_logic
