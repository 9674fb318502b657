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
the output buffer through a triode-PMOS low-pass whose segments a 3-bit code selects, and drives
an aux pair at the inner node of cell 1. A SystemVerilog sequencer holds the fastest code after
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
             +----------- DCP/DCN <-- [ dcoc_lpf: triode-PMOS chain + MOS cap ] <-+
```

## Results

Figures from `signoff run signoff/nelcellvga.toml` in one `.ci/run` (the run that `make test`
makes, table in build/signoff/nelcellvga/spec/table.md), worst over the five corners (tt,
ss_cold, ss_hot, ff_cold, ff_hot) unless a row names one. In every whole-macro bench the three
cells are the drawn cascade, extracted with capacitance by `signoff extract`, and gc_bias,
dcoc_lpf and out_buf are schematics with estimated wire loads. signoff prints such a mixed
netlist as "on the schematic", and its notes name the three schematic blocks; the source column
below says which part is drawn.

| row | figure | limit | worst | at | source |
|---|---|---|---|---|---|
| gain_max | ac.gain_db | >= 30 dB | 36.0 dB | ff_hot | cascade extracted |
| gain_range | gc.range_db | >= 30 dB | 69.4 dB | ff_hot | cascade extracted |
| bandwidth | ac.bw_mhz | >= 500 MHz | 1296 MHz | ss_cold | cascade extracted |
| peaking | ac.peak_db | <= 2 dB | 0.63 dB | ss_hot, 100 uA | cascade extracted |
| jitter | eye.jitter_pp_ps | <= 150 ps | 44.2 ps | ss_hot | cascade extracted |
| offset | offset.offset_mv | <= 30 mV | 15.9 mV | tt, 10 samples | cascade extracted |
| power | eye.power_mw | <= 36 mW | 19.0 mW | tt | cascade extracted |
| eye_typ | eye.eye_mv | >= 150 mV | 616 mV | tt | cascade extracted |
| eye | eye.eye_mv | >= 150 mV | 434 mV | ss_cold | cascade extracted |
| fl_slow | hpf.fl_slow_khz | 150 to 600 kHz | 246 to 472 kHz | ss_cold, ff_cold | cascade extracted |
| fl_fast | hpf.fl_fast_mhz | 2.5 to 10 MHz | 4.2 to 7.4 MHz | ss_cold, ff_cold | cascade extracted |
| cell_stability | stab_cell.ms_db | <= 3.5 dB | 0.74 dB | ss_hot | vga_cell extracted |
| dcoc_stability | stab_dcoc.pm_deg | >= 60 deg | 89.1 deg | ss_hot | cascade extracted |
| startup | startup.tstart_us | <= 5 us | 0.10 us | ss_cold | schematic (gc_bias) |
| headroom (project) | op.margin_mv | >= 100 mV | 203 mV | ss_cold | cascade extracted |
| offset_corners (project) | offset.offset_mv | <= 30 mV | 17.0 mV | ff_cold, 10 samples | cascade extracted |
| cascade_bandwidth (project) | cascade_bw.bw_mhz | >= 550 MHz | 1259 MHz | ss_cold | cascade extracted, `signoff run signoff/vga_cascade.toml` |
| bandwidth_stretch | ac.bw_mhz | >= 800 MHz (stretch) | 1296 MHz | ss_cold | cascade extracted |
| noise_stretch | noise.vn_nv | <= 3 nV/rtHz (stretch) | 6.1 nV/rtHz, missed | ss_hot | cascade extracted, .noise |

vga_cascade.toml ends in SIGNOFF PASS: zero DRC errors in the KLayout deck and in Magic, an LVS
match for vga_cell and vga_cascade, and its own row at the five corners. The planted faults of
the circuit (a dead start-up) and the layout (an open diode via) are both caught. At the five
crossings of the specification's ranges every row and the headroom budget are met (`make
crossings`, doc/runs.md). The model, the sequencer's own bench and its OpenROAD flow are not
built yet. Their rows, and every other open item, are listed in `signoff/pending`.

The eye at tt, the gain curves and the layout are in `doc/eye_tt.png`, `doc/gain_tt.png` and
`doc/layout_cascade.png` (made by `make plots`, the eye and the gain curves with the extracted cascade). Each eye run adds input-referred noise as a seeded Gaussian source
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

Both commands first run `tools/setup.sh`, which installs the Debian and Python packages that
are missing and stops if ngspice, Verilator, signoff or the PDK is absent.

Other targets: `make layout` (the GDS of vga_cell and vga_cascade in build/layout), `make op
CORNER=ss_cold` (Vds - Vdsat of every transistor with the DCOC on and off), `make crossings`
(the shortest benches at the crossings named in benches/crossings.toml), `make rails` (the
cascade extracted with wire resistance against capacitance only), `make modes` (offset bench
with an RST_N pulse, an EN pulse, hold = 0 and 255, and CLK stopped), `make dr7` (gain-control
bias with mismatch at 1, 3 and 10 uA) and `make eye-mismatch SEED=N` (the tt eye with one
mismatch sample). Their results are kept in `doc/runs.md`.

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
| HOLD[7:0] | input | clock cycles at code 7 after EN rises, 10 or more to meet the offset at 2 us |

## Blocks

| block | ports | notes |
|---|---|---|
| gc_bias | VDD VSS IGC ISIG1 ISIG2 ISIG3 VDUMP VBF VBN | constant-gm core with R_B in res_high_po, knee near 32 uA at tt; one signal-tail current for each cell |
| vga_cell | VDD VSS INP INN OUTP OUTN FBP FBN ISIG VDUMP VBF DCP DCN VBDC | drawn; ISIG feeds the diode beside the signal tails; FBP/FBN are the Gf gates, tied to OUTP/OUTN above it, so the stability bench can break the loop |
| vga_cascade | VDD VSS INP INN OUTP OUTN ISIG1 ISIG2 ISIG3 VDUMP VBF DCP DCN VBDC | drawn; three cells, the aux pairs of cells 2 and 3 tied off |
| dcoc_lpf | VDD VSS SNSP SNSN DCP DCN SEGN0..SEGN6 DCOC_ON VBN | replica-biased triode chains, 25 pF MOS capacitor a side, equaliser |
| out_buf | VDD VSS INP INN OUTP OUTN SNSP SNSN VBN | CML with poly loads, then source followers |
| nelcellvga_core | VDD VSS INP INN OUTP OUTN IGC SEGN0..SEGN6 DCOC_ON | the analog blocks and the estimated wire loads between them |
| nelcellvga | VDD VSS INP INN OUTP OUTN IGC EN SEG0..SEG6 | the core with the kit inverters and buffers that the logic drives |

The aux tail of cell 1 is biased from VBN and stays on at all times, so node X carries the same
current with the loop open or closed and no PMOS bleeder is needed. Every mirror of VBN and VBF
runs at 2.5 uA/um, which keeps each stack transistor 100 mV out of triode at the corners and at
the crossings of the specification's ranges.

## Layout

`layout/vga_cascade.py` draws vga_cell and places it three times in vga_cascade, in signal
order. Pairs are interdigitated with dummy fingers at both ends, the loads stand between dummy
resistors, P and N nets are mirror images, and a tap ring surrounds each cell. The VSS rail is
met1, met2 and met4, taken at the middle of the cascade. The cascade is 107.5 x 164.2 um and
passes DRC (KLayout deck and Magic) and LVS (netgen) in `signoff run signoff/vga_cascade.toml`,
whose own row holds the bandwidth of the cascade alone. The plot is `doc/layout_cascade.png`.

## Files

| path | contents |
|---|---|
| spice/ | one subcircuit a block: gc_bias, vga_cell, vga_cascade, dcoc_lpf, out_buf, the core and the macro top |
| layout/ | the klayout.db script that draws vga_cell and vga_cascade, and the layout plot |
| rtl/ | dcoc_seq and its d_cosim wrapper |
| benches/ | ngspice decks, one for each bench, and the configurations of the recorded crossing and rail runs |
| signoff/ | nelcellvga.toml (the macro, kind models), vga_cascade.toml (the drawn cells, kind analog), the locked limits and the open items |
| tools/ | eye measurement, PRBS7 generator, operating-point table, rail drop, plots, set-up |
| tests/ | tests of the measurements; test inputs in tests/cases, planted faults in tests/faults |
| doc/ | design review table, design failures, recorded runs, plots |

## Tools

ngspice 45 with XSPICE and its vlnggen script, Verilator, Python 3 with NumPy, pytest and
Matplotlib, the klayout Python module (`$PYTHON_EXE`, or python3 when it is unset), signoff
(which runs KLayout, Magic and netgen for DRC, LVS and extraction), and the SKY130A PDK under
`$PDK_ROOT`. `tools/setup.sh` installs the Debian and Python packages and checks that the
others are present.
