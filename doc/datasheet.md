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
A section marked "first drawing" was run before the leaves were drawn and the cascade redrawn,
with gc_bias, out_buf and dcoc_lpf as schematics. "Model" means the real-number model.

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
             +----------- DCP/DCN <-- [ dcoc_lpf: triode-PMOS chain + MOS cap ] <-+
```

Each vga_cell is a second-order active-feedback stage. The signal tails of each cell mirror a
current from gc_bias that follows I_gc up to a clamp, and dump sinks take the rest of the tail
current from the loads, so the output common mode holds at every gain. The offset loop senses
the CML nodes of out_buf, filters them through a replica-biased triode-PMOS chain and a MOS
capacitor, and corrects at the inner node of cell 1.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | input | data from the TIA, common mode VDD - 0.45 V |
| OUTP, OUTN | output | source-follower outputs, 100 fF a side |
| IGC | input | gain-control current, 1 to 100 uA sunk, from a source of 1 GOhm or more |
| CLK | input | sequencer clock, 100 MHz |
| RST_N | input | asynchronous reset, active low, released on the clock |
| EN | input | closes the offset loop; low clears the sequencer to code 7 |
| FL[2:0] | input | lower-corner code after hand-over, 0 slowest, 7 fastest |
| HOLD[7:0] | input | clock cycles at code 7 after EN, before the hand-over |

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
Every figure is from one `signoff run signoff/nelcellvga.toml`, which ended in SIGNOFF PASS
(build/signoff/nelcellvga/spec/table.md), unless the row names another run.

| parameter | limit | typical | worst | at | source |
|---|---|---|---|---|---|
| maximum gain at 20 MHz | >= 30 dB | 40.0 dB | 37.9 dB | ss_cold | extracted |
| gain range, 100 uA less 1 uA | >= 30 dB | 73.0 dB | 71.8 dB | ff_cold | extracted |
| -3 dB bandwidth, maximum gain | >= 500 MHz (stretch 800) | 1416 MHz | 1146 MHz | ss_cold | extracted |
| peaking above the 20 MHz gain, 1 to 100 uA | <= 2 dB | 0.59 dB | 0.71 dB | ss_hot, 100 uA | extracted |
| jitter, PRBS7 10 mVpp, peak to peak | <= 150 ps | 41.5 ps | 49.7 ps | ss_hot | extracted |
| eye opening, PRBS7 10 mVpp | >= 150 mV | 670 mV | 480 mV | ss_cold | extracted |
| residual offset 2 us after EN, 5 mV input offset, 10 mismatch samples | <= 30 mV | 28.9 mV | 29.4 mV | ff_cold | extracted |
| supply power with data | <= 36 mW at tt | 19.5 mW | 32.3 mW | ff_hot | extracted |
| lower corner, code 0 | 150 to 600 kHz | 354 kHz | 229 to 456 kHz | ss_cold, ff_cold | extracted |
| lower corner, code 7 | 2.5 to 10 MHz | 5.92 MHz | 3.99 to 7.33 MHz | ss_cold, ff_cold | extracted |
| input-referred noise at 100 MHz | <= 3 nV/rtHz (stretch) | 5.53 nV/rtHz | 6.30 nV/rtHz, missed | ss_hot | extracted, .noise |
| peak sensitivity of a cell's feedback loop | <= 3.5 dB | 0.65 dB | 0.69 dB | ss_hot | vga_cell extracted |
| phase margin of the offset loop, code 7 | >= 60 deg | 89.4 deg | 88.9 deg | ss_hot | extracted |
| start-up after the supply reaches 90 % | <= 5 us | 0.058 us | 0.122 us | ss_cold | extracted |
| smallest Vds - Vdsat in the stack (project budget) | >= 100 mV | 362 mV | 206 mV | ss_cold | extracted |
| model gain against the transistors, 1 to 100 uA | <= 1 dB | 0.33 dB | 0.59 dB | ff_hot | model against extracted |

The offset row draws its samples at tt (28.9 mV worst of 10) and a project row draws 10 at each
corner (29.4 mV worst, sample 4 at every corner). Power is held at tt by the specification; the ff_hot figure is the eye
bench's average with data. Bandwidth, peaking and jitter are nominal,
without mismatch. The sequencer has no electrical row: its testbench passes all 37 checks, its
reset test finds no unknown output, and its flow closes at 100 MHz with 0.094 ns of hold slack
and 5.26 ns of setup slack at the slow corner and no violation.

## Power by block

Operating point at 100 uA with the loop closed (`make datasheet`, power_blocks bench,
extracted).

| block | tt (mA) | ss_cold (mA) | ff_hot (mA) |
|---|---|---|---|
| gc_bias | 0.47 | 0.31 | 0.70 |
| vga_cascade | 6.81 | 4.42 | 10.32 |
| out_buf | 3.46 | 2.28 | 5.20 |
| dcoc_lpf | 0.07 | 0.04 | 0.11 |
| total | 10.81 | 7.05 | 16.32 |
| power | 19.5 mW | 11.4 mW | 32.3 mW |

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
code on FL.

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
(EN 1 ps before an edge). The residual output offset meets
30 mV at 2 us after EN with HOLD = 100 (29.4 mV worst over ten mismatch samples at each of the
five corners, the offset rows); with HOLD = 20 one sample reads 31.3 to 32.9 mV at every
corner. Values between were not run. With HOLD = 0 the loop hands over before it has
acquired, and at ss_cold the worst tt mismatch sample stays above 30 mV (doc/runs.md).

The lower corner f_L is (1 + T0) / (2 pi R(code) C). R(code) steps by about 1.5 a code, and T0
is the DC loop gain, 61 to 83 at 100 uA and 0.06 to 0.10 at 1 uA (model bench), where the loop only trims
the DC gain by up to 0.8 dB.

![lower corner against code](fl_codes.png)

Lower -3 dB corner at every code, 100 uA, extracted, at the five corners (`make datasheet`,
fl_codes bench). Code 0 spans 229 to 456 kHz and code 7 spans 4.0 to 7.3 MHz.

### Eye and jitter against the FL code

PRBS7 at 1 Gb/s, 10 mVpp through the TIA-like source with 5 mV of input offset, 100 uA, HOLD =
30, eye read over 254 bits from 100 ns after the hand-over, first drawing (`make eye-codes`, not
rerun on the drawn core). Noise is an estimate sized from `.noise`, because devices are silent
in a transient.

| FL | tt eye | tt jitter | ss_cold eye | ss_cold jitter |
|---|---|---|---|---|
| 0 | 616 mV | 39.5 ps | 434 mV | 41.9 ps |
| 1 | 616 mV | 41.3 ps | 434 mV | 44.0 ps |
| 2 | 615 mV | 43.5 ps | 433 mV | 46.8 ps |
| 3 | 614 mV | 46.2 ps | 433 mV | 50.6 ps |
| 4 | 612 mV | 50.0 ps | 432 mV | 55.8 ps |
| 5 | 608 mV | 58.4 ps | 431 mV | 62.9 ps |
| 6 | 601 mV | 68.9 ps | 429 mV | 72.0 ps |
| 7 | 582 mV | 79.8 ps | 423 mV | 88.4 ps |

A faster code removes more of the data's low-frequency content, and the baseline wander that
this adds doubles the jitter from code 0 to code 7 while the opening barely moves. Code 0 is the
recommended setting; every code meets the 150 ps jitter limit at both corners.

## Eye

![eye at ss_cold](eye_ss_cold.png)

Eye at ss_cold, the corner with the smallest opening, FL = 0 (`make datasheet`, eye bench,
extracted). The tt eye is doc/eye_tt.png.

## Layout

![layout of the analog blocks](layout_blocks.png)

From the left: vga_cascade (107.5 x 166.5 um, three vga_cell in signal order), gc_bias
(41.0 x 144.0 um), out_buf (44.6 x 153.4 um) and dcoc_lpf (163.0 x 98.5 um). Each pair is one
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
with R(code) and C. Its state moves by exact exponential steps of STEP_PS (default 5 ps). Its
built-in values are the typical ones. The model bench writes the values of any corner to a
parameter file in build/, which `+params=FILE` loads. Against the extracted macro the model's
gain at 20 MHz is within 0.59 dB at 1, 3, 10, 30 and 100 uA at every corner, and its f_L within
3 % at code 0 and 7 % at code 7. Its bandwidth reads 8 to 39 % high and is an upper bound
(doc/runs.md).

## Known limits of use

- Input-referred noise is about 6.3 nV/rtHz at 100 MHz (ss_hot), against the 3 nV/rtHz stretch
  goal. The goal is not met; half of its power is 1/f of G1 and the aux pair (doc/runs.md).
- HOLD must be 100 at 100 MHz for the offset figure at 2 us; 20 is not enough.
- The output common mode is 0.69 V at tt and spans 0.49 V (ss_hot) to 0.93 V (ff_cold)
  (power_blocks bench), which the CDR input must accept.
- The four analog blocks are drawn but not yet assembled: the wiring between them keeps
  estimated loads. The logic is timed by its own flow (slack 5.26 ns setup and 0.094 ns hold
  at the slow corner, 100 MHz) and is not drawn into the macro.
- Extracted wiring is 48 fF on the X nodes and 61 fF on the nodes between cells, against a
  30 fF budget. Every row holds with it.
- The residual offset meets its 30 mV by 0.6 mV at the worst mismatch sample.
- Mismatch is drawn only in the offset rows (10 samples at each corner) and in one recorded
  eye run. Bandwidth, peaking and jitter are nominal.
- At 1 uA the offset loop gain is below 1, so the loop corrects little offset at low gain.
