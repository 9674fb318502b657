# nelcellvga

nelcellvga is a 1 Gb/s inductorless variable-gain post-amplifier with tunable DC-offset
cancellation (DCOC), built as a SKY130 hard macro. It sits between the transimpedance amplifier
and the clock and data recovery of an optical receiver, on 1.8 V +/-10 % from -40 to 85 C.

Three identical second-order active-feedback cells carry the gain. Each has G1 and G2 pairs with
poly loads and a Gf pair that feeds the output back into the inner node, tuned near maximally
flat (Liu et al., "A 5-Gb/s 66 dB CMOS Variable-Gain Amplifier With Reconfigurable DC-Offset
Cancellation for Multi-Standard Applications", IEEE Access, 2018, Section II.B). A constant-gm
bias mirrors the gain-control current I_gc into the signal tails, through a diode beside the
tails of each cell, and dumps the rest straight into the loads, so the output common mode holds
across gain. The DCOC senses the CML nodes of
the output buffer through a preamplifier and a triode-PMOS low-pass whose segments a 3-bit code
selects, and drives an aux pair at the inner node of cell 1. The preamplifier carries most of the
loop gain, so the aux pair stays small and every offset ahead of the sense nodes is divided by
the loop gain rather than by the ratio of the two pairs. A SystemVerilog sequencer holds the fastest code after
enable and then hands over to the pin code.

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

## Results

Figures from the `signoff run signoff/nelcellvga.toml` of one clean-clone `.ci/run` (table in
build/signoff/nelcellvga/spec/table.md), worst over the five corners (tt, ss_cold, ss_hot,
ff_cold, ff_hot) unless a row names one. In every whole-macro bench all four analog blocks are
drawn and extracted with capacitance (`signoff extract`): the cascade, gc_bias, out_buf and
dcoc_lpf. Only the wiring between the blocks keeps estimated loads (nelcellvga_core), and the
kit inverters and buffers that the logic drives are transistor netlists, which is why signoff
prints these runs as "on the schematic". The source column says what each figure comes from;
"core extracted" means the four analog blocks.

| row | figure | limit | worst | at | source |
|---|---|---|---|---|---|
| gain_max | ac.gain_db | >= 30 dB | 38.0 dB | ss_cold | core extracted |
| gain_range | gc.range_db | >= 30 dB | 71.7 dB | ff_cold | core extracted |
| bandwidth | ac.bw_mhz | >= 500 MHz | 1135 MHz | ss_cold | core extracted |
| peaking | ac.peak_db | <= 2 dB | 0.77 dB | ss_hot, 100 uA | core extracted |
| jitter | eye.jitter_pp_ps | <= 150 ps | 41.6 ps | ss_cold | core extracted |
| offset | offset.offset_mv | <= 30 mV | 6.7 mV | tt, 10 samples | core extracted |
| power | eye.power_mw | <= 36 mW | 19.1 mW | tt | core extracted |
| eye_typ | eye.eye_mv | >= 150 mV | 647 mV | tt | core extracted |
| eye | eye.eye_mv | >= 150 mV | 465 mV | ss_cold | core extracted |
| fl_slow | hpf.fl_slow_khz | 150 to 600 kHz | 191 to 426 kHz | ss_cold, ff_cold | core extracted |
| fl_fast | hpf.fl_fast_mhz | 2.5 to 10 MHz | 3.25 to 7.19 MHz | ss_cold, ff_cold | core extracted |
| cell_stability | stab_cell.ms_db | <= 3.5 dB | 0.76 dB | ss_hot | vga_cell extracted |
| dcoc_stability | stab_dcoc.pm_deg | >= 60 deg | 81.6 deg | ss_hot | core extracted |
| startup (bias reference start-up after the supply reaches 90 %) | startup.tstart_us | <= 5 us | 0.12 us | ss_cold | gc_bias extracted |
| model_gain | model.gain_err_db | <= 1 dB | 0.54 dB | ff_cold | model against core extracted |
| seq_bench | seq.failures | 0 | 0 of 37 checks | tt | model with the RTL, Verilator |
| seq_reset | seq.reset_unknown | 0 | 0 | tt | RTL, Icarus |
| flow_violations | flow.violations | 0 | 0 | | OpenROAD flow of dcoc_seq |
| flow_setup_slow | flow.setup_slack_slow_ns | >= 0 ns | 5.26 ns | ss, 100 C | OpenROAD flow of dcoc_seq |
| flow_hold_slow | flow.hold_slack_slow_ns | >= 0 ns | 0.094 ns | ss, 100 C | OpenROAD flow of dcoc_seq |
| flow_setup_fast | flow.setup_slack_fast_ns | >= 0 ns | 7.05 ns | ff, -40 C | OpenROAD flow of dcoc_seq |
| flow_hold_fast | flow.hold_slack_fast_ns | >= 0 ns | 0.159 ns | ff, -40 C | OpenROAD flow of dcoc_seq |
| headroom (project) | op.margin_mv | >= 100 mV | 206 mV | ss_cold | core extracted |
| offset_corners (project) | offset.offset_mv | <= 30 mV | 6.8 mV | ff_cold, 10 samples | core extracted |
| offset_3sigma (project) | offset.offset_mv, mean + 3 sigma | <= 30 mV | 10.1 mV | tt, the offset row's 10 samples | core extracted |
| bandwidth_stretch | ac.bw_mhz | >= 800 MHz (stretch) | 1135 MHz | ss_cold | core extracted |
| noise_stretch | noise.vn_nv | <= 3 nV/rtHz (stretch) | 5.84 nV/rtHz, missed | ss_hot | core extracted, .noise |

Ten samples are a small draw: over 100 mismatch samples at tt the offset is 15.3 mV at mean +
3 sigma (3.4 mV mean, 4.0 mV sigma, 15.7 mV worst), and over 40 at ss_cold and ff_hot 18.9 and
16.9 mV (`make offset-yield`, doc/runs.md). The first offset loop gave 28.9 mV on the ten CI
samples and 34.9 mV at mean + 3 sigma over 40.

The drawn blocks' own rows, each in its own configuration on that block alone, extracted, from
the same `.ci/run`:

| configuration | row | limit | worst | at |
|---|---|---|---|---|
| vga_cascade | cascade_bandwidth | >= 550 MHz | 1200 MHz | ss_cold |
| vga_cascade | em_cuts (own check, tools/em.py) | <= 1 of the tech LEF limit | 0.84 | ff_hot |
| vga_cascade | pn_coupling (own check, tools/symmetry.py) | <= 10 % | 8.9 % | |
| vga_cascade | node_wiring (own check, tools/symmetry.py) | <= 30 fF | 61.1 fF, missed | outputs between cells |
| gc_bias | isig_start (start-up of ISIG1) | <= 5 us | 0.13 us | ss_cold |
| gc_bias | em_cuts | <= 1 | 0.45 | ff_hot |
| out_buf | out_buf_bandwidth | >= 3000 MHz | 2700 MHz, missed | ss_hot |
| out_buf | em_cuts | <= 1 | 0.85 | ff_hot |
| out_buf | pn_coupling | <= 10 % | 4.2 % | |
| dcoc_lpf | lpf_slow (code 0) | 1.10 to 4.37 kHz | 2.31 to 3.14 kHz | ss_cold, ff_cold |
| dcoc_lpf | lpf_fast (code 7) | 18.3 to 72.9 kHz | 34.8 to 48.1 kHz | ss_hot, ff_cold |
| dcoc_lpf | em_cuts | <= 1 | 0.12 | ff_hot |
| dcoc_lpf | pn_coupling | <= 10 % | 5.1 % | |

That `.ci/run` passed in 1331 s on 8 cores. nelcellvga.toml, gc_bias.toml and dcoc_lpf.toml
ended in SIGNOFF PASS. vga_cascade.toml and out_buf.toml ended in SIGNOFF OPEN on the two
missed rows above, which stand in `signoff/pending` with their causes: each cascade input
carries the wiring of a G1 gated from both ends, and the out_buf sinks' drain junction limits
its bandwidth at ss_hot. Every configuration of a drawn block has zero DRC errors in the KLayout
deck and in Magic and an LVS match. All four planted faults are caught: a dead start-up
(fault_circuit), an open diode via (fault_layout), the sense nodes of the offset loop crossed in
the core (fault_circuit_model, caught by the model bench) and a sequencer that leaves code 7
one edge early (fault_logic). At the five crossings of the specification's ranges every row and
the headroom budget are met on the drawn core, the headroom by 102 mV at the closest (`make
crossings`, doc/runs.md). With out_buf extracted with wire resistance its tail keeps only 83 mV
there (`make tail-rc`, run before the offset redesign, which left out_buf unchanged), which the
capacitance-only rows do not see.

The datasheet is `doc/datasheet.md`, with the pins, the electrical table, power by block, the
sequencer's timing, eye and jitter against the FL code, and its plots (`make datasheet`). Each
eye run adds input-referred noise as a seeded Gaussian source sized from a `.noise` run of the
same deck, because devices are silent in a transient. That noise figure is an estimate and is
labelled so.

The model bench fits the real-number model (model/) to block runs of gc_bias, vga_cell,
out_buf and dcoc_lpf at I_gc points other than the five where it compares the model's gain
with the macro on transistors. The model's form was revised once after the first
comparison with the transistors (cell 1 given its own ratio, the knee rounded), so the
comparison is no longer blind to the points it was first checked on. The sequencer's testbench runs
around the model, so it checks the RTL that the model shares with the hardware.

## Running it

The main job, the whole circuit passing 1 Gb/s PRBS7 at the typical corner with its eye plot
(build/eye/eye_tt.png; `make datasheet` refreshes the plots in doc/):

    make eye

The tests, which CI runs (our own tests, then `signoff run` on every configuration in
`signoff/`, then the open items):

    make test

`signoff` is a tool that the project needs on the PATH; it judges the benches against the
specification's limits and builds nothing. Only a run whose last line is `SIGNOFF PASS` is
signed off. While `signoff/pending` holds a row, the run ends in `SIGNOFF OPEN` at best.

Both commands first run `tools/setup.sh`, which installs the Debian and Python packages that
are missing (Icarus Verilog among them) and stops if ngspice, Verilator, Yosys, OpenROAD with
its flow scripts, signoff or the PDK is absent.

Other targets: `make layout` (the GDS of vga_cell and vga_cascade in build/layout), `make op
CORNER=ss_cold` (Vds - Vdsat of every transistor with the DCOC on and off), `make crossings`
(the shortest benches at the crossings named in benches/crossings.toml), `make rails` (the
cascade extracted with wire resistance against capacitance only), `make tail-rc` (the same for
out_buf, with the headroom at ss_hot_lowr), `make modes` (offset bench with an RST_N pulse, an
EN pulse, hold = 0 and 255, and CLK stopped), `make offset-budget` (the output offset by source
from the kit's mismatch figures), `make offset-yield` (100 mismatch samples of the offset bench
at tt and 40 at ss_cold and ff_hot), `make powerup` (the offset 2 us after an EN raised TEN
after a 10 ns supply ramp, ten mismatch samples at ss_cold), `make dr7` (gain-control bias with
mismatch at 1, 3 and 10 uA), `make eye-mismatch SEED=N` (the tt eye with one mismatch sample)
and `make eye-redraw EYE_RUN=DIR SEED=N` (an eye deck that signoff wrote, run again with
another noise seed, or without noise at NOISE=0). Their results are kept in `doc/runs.md`.
`make model CORNER=ss_hot`, `make seq` and `make flow` run the model bench at one corner, the
sequencer's testbenches and its OpenROAD flow. `make eye-codes` runs the eye at every FL code
at tt and ss_cold, and `make datasheet` remakes every plot of the datasheet.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | input | data from the TIA, common mode near VDD - 0.45 V |
| OUTP, OUTN | output | source-follower outputs into the CDR input, 100 fF a side |
| IGC | input | gain-control current, 1 to 100 uA sunk |
| CLK | input | sequencer clock, 100 MHz in the benches |
| RST_N | input | asynchronous reset, active low |
| EN | input | closes the DC-offset loop; low clears the sequencer. EN must stay low for at least 100 us after the supply reaches 90 %, while the hold capacitors charge through the chains. EN raised 5 us after power-up, or held high through it, fails the offset row |
| FL[2:0] | input | DC-offset corner code after hand-over, 0 slowest, 7 fastest |
| HOLD[7:0] | input | clock cycles at code 7 after EN rises, 100 or more to meet the offset at 2 us (50 fails it for some mismatch samples at tt, 20 is not enough); FL applies from clock edge HOLD + 3 after EN (HOLD + 4 when EN meets the setup window) |

## Blocks

| block | ports | notes |
|---|---|---|
| gc_bias | VDD VSS IGC ISIG1 ISIG2 ISIG3 VDUMP VBF VBN | constant-gm core with R_B in res_high_po, knee near 31 uA at tt (model bench, knee_ua); one signal-tail current for each cell |
| vga_cell | VDD VSS INP INN OUTP OUTN FBP FBN ISIG VDUMP VBF DCP DCN VBDC | drawn; ISIG feeds the diode beside the signal tails; FBP/FBN are the Gf gates, tied to OUTP/OUTN above it, so the stability bench can break the loop |
| vga_cascade | VDD VSS INP INN OUTP OUTN ISIG1 ISIG2 ISIG3 VDUMP VBF DCP DCN VBDC | drawn; three cells, the aux pairs of cells 2 and 3 tied off |
| dcoc_lpf | VDD VSS SNSP SNSN DCP DCN SEGN0..SEGN6 DCOC_ON VBN | drawn; preamplifier of gain near 4, replica-biased triode chains, 50 pF MOS capacitor a side, equalisers on both ends of the chains |
| out_buf | VDD VSS INP INN OUTP OUTN SNSP SNSN VBN | CML with poly loads, then source followers |
| nelcellvga_core | VDD VSS INP INN OUTP OUTN IGC SEGN0..SEGN6 DCOC_ON | the analog blocks and the estimated wire loads between them |
| nelcellvga | VDD VSS INP INN OUTP OUTN IGC EN SEG0..SEG6 | the core with the kit inverters and buffers that the logic drives |

The aux tail of cell 1 (280 uA) is biased from VBN and stays on at all times, so node X carries
the same current with the loop open or closed and no PMOS bleeder is needed. While DCOC_ON is low
both the hold nodes and the preamplifier outputs are shorted pairwise, so the loop starts from
zero correction with the hold nodes at the chains' common mode. Every mirror of VBN and VBF
runs at 2.5 uA/um, which keeps each stack transistor 100 mV out of triode at the corners and at
the crossings of the specification's ranges.

## Layout

The whole analog core is drawn, one klayout.db script a block in layout/, with the device
helpers (transistor rows, mirrored pairs, res_high_po, via stacks, taps) in `layout/devices.py`.
`layout/vga_cascade.py` draws vga_cell and places it three times in vga_cascade, in signal
order; `layout/gc_bias.py`, `layout/out_buf.py` and `layout/dcoc_lpf.py` draw the other leaves.
Every pair is one diffusion with an end dummy at each side and its P half mirrored into the N
half, the loads stand between dummy resistors, and a tap ring surrounds each block. Each script
also writes the map of which transistors' current every contact and via array carries, which
`tools/em.py` checks against the tech LEF limits. Licon cuts have no published limit and are
not counted (Design review, L1).

| block | size | own row | configuration |
|---|---|---|---|
| vga_cascade | 107.5 x 164.0 um | cascade bandwidth, EM, P/N coupling, node wiring | signoff/vga_cascade.toml |
| gc_bias | 41.0 x 144.0 um | start-up time of ISIG1, EM | signoff/gc_bias.toml |
| out_buf | 44.6 x 153.4 um | bandwidth into 100 fF, EM, P/N coupling | signoff/out_buf.toml |
| dcoc_lpf | 163.0 x 191.0 um | low-pass corner at codes 0 and 7, EM, P/N coupling | signoff/dcoc_lpf.toml |

Each configuration runs DRC (KLayout deck and Magic), LVS (netgen) and the C-only extraction.
The plots are `doc/layout_blocks.png` (all four) and `doc/layout_cascade.png`.

## Files

| path | contents |
|---|---|
| spice/ | one subcircuit a block: gc_bias, vga_cell, vga_cascade, dcoc_lpf, out_buf, the core and the macro top |
| layout/ | one klayout.db script a drawn block, the shared device helpers and the layout plot |
| rtl/ | dcoc_seq and its d_cosim wrapper |
| model/ | the real-number model of the macro and the testbench that the model bench drives |
| tb/ | the sequencer's self-checking testbench (Verilator), its reset test (Icarus) and their runner |
| flow/ | the OpenROAD flow of dcoc_seq on sky130hd: configuration, constraints and timing script |
| benches/ | ngspice decks, one for each bench, and the configurations of the recorded crossing, rail and out_buf tail runs |
| signoff/ | nelcellvga.toml (the macro, kind models), one configuration of kind analog for each drawn block, the locked limits and the open items |
| tools/ | eye measurement, PRBS7 generator, operating-point table, offset budget and yield, rail drop, model bench, electromigration and symmetry checks, noise table, plots, set-up |
| tests/ | tests of the measurements; test inputs in tests/cases, planted faults in tests/faults |
| doc/ | datasheet, design review table, design failures, recorded runs, plots |

## Tools

ngspice 45 with XSPICE and its vlnggen script, Verilator (the sequencer's testbench and the
d_cosim library), Icarus Verilog (the model bench and the reset test), Yosys with its built-in
slang front end and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (the flow of
dcoc_seq), Python 3 with NumPy, pytest and Matplotlib, the klayout Python module
(`$PYTHON_EXE`, or python3 when it is unset), signoff (which runs KLayout, Magic and netgen for
DRC, LVS and extraction), and the SKY130A PDK under `$PDK_ROOT`. `tools/setup.sh` installs the
Debian and Python packages and checks that the others are present.
