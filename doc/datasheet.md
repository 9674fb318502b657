# nelcellvga datasheet

nelcellvga is a 1 Gb/s inductorless variable-gain post-amplifier with tunable DC-offset
cancellation, delivered as a SKY130 hard macro. It takes the differential output of an optical
receiver's transimpedance amplifier and drives the input of a clock and data recovery circuit.
The gain is set by a current sunk into IGC over 71 dB or more, from about -34 dB at 1 uA to 38 to
41 dB at 100 uA. A DC-offset loop with a 3-bit lower-corner code removes the offset of the
TIA and of the amplifier itself, and a small sequencer runs the loop fast while it acquires
and then hands over to the chosen code.

Figures here come from the runs named beside them. "Extracted" means the whole analog core is
drawn and extracted with capacitance (the cascade, gc_bias, out_buf and dcoc_lpf), with
estimated loads on the wiring between the blocks and the kit inverters as transistor netlists.
"Model" means the real-number model.

## Block diagram

```
             IGC (1..100 uA sunk)            CLK RST_N EN FL[2:0] HOLD[7:0]
                 |                                  |            |
           +-----------+ ISIG1-3 VDUMP VBF VBN +----------+      | EN (kit buffers) -> DCOC_ON
           |  gc_bias  |---------------------->| dcoc_seq |------+--> SEGN[6:0] (kit inverters)
           | const-gm  |                       |  (SV)    |         |
           +-----------+                       +----------+         v
INP  ->  [vga_cell 1] -> [vga_cell 2] -> [vga_cell 3] -> [ out_buf: CML -> SF ] -> OUTP
INN  ->      ^ X-node aux pair                                |  SNSP/SNSN        OUTN
             +----------- DCP/DCN <-- [ dcoc_lpf: preamp, PMOS chain, MOS cap ] <-+
```

Each vga_cell is a second-order active-feedback stage. The signal tails of each cell mirror a
current from gc_bias that follows I_gc up to a clamp, and dump sinks take the rest of the tail
current from the loads, so the output common mode holds at every gain. The offset loop senses
the CML nodes of out_buf, amplifies them by about 4 in a preamplifier, filters them through a
replica-biased triode-PMOS chain and a 50 pF MOS capacitor a side, and corrects at the inner
node of cell 1 through a small aux pair.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | input | data from the TIA, common mode VDD - 0.45 V |
| OUTP, OUTN | output | source-follower outputs, 100 fF a side |
| IGC | input | gain-control current, 1 to 100 uA sunk, from a source of 1 GOhm or more |
| CLK | input | sequencer clock, 100 MHz |
| RST_N | input | asynchronous reset, active low, released on the clock |
| EN | input | closes the offset loop; low clears the sequencer to code 7. EN must stay low for at least 100 us after the supply reaches 90 %, while the hold capacitors charge through the chains. EN raised 5 us after power-up, or held high through it, fails the offset row |
| FL[2:0] | input | lower-corner code after hand-over, 0 slowest, 7 fastest |
| HOLD[7:0] | input | clock cycles at code 7 after EN, before the hand-over; 100 or more at 100 MHz |

## Operating conditions

| parameter | range |
|---|---|
| supply | 1.62 to 1.98 V |
| junction temperature | -40 to 85 C |
| process | SKY130 tt, ss and ff, with resistor and capacitor corners |
| input source | 100 ohm a side with 100 fF at the TIA node, common mode VDD - 0.45 V |
| output load | 100 fF a side |
| clock | 100 MHz |

## Electrical characteristics

Limits are the specification's. Typical is tt (27 C, 1.8 V), worst is over tt, ss_cold,
ss_hot, ff_cold and ff_hot, each at the supply that hurts it most. I_gc = 100 uA unless noted.
Every figure is from the `signoff run signoff/nelcellvga.toml` of one clean-clone `.ci/run`,
which ended in SIGNOFF PASS (build/signoff/nelcellvga/spec/table.md), unless the row names
another run.

| parameter | limit | typical | worst | at | source |
|---|---|---|---|---|---|
| maximum gain at 20 MHz | >= 30 dB | 40.1 dB | 38.0 dB | ss_cold | extracted |
| gain range, 100 uA less 1 uA | >= 30 dB | 72.9 dB | 71.7 dB | ff_cold | extracted |
| -3 dB bandwidth, maximum gain | >= 500 MHz (stretch 800) | 1412 MHz | 1135 MHz | ss_cold | extracted |
| peaking above the 20 MHz gain, 1 to 100 uA | <= 2 dB | 0.67 dB | 0.77 dB | ss_hot, 100 uA | extracted |
| jitter, PRBS7 10 mVpp, peak to peak | <= 150 ps | 29.1 ps | 41.6 ps | ss_cold | extracted |
| eye opening, PRBS7 10 mVpp | >= 150 mV | 647 mV | 465 mV | ss_cold | extracted |
| residual offset 2 us after EN, 5 mV input offset, 10 mismatch samples | <= 30 mV | 6.7 mV | 6.8 mV | ff_cold | extracted |
| the same, mean + 3 sigma of the 10 tt samples (project row) | <= 30 mV | 10.1 mV | | tt | extracted |
| supply power with data | <= 36 mW at tt | 19.1 mW | 31.7 mW | ff_hot | extracted |
| lower corner, code 0 | 150 to 600 kHz | 327 kHz | 191 to 426 kHz | ss_cold, ff_cold | extracted |
| lower corner, code 7 | 2.5 to 10 MHz | 5.58 MHz | 3.25 to 7.19 MHz | ss_cold, ff_cold | extracted |
| input-referred noise at 100 MHz | <= 3 nV/rtHz (stretch) | 5.16 nV/rtHz | 5.84 nV/rtHz, missed | ss_hot | extracted, .noise |
| peak sensitivity of a cell's feedback loop | <= 3.5 dB | 0.71 dB | 0.76 dB | ss_hot | vga_cell extracted |
| phase margin of the offset loop, code 7 | >= 60 deg | 82.6 deg | 81.6 deg | ss_hot | extracted |
| bias reference start-up after the supply reaches 90 % | <= 5 us | 0.058 us | 0.122 us | ss_cold | gc_bias extracted |
| smallest Vds - Vdsat in the stack (project budget) | >= 100 mV | 362 mV | 206 mV | ss_cold | extracted |
| model gain against the transistors, 1 to 100 uA | <= 1 dB | 0.31 dB | 0.54 dB | ff_cold | model against extracted |

The offset row draws its samples at tt (6.7 mV worst of 10) and a project row draws 10 at each
other corner (6.8 mV worst, sample 7). Over 100 samples at tt the offset is 3.4 mV mean and
4.0 mV sigma, 15.3 mV at mean + 3 sigma and 15.7 mV worst (`make offset-yield`). Power is held
at tt by the specification; the ff_hot figure is the eye bench's average with data. Bandwidth,
peaking and jitter are nominal, without mismatch. The sequencer has no electrical row: its
testbench passes all 37 checks, its reset test finds no unknown output, and its flow closes at
100 MHz with 0.094 ns of hold slack and 5.26 ns of setup slack at the slow corner and no
violation.

## Power by block

Operating point at 100 uA with the loop closed (`make datasheet`, power_blocks bench,
extracted).

| block | tt (mA) | ss_cold (mA) | ff_hot (mA) |
|---|---|---|---|
| gc_bias | 0.47 | 0.31 | 0.70 |
| vga_cascade | 6.54 | 4.24 | 9.91 |
| out_buf | 3.46 | 2.28 | 5.20 |
| dcoc_lpf | 0.12 | 0.07 | 0.18 |
| total | 10.59 | 6.90 | 15.99 |
| power | 19.1 mW | 11.2 mW | 31.7 mW |

The sequencer, the segment inverters and the enable buffers draw no static current.

## Gain control

![gain against I_gc](gain_igc.png)

Gain at 20 MHz against I_gc, the model as lines and the extracted macro as points
(`make datasheet`, model bench). The tail current follows I_gc up to a knee near 31 uA at tt
(21 uA at ss_cold, 46 uA at ff_hot, from the model bench's tail fit) and is clamped above it,
so 100 uA is past the knee at every corner. A floor in gc_bias holds the gain at 1 uA near
-34 dB at every corner.

![frequency response at five I_gc points](gain_tt.png)

Frequency response at 1, 3, 10, 30 and 100 uA, tt, extracted (`make plots`, ac bench).

## DC-offset loop and sequencer

The loop closes as soon as EN rises, through kit buffers and with no clock in the path. The
sequencer then keeps code 7 (the fastest corner) for HOLD clock cycles and hands over to the
code on FL. After power-up the two 50 pF hold capacitors start at 0 V and charge only through
the chains, so EN must stay low for at least 100 us after the supply reaches 90 %. With EN
raised 100 us after a 10 ns supply ramp, ten mismatch samples at ss_cold, where the charge is
slowest, read 6.7 mV worst 2 us later, against 33 to 255 mV with EN raised 5 us after the
ramp or held high through it (doc/runs.md, Enable after power-up).

| event | seg_on code |
|---|---|
| RST_N low, or EN low | 7, at once, with or without CLK |
| EN rises | 7 through rising edge HOLD + 2 after EN |
| hand-over | FL from rising edge HOLD + 3, or HOLD + 4 when EN meets the first flop's setup window |
| FL changes while running | the new code from the next rising edge |

Edge 1 is the first rising edge that EN meets. With EN at least a setup time ahead of it, the
pin code loads on edge HOLD + 3, which is (HOLD + 2) clock periods after edge 1; with EN in
the setup window it loads one edge later. At 100 MHz the hand-over therefore comes
(HOLD + 2) x 10 ns to (HOLD + 3) x 10 ns after that first edge, as the seq bench checks with its
exact-edge case (EN 5 ns before an edge, pin code on edge HOLD + 3 itself) and its window case
(EN 1 ps before an edge).

The residual output offset meets 30 mV at 2 us after EN with HOLD = 100 or more. Ten mismatch
samples at tt and ss_cold read 6.7 and 6.8 mV worst with HOLD = 100, and 6.7 and 13.7 mV with
HOLD = 50 (doc/runs.md, Smallest HOLD). HOLD = 50 meets on those ten samples but fails for
other mismatch samples at tt, whose larger open-loop offset needs longer at code 7 to bring the
clipped preamplifier off its rail. With HOLD = 20 five samples of ten at ss_cold stay
above 30 mV, because they leave code 7 short of their correction and the preamplifier, clipped
at about 0.41 V, then charges the hold capacitors through the code-0 chain at a fixed 7 mV/us.
For the same reason HOLD = 0 leaves 50 mV at 2 us at tt even without mismatch, reaching 8.6 mV
at 3 us. Over 100 mismatch samples at tt with HOLD = 100 the residual is 3.4 mV mean and
4.0 mV sigma, 15.3 mV at mean + 3 sigma, and 40 samples at ss_cold and ff_hot give 18.9 and
16.9 mV (doc/runs.md, Offset yield).

The input offset, and that of G1 and Gf of cell 1, reach the output times about 0.77 at tt,
against 1.48 with the first loop; the followers' own offset, which lies after the sense nodes,
and the preamplifier's reach it whole. The followers are the largest single term (2.5 mV sigma,
doc/runs.md, Offset budget by source). The correction range is about 42 mV input-referred at
tt and 35 mV at ss_cold and ff_cold (stab_dcoc).

The lower corner f_L is (1 + T0) / (2 pi R(code) C). R(code) steps by about 1.5 a code, and T0
is the DC loop gain, with the preamplifier's gain of about 4 in it: 102 (ss_cold) to 153 (ss_hot) at
100 uA (stab_dcoc) and about 0.16 at 1 uA at tt (model bench), where the loop only trims the DC gain.

![lower corner against code](fl_codes.png)

Lower -3 dB corner at every code, 100 uA, extracted, at the five corners (`make datasheet`,
fl_codes bench). Code 0 spans 191 to 426 kHz and code 7 spans 3.25 to 7.19 MHz.

### Eye and jitter against the FL code

PRBS7 at 1 Gb/s, 10 mVpp through the TIA-like source with 5 mV of input offset, 100 uA, HOLD =
30, eye read over 254 bits from 100 ns after the hand-over, extracted (`make eye-codes`). Noise
is an estimate sized from `.noise`, because devices are silent in a transient; one noise draw
serves every code of a corner, and another draw moves a jitter figure by about 6 ps.

| FL | tt eye | tt jitter | ss_cold eye | ss_cold jitter |
|---|---|---|---|---|
| 0 | 647 mV | 29.1 ps | 466 mV | 41.6 ps |
| 1 | 647 mV | 31.2 ps | 466 mV | 43.0 ps |
| 2 | 647 mV | 33.8 ps | 466 mV | 44.9 ps |
| 3 | 647 mV | 37.1 ps | 465 mV | 47.3 ps |
| 4 | 647 mV | 41.5 ps | 465 mV | 50.5 ps |
| 5 | 647 mV | 47.3 ps | 465 mV | 55.1 ps |
| 6 | 646 mV | 54.4 ps | 465 mV | 61.4 ps |
| 7 | 644 mV | 61.2 ps | 464 mV | 67.7 ps |

A faster code removes more of the data's low-frequency content, and the baseline wander that
this adds doubles the jitter from code 0 to code 7 while the opening barely moves. Code 0 is the
recommended setting; every code meets the 150 ps jitter limit at both corners.

## Eye

![eye at ss_cold](eye_ss_cold.png)

Eye at ss_cold, the corner with the smallest opening, FL = 0 (`make datasheet`, eye bench,
extracted). The tt eye is doc/eye_tt.png.

## Layout

![layout of the analog blocks](layout_blocks.png)

From the left: vga_cascade (107.5 x 164.0 um, three vga_cell in signal order), gc_bias
(41.0 x 144.0 um), out_buf (44.6 x 153.4 um) and dcoc_lpf (163.0 x 191.0 um, most of it the
two 50 pF hold capacitors). Each pair is one
diffusion with end dummies and mirrored halves, the loads stand between dummy resistors, and a
tap ring surrounds each block. DRC and LVS are clean in each block's own configuration. The
blocks are not yet assembled into the core, and the logic is not drawn.

## Real-number model

model/nelcellvga_model.sv is a SystemVerilog model of the whole macro for system simulation.
It instantiates rtl/dcoc_seq.sv, so the model's code timing is the hardware's.

| port | type | function |
|---|---|---|
| clk, rst_n, en, fl_code[2:0], hold[7:0] | logic | as the macro pins |
| igc | real | I_gc in A |
| vin | real | INP - INN in V |
| vout | real | OUTP - OUTN in V |
| seg_on[6:0] | logic | the code that the sequencer drives |
| fl_hz | real | the lower corner at the present code and I_gc |

The model holds the tail law I_sig = min(k I_gc + I_floor, I_T) with its knee rounded, the cell
gain A0^2 / (1 + A0 beta) with A0 from an EKV gm law, cell 1's loading by the aux pair, the
buffer gains, three real poles at 1.39 times the cell's -3 dB frequency and the offset loop
with the preamplifier's gain, R(code) and C. Its state moves by exact exponential steps of STEP_PS (default 5 ps). Its
built-in values are the typical ones. The model bench writes the values of any corner to a
parameter file in build/, which `+params=FILE` loads. Against the extracted macro the model's
gain at 20 MHz is within 0.54 dB at 1, 3, 10, 30 and 100 uA at every corner, and its f_L within
4 % at code 0 and 8 % at code 7. Its bandwidth reads 12 to 45 % high and is an upper bound
(doc/runs.md).

## Known limits of use

- Input-referred noise is 5.84 nV/rtHz at 100 MHz (ss_hot), against the 3 nV/rtHz stretch
  goal. The goal is not met; 59 % of the power at tt is G1 of cell 1, half of it 1/f
  (doc/runs.md, Noise by device).
- HOLD must be 100 or more at 100 MHz for the offset figure at 2 us. 50 fails for some
  mismatch samples at tt, 20 is not enough, and HOLD = 0 leaves about 50 mV at 2 us.
- The output common mode is 0.69 V at tt and spans 0.49 V (ss_hot) to 0.93 V (ff_cold)
  (power_blocks bench), which the CDR input must accept.
- The four analog blocks are drawn but not yet assembled: the wiring between them keeps
  estimated loads. The logic is timed by its own flow (slack 5.26 ns setup and 0.094 ns hold
  at the slow corner, 100 MHz) and is not drawn into the macro.
- Extracted wiring is 48 fF on the X nodes and 61 fF on the nodes between cells, against a
  30 fF budget. Every row holds with it.
- The out_buf followers lie outside the offset loop and set 2.5 mV of the 4.0 mV offset sigma
  at tt.
- Mismatch is drawn only in the offset rows (10 samples at each corner) and in the recorded
  offset and eye runs. Bandwidth, peaking and jitter are nominal.
- At 1 uA the offset loop gain is below 1, so the loop corrects little offset at low gain.
