# nelcellvga

nelcellvga is a 1 Gb/s inductorless variable-gain post-amplifier with tunable DC-offset
cancellation (DCOC), built as a SKY130 hard macro. It sits between the transimpedance amplifier
and the clock and data recovery of an optical receiver, on 1.8 V +/-10 % from -40 to 85 C.

Three identical second-order active-feedback cells carry the gain. Each has G1 and G2 pairs with
poly loads and a Gf pair that feeds the output back into the inner node, tuned near maximally
flat (Liu et al., "A 5-Gb/s 66 dB CMOS Variable-Gain Amplifier With Reconfigurable DC-Offset
Cancellation for Multi-Standard Applications", IEEE Access, 2018, Section II.B). A constant-gm
bias mirrors the gain-control current I_gc into the signal tails and dumps the rest straight
into the loads, so the output common mode holds across gain. The DCOC senses the CML nodes of
the output buffer through a triode-PMOS low-pass whose segments a 3-bit code selects, and drives
an aux pair at the inner node of cell 1. A SystemVerilog sequencer holds the fastest code after
enable and then hands over to the pin code.

```
             IGC (1..100 uA sunk)            CLK RST_N EN FL[2:0] HOLD[7:0]
                 |                                  |            |
           +-----------+  VSIG VDUMP VBF VBN   +----------+      | EN (kit buffers) -> DCOC_ON
           |  gc_bias  |---------------------->| dcoc_seq |------+--> SEGN[6:0] (kit inverters)
           | const-gm  |                       |  (SV)    |         |
           +-----------+                       +----------+         v
INP  ->  [vga_cell 1] -> [vga_cell 2] -> [vga_cell 3] -> [ out_buf: CML -> SF ] -> OUTP
INN  ->      ^ X-node aux pair                                |  SNSP/SNSN        OUTN
             +----------- DCP/DCN <-- [ dcoc_lpf: triode-PMOS chain + MOS cap ] <-+
```

## Results

Figures from `signoff run signoff/nelcellvga.toml` (the run that `make test` makes, table in
build/signoff/nelcellvga/spec/table.md), worst over the five corners (tt, ss_cold, ss_hot,
ff_cold, ff_hot) unless a row names one. No block is drawn yet,
so the rows that the specification holds on the extracted cascade are met here on the schematic
only.

| row | figure | limit | worst | at | source |
|---|---|---|---|---|---|
| gain_max | ac.gain_db | >= 30 dB | 36.9 dB | ff_hot | schematic |
| gain_range | gc.range_db | >= 30 dB | 74.6 dB | ss_cold | schematic |
| bandwidth | ac.bw_mhz | >= 500 MHz | 1714 MHz | ss_cold | schematic |
| peaking | ac.peak_db | <= 2 dB | 0.71 dB | ss_hot, 100 uA | schematic |
| jitter | eye.jitter_pp_ps | <= 150 ps | 38.2 ps | ss_hot | schematic |
| offset | offset.offset_mv | <= 30 mV | 23.3 mV | tt, 10 samples | schematic |
| power | eye.power_mw | <= 36 mW | 19.4 mW | tt | schematic |
| eye_typ | eye.eye_mv | >= 150 mV | 639 mV | tt | schematic |
| eye | eye.eye_mv | >= 150 mV | 467 mV | ss_cold | schematic |
| fl_slow | hpf.fl_slow_khz | 150 to 600 kHz | 236 to 443 kHz | ss_cold, ff_cold | schematic |
| fl_fast | hpf.fl_fast_mhz | 2.5 to 10 MHz | 4.1 to 7.1 MHz | ss_cold, ff_cold | schematic |
| cell_stability | stab_cell.ms_db | <= 3.5 dB | 0.84 dB | ss_hot | schematic |
| dcoc_stability | stab_dcoc.pm_deg | >= 60 deg | 89.3 deg | ss_hot | schematic |
| startup | startup.tstart_us | <= 5 us | 0.05 us | ss_cold | schematic |
| bandwidth_stretch | ac.bw_mhz | >= 800 MHz (stretch) | 1714 MHz | ss_cold | schematic |
| noise_stretch | noise.vn_nv | <= 3 nV/rtHz (stretch) | 6.1 nV/rtHz, missed | ss_hot | schematic, .noise |

The model, the sequencer's own bench, its OpenROAD flow and the layout of the cascade are not
built yet. Their rows, and every other open item, are listed in `signoff/pending`.

The eye at tt and the gain curves are in `doc/eye_tt.png` and `doc/gain_tt.png` (made by
`make plots`, schematic). Each eye run adds input-referred noise as a seeded Gaussian source
sized from a `.noise` run of the same deck, because devices are silent in a transient. That
noise figure is an estimate and is labelled so.

## Running it

The main job, the whole circuit passing 1 Gb/s PRBS7 at the typical corner with its eye plot:

    make eye

The tests, which CI runs (our own tests, then `signoff run` on every configuration in
`signoff/`, then the open items):

    make test

`signoff` is a tool that the project needs on the PATH; it judges the benches against the
specification's limits and builds nothing. Only a run whose last line is `SIGNOFF PASS` is
signed off. While `signoff/pending` holds a row, the run ends in `SIGNOFF OPEN` at best.

Other targets: `make op CORNER=ss_cold` (Vds - Vdsat of every transistor with the DCOC on and
off), `make modes` (offset bench with an RST_N pulse, an EN pulse, hold = 0 and 255, and CLK
stopped), `make dr7` (gain-control bias with mismatch at 1, 3 and 10 uA) and
`make eye-mismatch SEED=N` (the tt eye with one mismatch sample). Their results are kept in
`doc/runs.md`.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | input | data from the TIA, common mode near VDD - 0.45 V |
| OUTP, OUTN | output | source-follower outputs into the CDR input, 100 fF a side |
| IGC | input | gain-control current, 1 to 100 uA sunk |
| CLK | input | sequencer clock, 100 MHz in the benches |
| RST_N | input | asynchronous reset, active low |
| EN | input | closes the DC-offset loop; low clears the sequencer |
| FL[2:0] | input | DC-offset corner code after hand-over, 0 slowest, 7 fastest |
| HOLD[7:0] | input | clock cycles at code 7 after EN rises |

## Blocks

| block | ports | notes |
|---|---|---|
| gc_bias | VDD VSS IGC VSIG VDUMP VBF VBN | constant-gm core with R_B in res_high_po, knee near 32 uA at tt |
| vga_cell | VDD VSS INP INN OUTP OUTN FBP FBN VSIG VDUMP VBF DCP DCN VBDC | FBP/FBN are the Gf gates, tied to OUTP/OUTN above it, so the stability bench can break the loop |
| vga_cascade | VDD VSS INP INN OUTP OUTN VSIG VDUMP VBF DCP DCN VBDC | three cells; the aux pairs of cells 2 and 3 are tied off |
| dcoc_lpf | VDD VSS SNSP SNSN DCP DCN SEGN0..SEGN6 DCOC_ON VBN | replica-biased triode chains, 25 pF MOS capacitor a side, equaliser |
| out_buf | VDD VSS INP INN OUTP OUTN SNSP SNSN VBN | CML with poly loads, then source followers |
| nelcellvga_core | VDD VSS INP INN OUTP OUTN IGC SEGN0..SEGN6 DCOC_ON | the analog blocks and their estimated wire loads |
| nelcellvga | VDD VSS INP INN OUTP OUTN IGC EN SEG0..SEG6 | the core with the kit inverters and buffers that the logic drives |

The aux tail of cell 1 is biased from VBN and stays on at all times, so node X carries the same
current with the loop open or closed and no PMOS bleeder is needed.

## Files

| path | contents |
|---|---|
| spice/ | one subcircuit a block: gc_bias, vga_cell, vga_cascade, dcoc_lpf, out_buf, the core and the macro top |
| rtl/ | dcoc_seq and its d_cosim wrapper |
| benches/ | ngspice decks, one for each bench of `signoff/nelcellvga.toml` |
| tools/ | eye measurement, PRBS7 generator, operating-point table, plots |
| tests/ | tests of the eye measurement; test inputs in tests/cases |
| doc/ | design review table, design failures, recorded runs, plots |

## Tools

ngspice 45 with XSPICE and its vlnggen script, Verilator, Python 3 with NumPy and pytest,
signoff, and the SKY130A PDK under `$PDK_ROOT`. `make plots` also needs Matplotlib.
`.ci/run` installs the Debian and Python packages and checks that the others are present.
