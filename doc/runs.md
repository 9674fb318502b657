# Recorded runs

Runs that no sign-off row makes, kept with their results. The three cells are drawn, so every
run of the whole macro simulates the cascade as extracted with capacitance (`signoff extract`
on build/layout/vga_cascade.gds) and the other blocks as schematics. A run that used the
schematic cascade says so. I_gc is 100 uA unless stated.

## Operating point (make op CORNER=..., make crossings)

`tools/optable.py` prints Vds - Vdsat of every transistor of the analog core with the DC-offset
loop closed and with DCOC_ON low. Each transistor is found by its drain, gate and source nets,
and drawn fingers on the same three nets make one row, with their worst margin. Chain devices,
switches, MOS capacitors, shorted dummies, start-up devices and the I_gc mirrors that the clamp
drives into triode past the knee are listed but left out of the worst figure. The figure is
held by the project row headroom at the five corners.

| corner | worst margin | drain of the worst device |
|---|---|---|
| tt | 359 mV | gc_bias clamp (XPT) |
| ss_cold | 203 mV | gc_bias clamp |
| ss_hot | 242 mV | cell 1 G1 tail |
| ff_cold | 469 mV | gc_bias clamp |
| ff_hot | 450 mV | gc_bias dump reference |
| ss_cold_lowr | 144 mV | gc_bias clamp |
| ss_hot_lowr | 115 mV | cell 1 G2 tail |
| ff_hot_lowv_lowr | 194 mV | gc_bias clamp |
| ff_hot_lowv_highr | 296 mV | gc_bias clamp |
| ff_hot_highr | 443 mV | gc_bias dump reference |

Every device has the same margin with the loop open and closed, since the aux tail stays on.
The crossing names are those of benches/crossings.toml (ss at -40 C and 85 C with low R and C
at 1.62 V, ff at 85 C and 1.62 V with low and with high R and C, ff at 85 C and 1.98 V with
high R and C).

## Crossings (make crossings)

op, startup, stab_cell, hpf, ac and eye at the five crossings. Peaking is the worst of the five
I_gc points. Power and eye_typ are held at tt alone, so their figures here are for the record.

| crossing | tstart | ms | fl_slow | fl_fast | gain | bandwidth | peaking | eye | jitter | power |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_lowr | 0.045 us | 0.70 dB | 318 kHz | 5.26 MHz | 38.0 dB | 1778 MHz | 0.51 dB | 507 mV | 33.2 ps | 17.2 mW |
| ss_hot_lowr | 0.140 us | 0.77 dB | 508 kHz | 7.66 MHz | 42.1 dB | 1816 MHz | 0.63 dB | 805 mV | 34.8 ps | 25.7 mW |
| ff_hot_lowv_lowr | 0.112 us | 0.65 dB | 238 kHz | 3.95 MHz | 34.3 dB | 1841 MHz | 0.28 dB | 496 mV | 36.5 ps | 23.7 mW |
| ff_hot_lowv_highr | 0.030 us | 0.62 dB | 187 kHz | 3.20 MHz | 34.1 dB | 1332 MHz | 0.28 dB | 460 mV | 48.3 ps | 14.7 mW |
| ff_hot_highr | 0 us | 0.65 dB | 248 kHz | 4.17 MHz | 35.9 dB | 1451 MHz | 0.32 dB | 567 mV | 45.6 ps | 19.6 mW |

Nothing misses at any crossing. The closest figures are fl_slow at 187 kHz and fl_fast at
3.2 MHz (ff_hot_lowv_highr, where T0 is lowest) and the headroom at ss_hot_lowr.

DC-offset loop at the crossings (stab_dcoc, schematic cascade with the tails of the first
re-size, before the diode and tail fingers took one width):

| crossing | T0 | crossover | phase margin | correction range |
|---|---|---|---|---|
| ss_cold_lowr | 50.7 | 4.94 MHz | 90.1 deg | 91 mV |
| ss_hot_lowr | 64.7 | 6.86 MHz | 89.5 deg | 121 mV |
| ff_hot_lowv_lowr | 37.9 | 4.15 MHz | 90.8 deg | 121 mV |
| ff_hot_lowv_highr | 34.8 | 3.05 MHz | 91.1 deg | 109 mV |
| ff_hot_highr | 39.4 | 3.88 MHz | 90.8 deg | 105 mV |

## DC-offset loop at the corners (stab_dcoc)

T0 is read at 1 kHz with the loop broken at DCP/DCN at code 7. The correction range is the
input offset at which the output-against-input slope reaches ten times its value at zero,
where the aux pair runs out of tail. The offset limit is the input offset that leaves 30 mV at
the output with no mismatch.

| corner | T0 | crossover | correction range | offset limit |
|---|---|---|---|---|
| tt | 57.6 | 5.75 MHz | 95 mV | 20.6 mV |
| ss_cold | 54.6 | 4.25 MHz | beyond the +/-150 mV sweep | 21.8 mV |
| ss_hot | 82.4 | 6.94 MHz | 99 mV | 20.0 mV |
| ff_cold | 69.8 | 8.33 MHz | 77 mV | 18.6 mV |
| ff_hot | 42.3 | 5.21 MHz | 120 mV | 20.5 mV |

## Gain at the knee (DR3)

ac at ff_hot, where the knee of the gain law is highest:

| I_gc | gain | bandwidth | peaking |
|---|---|---|---|
| 60 uA | 35.999 dB | 2007 MHz | 0.310 dB |
| 100 uA | 36.040 dB | 2008 MHz | 0.311 dB |
| 150 uA | 36.053 dB | 2008 MHz | 0.311 dB |

100 and 150 uA lie 0.013 dB apart, inside the 0.1 dB that DR3 asks.

## Rails of the extracted cascade (make rails, DR11)

The rails bench at tt, on the cascade extracted with capacitance only and again with wire
resistance (benches/rails.toml). The drop is the largest voltage on any piece of the cascade's
VSS against its pin, which is taken at the middle of the rail.

| extraction | gain at 100 uA | gain at 1 uA | VSS drop at 100 uA | VSS drop at 1 uA |
|---|---|---|---|---|
| capacitance | 38.544 dB | -33.276 dB | one node | one node |
| resistance and capacitance | 37.815 dB | -33.368 dB | 5.2 mV | 15.6 mV |

The 1 uA gain moves 0.09 dB, inside the 0.5 dB of DR11. With the first rail (met1 and met2
only, pin at one end) it moved 0.57 dB, with 9 to 13 mV under the signal tails and up to 24 mV
under the dumps. The largest drop now sits under the dump fingers at 1 uA, which carry most of
the cell current at low gain and are voltage-biased, and it moves only the common mode. The
maximum gain falls 0.73 dB with wire resistance, which is resistance in the signal path rather
than the rail: with every VSS piece shorted it still falls 0.84 dB. The rows are held on the
capacitance-only extraction, as the plan sets, with 6 dB of margin on gain_max.

## Extracted wiring on the cell nodes

From build/extracted/vga_cascade.spice and vga_cell.spice, the sum of every capacitor on the
net. The budget is 30 fF a node.

| node | cell 1 | cell 2 | cell 3 | lone vga_cell |
|---|---|---|---|---|
| xp | 31.4 fF | 31.4 fF | 31.4 fF | 31.4 fF |
| xn | 30.8 fF | 30.8 fF | 30.8 fF | 30.8 fF |
| OUTP | 32.3 fF | 32.3 fF | 24.8 fF | 21.7 fF |
| OUTN | 31.0 fF | 31.0 fF | 23.5 fF | 20.4 fF |

The X nodes and the inter-cell outputs exceed the budget by 0.8 to 2.3 fF. Most of it is
coupling inside the drawn fingers, and the worst extracted bandwidth is still 1296 MHz. The
cells are 32.0 x 159.7 um, and the cascade 107.5 x 164.2 um.

## Gain-control bias with mismatch (make dr7)

`benches/gc_bias_mismatch.sp`, 20 fixed seeds of the kit's tt_mm models, tt, 27 C, with a
cell's diode and one signal tail. The tail is read against k I_gc after the floor, read at
I_gc = 0 in each sample, is taken off.

| I_gc | signal tail / (k I_gc) | dump current |
|---|---|---|
| 1 uA | 1.033 +/- 0.051 | 914 +/- 33 uA |
| 3 uA | 1.015 +/- 0.047 | 852 +/- 34 uA |
| 10 uA | 0.993 +/- 0.040 | 643 +/- 39 uA |

The floor itself is 79.9 +/- 5.3 uA. No sample clips the tail to zero. The tail is written as 20
fingers with m, which share one draw in ngspice, so the spread is that of a single finger.

## Mode runs of the offset bench (make modes)

tt, no mismatch, 5 mV input offset, pin code 0, hold = 100 unless changed. EN rises at 50 ns
and the offset is read 2 us later. "None" means the code was still 7 at the end of the 2.15 us
run, and V(DCP,DCN) is then read at the end.

| mode | hand-over | V(DCP,DCN) | offset at 2 us |
|---|---|---|---|
| hold = 0 | 75 ns | 6.2 mV | 11.0 mV |
| hold = 255 | none | 8.3 mV | 7.9 mV |
| RST_N low for 20 ns at 1.25 us | none after the pulse | 8.3 mV | 8.0 mV |
| EN low for 20 ns at 1.25 us | none after the pulse | 8.3 mV | 8.0 mV |
| CLK never runs | none | 8.3 mV | 7.9 mV |
| CLK stopped at 1.2 us, EN low for 20 ns at 1.25 us | none after the pulse | 8.3 mV | 8.0 mV |

## Mode runs with mismatch at ss_cold and the hot crossing (DR2)

The worst of the 10 offset samples at tt is sample 10 (15.9 mV). signoff runs no single sample,
so each mode ran with samples 1 to 9 (and the normal case with 1 to 10), and the worst of them
is given.

| mode | ss_cold | ss_hot_lowr |
|---|---|---|
| normal, samples 1 to 10 | 15.6 mV (sample 10) | 16.5 mV (sample 10) |
| hold = 0 | 107.1 mV (sample 6), 2 of 9 over 30 mV | 18.4 mV |
| hold = 10 | 21.3 mV | not run |
| hold = 255 | 12.9 mV | not run |
| RST_N low for 20 ns at 1.25 us | 13.0 mV | not run |
| EN low for 20 ns at 1.25 us | 13.1 mV | not run |
| CLK never runs | 12.9 mV | not run |

With hold = 0 the loop hands over to code 0 at 75 ns, before it has acquired, and at ss_cold
two samples are still outside 30 mV at 2 us. Ten clock cycles at code 7 are enough. The
offset row itself runs with hold = 100.

## Eye at every corner (eye bench in CI)

The jitter of each 127-bit half of the window, and the input-referred noise from `.noise` that
sizes the Gaussian source of the transient (an estimate, since devices are silent in a
transient).

| corner | eye | first half | second half | noise at 100 MHz | power |
|---|---|---|---|---|---|
| tt | 616 mV | 33.0 ps | 39.5 ps | 5.6 nV/rtHz | 19.0 mW |
| ss_cold | 434 mV | 35.4 ps | 41.9 ps | 5.5 nV/rtHz | 11.1 mW |
| ss_hot | 668 mV | 36.9 ps | 44.2 ps | 6.1 nV/rtHz | 15.8 mW |
| ff_cold | 569 mV | 24.5 ps | 29.2 ps | 4.9 nV/rtHz | 21.8 mW |
| ff_hot | 623 mV | 30.2 ps | 33.8 ps | 5.8 nV/rtHz | 31.7 mW |

## Offset with mismatch at the other corners (offset_corners in CI)

| corner | worst of 10 samples |
|---|---|
| ss_cold | 15.6 mV (sample 10) |
| ss_hot | 16.6 mV (sample 10) |
| ff_cold | 17.0 mV (sample 10) |
| ff_hot | 15.9 mV (sample 10) |

## CI time

One whole `.ci/run` in a fresh clone with an empty HOME, on 8 cores, took 520 s: the tests,
`signoff run` of both configurations with both planted faults, and the open items. The eye at
five corners and the 50 offset samples are most of it.

## Eye with another pin code

The eye at tt with FL = 6: 601 mV and 68.9 ps, against 616 mV and 39.5 ps at FL = 0. The
faster corner leaves more baseline wander in the window that starts 100 ns after hand-over.

## Eye with a mismatch sample (make eye-mismatch SEED=3)

The tt eye deck with mismatch switched on and seed 3: eye 618 mV, jitter 39.1 ps (39.1 and
33.3 ps in the two 127-bit halves), V(DCP,DCN) at hand-over 6.7 mV, 18.7 mW.
