# Recorded runs

Runs that no sign-off row makes, kept with their results. Every figure here comes from the
schematic, with I_gc = 100 uA unless stated. The corner and crossing runs that the design review
marks as planned have not been made.

## Operating point (make op CORNER=...)

`tools/optable.py` prints Vds - Vdsat of all 112 transistors of the analog core with the
DC-offset loop closed and with DCOC_ON low. Chain devices, switches, MOS capacitors, start-up
devices, the I_gc mirrors that the clamp drives into triode past the knee, and the tied-off aux
pairs of cells 2 and 3 are listed but left out of the worst figure.

| corner | worst, DCOC on | worst, DCOC off | device |
|---|---|---|---|
| tt | 132 mV | 132 mV | DCOC replica sink (xdcoc.xmsink) |
| ss_cold | 69 mV | 69 mV | DCOC replica sink |
| ss_hot | -21 mV | -21 mV | DCOC replica sink; out_buf tail 82 mV |
| ff_cold | 336 mV | 336 mV | |
| ff_hot | 130 mV | 130 mV | DCOC replica sink |

Every device has the same margin with the loop open and closed, since the aux tail stays on.
At tt the tightest signal-path devices are the out_buf tail (345 mV) and the G1 tail of cell 1
(371 mV). The misses at ss_cold and ss_hot are open items in `signoff/pending`.

## Gain-control bias with mismatch (make dr7)

`benches/gc_bias_mismatch.sp`, 20 fixed seeds of the kit's tt_mm models, tt, 27 C. The tail
is read against k I_gc after the floor, read at I_gc = 0 in each sample, is taken off.

| I_gc | signal tail / (k I_gc) | dump current |
|---|---|---|
| 1 uA | 1.096 +/- 0.050 | 928 +/- 39 uA |
| 3 uA | 1.077 +/- 0.045 | 863 +/- 40 uA |
| 10 uA | 1.049 +/- 0.036 | 645 +/- 44 uA |

The floor itself is 73.3 +/- 4.8 uA. No sample clips the tail to zero.

## DC-offset loop (stab_dcoc at every corner)

T0 is read at 1 kHz with the loop broken at DCP/DCN at code 7. The correction range is the
input offset, with the loop closed, at which the output-against-input slope reaches ten times its
value at zero, where the aux pair runs out of tail. The offset limit is the input offset that
leaves 30 mV at the output with no mismatch.

| corner | T0 | crossover | correction range | offset limit |
|---|---|---|---|---|
| tt | 56.1 | 5.27 MHz | 109 mV | 22.3 mV |
| ss_cold | 58.4 | 4.13 MHz | 88 mV | 23.4 mV |
| ss_hot | 80.7 | 5.73 MHz | 118 mV | 22.1 mV |
| ff_cold | 68.3 | 7.88 MHz | 79 mV | 18.6 mV |
| ff_hot | 48.7 | 5.71 MHz | 136 mV | 21.4 mV |

## Mode runs of the offset bench (make modes)

tt, no mismatch, 5 mV input offset, pin code 0, hold = 100 unless changed. EN rises at 50 ns
and the offset is read 2 us later. A hand-over of -1 means the code was still 7 at the end of
the 2.15 us run, and V(DCP,DCN) is then read at the end.

| mode | hand-over | V(DCP,DCN) | offset at 2 us |
|---|---|---|---|
| normal | 1075 ns | 7.7 mV | 8.2 mV |
| hold = 0 | 75 ns | 5.7 mV | 10.9 mV |
| hold = 255 | none | 7.7 mV | 7.4 mV |
| RST_N low for 20 ns at 1.25 us | none after the pulse | 7.7 mV | 7.5 mV |
| EN low for 20 ns at 1.25 us | none after the pulse | 7.7 mV | 7.5 mV |
| CLK never runs | none | 7.7 mV | 7.4 mV |
| CLK stopped at 1.2 us, EN low for 20 ns at 1.25 us | none after the pulse | 7.7 mV | 7.5 mV |

With CLK stopped, the EN pulse still returns the sequencer to code 7, so the loop re-acquires
at the fastest corner.

## Eye with a mismatch sample (make eye-mismatch SEED=3)

The tt eye deck with mismatch switched on and seed 3: eye 611 mV, jitter 37.0 ps (36.3 and
37.0 ps in the two 127-bit halves), V(DCP,DCN) at hand-over 15.9 mV, 19.1 mW.

## Eye at every corner (eye bench)

The jitter of each 127-bit half of the window, and the input-referred noise from `.noise` that
sizes the Gaussian source of the transient (an estimate, since devices are silent in a
transient).

| corner | first half | second half | noise at 100 MHz |
|---|---|---|---|
| tt | 33.7 ps | 27.4 ps | 5.7 nV/rtHz |
| ss_cold | 36.5 ps | 30.0 ps | 5.5 nV/rtHz |
| ss_hot | 38.2 ps | 31.0 ps | 6.1 nV/rtHz |
| ff_cold | 23.0 ps | 20.0 ps | 4.7 nV/rtHz |
| ff_hot | 28.3 ps | 21.3 ps | 5.8 nV/rtHz |
