# Recorded runs

Runs that no sign-off row makes, kept with their results. The whole analog core is drawn, so
every run of the whole macro simulates the cascade, gc_bias, out_buf and dcoc_lpf as extracted
with capacitance, and only the wiring between the blocks (nelcellvga_core) keeps estimated
loads. A section run before the leaves were drawn and the cascade redrawn to the layout rules
says "first drawing": the cascade as first drawn, extracted, with the other blocks as
schematics. A run that used the schematic cascade says so. I_gc is 100 uA unless stated.

A section that names the new offset loop, or the preamplifier loop, was run after the loop was
redesigned: dcoc_lpf with a
preamplifier of gain near 4 ahead of the triode chains, 50 pF hold capacitors a side and both
chain ends equalised while DCOC_ON is low, drawn in eight P N N P rows, and the aux pair of
vga_cell at 2.5/0.3 um x 8 a side on a 280 uA tail. Runs of the whole macro in other sections
predate it.

## Operating point (make op CORNER=..., make crossings)

`tools/optable.py` prints Vds - Vdsat of every transistor of the analog core with the DC-offset
loop closed and with DCOC_ON low. Each transistor is found by its drain, gate and source nets,
and drawn fingers on the same three nets make one row, with their worst margin. Chain devices,
switches, MOS capacitors, shorted dummies, start-up devices and the I_gc mirrors that the clamp
drives into triode past the knee are listed but left out of the worst figure. The figure is
held by the project row headroom at the five corners.

At the five corners, from the whole `signoff run` on the drawn core, before the new offset
loop:

| corner | worst margin | drain of the worst device |
|---|---|---|
| tt | 362 mV | gc_bias clamp (XPT) |
| ss_cold | 206 mV | gc_bias clamp |
| ss_hot | 225 mV | cell 1 G1 tail |
| ff_cold | 471 mV | gc_bias clamp |
| ff_hot | 446 mV | gc_bias dump reference |

At the crossings, drawn core with the new offset loop, from the op bench of `make crossings`
(below):

| crossing | worst margin | drain of the worst device |
|---|---|---|
| ss_cold_lowr | 146.8 mV | gc_bias clamp |
| ss_hot_lowr | 101.8 mV | out_buf tail |
| ff_hot_lowv_lowr | 192.2 mV | dcoc_lpf replica sink (VG) |
| ff_hot_lowv_highr | 298.3 mV | dcoc_lpf replica sink (VG) |
| ff_hot_highr | 437.8 mV | gc_bias dump reference |

These are the figures of the old loop to 1 mV, and the preamplifier's pair and tail keep at
least 418 mV (its tail at ss_hot_lowr). Every device has the same margin with the loop open and
closed, since the aux tail stays on. The crossing names are those of benches/crossings.toml (ss
at -40 C and 85 C with low R and C at 1.62 V, ff at 85 C and 1.62 V with low and with high R and
C, ff at 85 C and 1.98 V with high R and C).

## Crossings (make crossings)

op, startup, stab_cell, hpf, ac and eye at the five crossings, drawn core with the new offset
loop, extracted leaves, from `signoff sim benches/crossings.toml op startup stab_cell hpf ac eye
--corner ss_cold_lowr,ss_hot_lowr,ff_hot_lowv_lowr,ff_hot_lowv_highr,ff_hot_highr --out
build/crossings -j 3`, the command of `make crossings` with three runs at a time. Peaking is
the worst of the five I_gc points. Power and eye_typ are held at tt alone, so their figures
here are for the record.

| crossing | tstart | ms | fl_slow | fl_fast | gain | bandwidth | peaking | eye | jitter | power | headroom |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_lowr | 0.057 us | 0.70 dB | 266 kHz | 4.52 MHz | 38.3 dB | 1563 MHz | 0.56 dB | 535 mV | 26.2 ps | 17.4 mW | 147 mV |
| ss_hot_lowr | 0.156 us | 0.78 dB | 440 kHz | 7.34 MHz | 41.4 dB | 1635 MHz | 0.85 dB | 809 mV | 27.7 ps | 25.5 mW | 102 mV |
| ff_hot_lowv_lowr | 0.122 us | 0.67 dB | 274 kHz | 4.59 MHz | 37.2 dB | 1621 MHz | 0.51 dB | 663 mV | 28.9 ps | 23.7 mW | 192 mV |
| ff_hot_lowv_highr | 0.039 us | 0.65 dB | 189 kHz | 3.17 MHz | 36.5 dB | 1170 MHz | 0.45 dB | 565 mV | 39.9 ps | 14.7 mW | 298 mV |
| ff_hot_highr | 0.044 us | 0.69 dB | 276 kHz | 4.63 MHz | 38.7 dB | 1279 MHz | 0.59 dB | 680 mV | 34.9 ps | 19.6 mW | 438 mV |

Every row is met at every crossing, and the headroom budget of 100 mV too. The closest figures
are the headroom at ss_hot_lowr, 101.8 mV on the out_buf tail (68 mV with the out_buf pair in
eight fingers of 1.5 um, see the design notes), and fl_slow at 189 kHz and fl_fast at 3.17 MHz
at ff_hot_lowv_highr, where T0 is lowest. With the old loop these two were 223 kHz and 3.87 MHz.
Every lower corner sits 6 to 18 % below its figure with the old loop, except at ss_hot_lowr
(fl_slow 2 % lower, fl_fast 4 % higher). Peaking rose by 0.03 to 0.18 dB and lies within 0.85
dB. The jitter reads 26 to 40 ps against 37 to 54 ps with the old loop, but each figure is one
draw of the seeded noise, the netlist changed, and seeds 1 to 3 spread a single run by about 6
ps (Run time, Eye), so the difference says little about the loop. With out_buf extracted with
wire resistance the tail kept 83.2 mV at ss_hot_lowr before the new loop, below the 100 mV
budget (Tail headroom of out_buf with wire resistance, below), and that run was not repeated.

## DC-offset loop at the corners (stab_dcoc)

T0 is read at 1 kHz with the loop broken at DCP/DCN at code 7. The correction range is the
input offset at which the output-against-input slope reaches ten times its value at zero,
where the aux pair runs out of tail. The offset limit is the input offset that leaves 30 mV at
the output with no mismatch.

From the clean-clone `.ci/run` on the drawn core with the preamplifier loop (the first loop, on
the drawn core, in brackets):

| corner | T0 | crossover | phase margin | correction range | offset limit |
|---|---|---|---|---|---|
| tt | 133 (67.6) | 5.34 MHz | 82.6 deg | 42 mV (94) | 32.7 mV (20.3) |
| ss_cold | 102 (58.5) | 3.10 MHz | 85.4 deg | 35 mV (81) | 29.5 mV (22.3) |
| ss_hot | 153 (80.0) | 5.17 MHz | 81.6 deg | 47 mV (104) | 33.9 mV (21.1) |
| ff_cold | 148 (74.7) | 7.09 MHz | 81.6 deg | 35 mV (79) | 29.7 mV (19.4) |
| ff_hot | 126 (57.5) | 6.28 MHz | 82.4 deg | 50 mV (111) | 36.2 mV (19.1) |

The correction range halved with the aux tail, and stays above the 25 mV input-referred that
the plan budgets. The offset limit rose, since the same output offset now takes a larger input
offset.

## Gain at the knee (DR3)

ac at ff_hot, where the knee of the gain law is highest (46 uA, model bench), drawn core
(`signoff sim signoff/nelcellvga.toml ac --corner ff_hot --at igc=60u,100u,150u`):

| I_gc | gain | bandwidth | peaking |
|---|---|---|---|
| 60 uA | 39.166 dB | 1767 MHz | 0.415 dB |
| 100 uA | 39.209 dB | 1768 MHz | 0.416 dB |
| 150 uA | 39.224 dB | 1768 MHz | 0.416 dB |

100 and 150 uA lie 0.015 dB apart, inside the 0.1 dB that DR3 asks.

## Rails of the extracted cascade (make rails, DR11)

Drawn core with the new offset loop, from `make rails`: the rails bench at tt with every leaf
extracted with capacitance only (signoff/nelcellvga.toml) and again with the cascade extracted
with wire resistance (benches/rails.toml). The drop is the largest voltage on any piece of the
cascade's VSS against its pin, which is taken at the middle of the rail.

| extraction of the cascade | gain at 100 uA | gain at 1 uA | VSS drop at 100 uA | VSS drop at 1 uA |
|---|---|---|---|---|
| capacitance | 40.080 dB | -32.848 dB | one node | one node |
| resistance and capacitance | 39.537 dB | -32.988 dB | 5.1 mV | 15.6 mV |

The 1 uA gain moves 0.14 dB, inside the 0.5 dB of DR11, and the maximum gain falls 0.54 dB.
benches/rails.toml used to leave gc_bias, out_buf and dcoc_lpf as schematics and ran without
the reltol of the sign-off configuration. It now lists them extracted with the same options, so
the cascade's resistance is the one difference between the rows. Run the old way it gave
39.559 and -32.983 dB with the same drops. On the first drawing the 1 uA gain moved 0.09 dB
and the maximum gain 0.73 dB, and the first rail (met1 and met2 only, pin at one end) moved the
1 uA gain 0.57 dB (Design failures, Layout and extraction). The rows are held on the
capacitance-only extraction.

## Tail headroom of out_buf with wire resistance (make tail-rc)

The op bench at the ss_hot_lowr crossing on the drawn core, once with every block extracted with
capacitance only (`signoff sim benches/crossings.toml op --corner ss_hot_lowr`) and once with
out_buf extracted with wire resistance and the other blocks as before (`signoff sim
benches/out_buf_rc.toml op --corner ss_hot_lowr`). Both were run on the drawing before and
after the tail drains of out_buf were contacted over their length. The figure is the smallest
Vds - Vdsat of the stack, which is the out_buf tail sink (M3) in all four runs, the same with
the offset loop closed and open.

| out_buf tail drains | capacitance only | resistance and capacitance |
|---|---|---|
| two contacts at the top of each strip | 101.8 mV | 77.3 mV |
| contacted over the whole strip | 101.8 mV | 83.2 mV |

The capacitance-only extraction cannot see the change, and the one with resistance sees only
part of what it removes. Magic ties each sink finger's drain to the contacts through one lumped
resistor, 206 ohm from the top contacts, so the first run with resistance sees about 7 mV along
the strips. The strip itself is about 3.7 kOhm from its top contacts to its far end (n+
diffusion 0.3 um wide at 120 ohm/sq), and at about 36 uA a finger, as in these runs, its two
fingers drop about 130 mV at the far end and 85 mV on average, to first order and by hand. The
far end then sits in triode, so the tail was worse than either figure of the first row. With a
contact every 0.36 um the strip drops under 1 mV by hand.

With the drains contacted, resistance still takes 18.6 mV. An operating point of out_buf alone
on the same netlist, its inputs held at 1.2955 V and VBN at 0.7473 V as in the core at
ss_hot_lowr (ngspice by hand, no committed bench), places the drop:

| node | capacitance only | resistance and capacitance |
|---|---|---|
| pair sources, at the devices | 0.2895 V | 0.2914 to 0.2994 V |
| pair source line | 0.2895 V | 0.2839 V |
| tail buses of the sink rows | 0.2895 V | 0.2729 to 0.2745 V |
| sink drains, at the devices | 0.2895 V | 0.2718 to 0.2729 V |
| sink sources | 0 V | 3.0 mV |

About 10 mV falls between the pair's source line and the sink rows, 8 to 16 mV in the pair's
own source contacts (45 to 68 ohm to each source of M1 and M2), and 3 mV on VSS. The headroom row
is held on the capacitance-only extraction, so this budget miss stands in the design notes
(Design failures, Drawn leaves) and not in a row.

The out_buf configuration after the change (`signoff run signoff/out_buf.toml`, extracted with
capacitance): zero DRC errors in the KLayout deck and in Magic, LVS match with 10 devices and 9
ports, out_buf_bandwidth 2700.2 MHz at ss_hot, em_cuts 0.85 at ff_hot and pn_coupling 4.23 %.
On the drawing before, `signoff sim signoff/out_buf.toml out_buf_bw --corner ss_hot` gave
2698.9 MHz. The full-length met1 on the tail drains alone gave 2698.4 MHz, since it added 0.17
fF a side from OUTP and OUTN to TAIL where the OUT trunks cross the tail rows. The OUT trunks
now run at 0.3 um below the output rows, where they carry no DC, and each output carries 37.00
fF of extracted wiring against 37.31 fF before.

## The cascade redrawn to the layout rules

The first drawing against the redrawn cascade, each from a whole `signoff run` at the five
corners, worst figure. The redrawn column also has gc_bias, out_buf and dcoc_lpf drawn, whose
cost is in the next section.

| figure | first drawing | redrawn |
|---|---|---|
| cascade_bandwidth, cascade alone | 1259 MHz | 1069 MHz |
| gain_max | 36.0 dB (ff_hot) | 37.9 dB (ss_cold) |
| bandwidth | 1296 MHz | 1146 MHz |
| peaking | 0.63 dB | 0.71 dB |
| jitter | 44.2 ps | 49.7 ps |
| eye | 434 mV | 480 mV |
| offset, tt, 10 samples | 15.9 mV | 28.9 mV |
| headroom | 203 mV | 206 mV |
| em_cuts, cascade, ff_hot | 2.5 at 100 uA (one via a side) | 0.84 at 1 and 100 uA |
| G1 gate resistance, hand estimate | 85 ohm a side, 1.7 nV/rtHz | 6.2 ohm a side, 0.45 nV/rtHz |
| worst P/N coupling mismatch, vga_cell | 100 % | 8.9 % |
| node wiring, worst node | 32.3 fF | 61.4 fF |

The gain at tt rose from 38.5 to 40.0 dB with the redraw. None of the rise comes from the
extracted wiring. It comes from the finger widths that the drawings wrote into the schematics,
since the kit's nfet_01v8 model gives another gm and output conductance when the same total
width is split into other fingers. The runs below are ac at tt and 100 uA (`signoff sim
CONFIG ac --corner tt --at igc=100u`), where CONFIG is signoff/nelcellvga.toml or a copy under
build/ with the [[cell]] blocks of the named leaves removed, as make budget does.

| leaves as schematic | gain | bandwidth |
|---|---|---|
| none, all four extracted | 39.993 dB | 1416 MHz |
| vga_cascade and vga_cell | 39.994 dB | 1763 MHz |
| out_buf | 39.993 dB | 1416 MHz |
| gc_bias | 39.993 dB | 1417 MHz |
| dcoc_lpf | 40.032 dB | 1410 MHz |
| all (--schematic) | 40.033 dB | 1752 MHz |

The extracted cascade gives the gain of its own schematic within 0.001 dB. The first drawing
did the same: the tree of commit a8af7af, the last before the redraw, with its cascade drawn
again from its own script, gives 38.544 dB with the cascade extracted and 38.545 dB with
--schematic. Of the four leaves only the extraction of dcoc_lpf moves the gain, by 0.04 dB.

The schematics were then changed one step at a time from those of the first drawing to the
present ones, every leaf as schematic (--schematic), with the older files named in a
`schematic` key of their [[cell]] block:

| schematics | gain | step |
|---|---|---|
| vga_cell, gc_bias and out_buf of the first drawing | 38.545 dB | |
| gc_bias in its drawn fingers | 38.833 dB | +0.29 dB |
| out_buf sinks in 10 um fingers | 39.023 dB | +0.19 dB |
| G1 in 24 fingers of 2.085 um a side, from 8 of 6.25 um | 39.591 dB | +0.57 dB |
| Gf in 8 fingers of 0.625 um a side, from 4 of 1.25 um | 40.032 dB | +0.44 dB |
| dumps in 3.125 um fingers and the end dummies (the present vga_cell) | 40.033 dB | 0.00 dB |

The operating point of the ac deck (tt, 100 uA, schematic, cell 2, read by device name in a
copy of the deck under build/) shows what each step moves:

| step | figure | before | after |
|---|---|---|---|
| G1 fingers | G1 gm, one side | 6.72 mS | 6.81 mS |
| G1 fingers | G1 gds, one side | 452 uS | 408 uS |
| Gf fingers | Gf gm, one side | 0.672 mS | 0.646 mS |
| gc_bias fingers | G1 and G2 tails | 960 and 957 uA | 967 and 964 uA |
| gc_bias fingers | Gf tail | 99.8 uA | 99.1 uA |
| out_buf sinks | CML tail | 923 uA | 985 uA |
| out_buf sinks | CML pair gm, one side | 3.82 mS | 3.93 mS |

The narrow G1 fingers have 1.3 % more gm into 10 % less output conductance on X. The narrow Gf
fingers give 3.8 % less feedback gm, and since A0 beta is near 1, about half of that comes back
as gain in each cell. The out_buf sinks of 5 um fingers mirrored the 10 um fingers of the VBN
diode at 6 % less current. Each cell's share repeats three times along the cascade, so moves of
1 to 2 % in the gain of a cell add up to the 1.5 dB.

## Extracted wiring on the cell nodes (wiring bench in CI)

From the C-only extraction of vga_cascade and vga_cell (`tools/symmetry.py`, the wiring and
symmetry benches of signoff/vga_cascade.toml), the sum of every capacitor on the net, before the
redraw to the layout rules (first drawing) and after it. The budget is 30 fF a node.

| node | first drawing | redrawn |
|---|---|---|
| X, each cell | 31.4 fF | 48.0 fF |
| outputs of cells 1 and 2 (inputs of cells 2 and 3) | 32.3 fF | 61.4 fF |
| cascade output | 24.8 fF | 33.8 fF |
| OUT of the lone vga_cell | 21.7 fF | 28.5 fF |
| INP of the lone vga_cell | 7.2 fF | 26.1 fF |

The redraw misses the budget by more than the first drawing did. G1, gated from both ends in
24 fingers of 2.085 um a side for its gate resistance, puts 26 fF on each input, 7.3 fF of it
between INP and INN, and each mirrored pair row adds 1.5 to 3.7 fF between xp and xn. The worst
extracted cascade bandwidth is 1069 MHz (ss_cold) against 1259 MHz before, and the macro rows
hold. The cells are 32.0 x 162.0 um, and the cascade 107.5 x 166.5 um.

## dcoc_lpf redrawn for the preamplifier

The block was redrawn for the preamplifier and the 50 pF hold capacitors, and judged by
`signoff run signoff/dcoc_lpf.toml` (KLayout and Magic DRC with zero errors, LVS match, C-only
extraction, all five corners). The preamplifier sits between the VDD well and the hold
capacitors. XMAP and XMAN form a cross-coupled quad of two mirrored rows, each unit a pair of
10/1 fingers with its end dummies shorted to PT, gated from both ends. The loads and the
replica lie along x in one array between dummies, each row the image of another through the
array's centre. The isolation resistors stand straight above the SNSP and SNSN pins, which
moved to the bottom edge, and PRP and PRN rise on their own trunks into the base segments,
crossing the SEGN tracks on met4 over a VSS plate. The sink and its bias rows now sit well
below the hold run, under a VSS plate that spans both sides. The hold capacitors are eight
rows of 15 fingers in the order P N N P P N N P, and the chains keep their first lengths.

| figure | before | redrawn |
|---|---|---|
| block size | 163.0 x 98.5 um | 163.0 x 191.0 um (31131 um2) |
| em_cuts, worst | 0.12 (ff_hot) | 0.122 (ff_hot), 0.053 to 0.122 over the corners |
| pn_coupling, worst | 100 % (DCP-vlow 0.54 fF, DCN-vlow none) | 5.1 % (gn-prp 2.78 fF, gp-prn 2.64 fF) |
| hold nodes to VSS | | DCP 323.0 fF, DCN 309.7 fF (4.1 %) |

DCP and vlow now couple by less than 0.2 fF, so the pair drops out of the check.

The lpf rows' windows were derived again from T0 near 136 at tt (stab_dcoc), with
f_LPF = f_L / (1 + T0) and each end rounded inwards: the fl_slow window of 150 to 600 kHz gives
1.10 to 4.37 kHz at code 0, and the fl_fast window of 2.5 to 10 MHz gives 18.3 to 72.9 kHz at
code 7. They were 2.6 to 10.5 and 44 to 175 kHz for T0 near 56. The corner bench takes its 63 %
point from the settled output step, since the preamplifier's gain of about 4 stands ahead of the
low-pass, and its load is now the aux pair of cell 1 at 2.5/0.3 um x 8 a side on 280 uA.

| corner | code 0 | code 7 |
|---|---|---|
| tt | 2.68 kHz | 40.4 kHz |
| ss_cold | 2.31 kHz | 35.0 kHz |
| ss_hot | 2.34 kHz | 34.8 kHz |
| ff_cold | 3.14 kHz | 48.1 kHz |
| ff_hot | 2.83 kHz | 42.9 kHz |

Extracted, from the same run. A first drawing with chains twice as long and 25 pF (3.29 kHz and
41.6 kHz at tt) was dropped for the peaking it caused (design notes, dcoc_lpf).

The gate resistance of the preamplifier pair is a hand estimate: 48.2 ohm/sq of poly over
10 squares a finger, contacted at both ends, gives 40 ohm a finger and 10 ohm for the four
fingers of a side, 0.41 nV/rtHz at the preamplifier's input, which the low-pass keeps out of
the band. The change to layout/devices.py leaves the GDS of vga_cell, vga_cascade, gc_bias and
out_buf byte for byte as before apart from the GDS date stamps, and their current maps
unchanged.

## Offset budget by source (make offset-budget)

`tools/offset_budget.py` moves each transistor's threshold by 1 mV, and each res_high_po body
and head by 1 %, one at a time in a DC operating point of the core with the offset loop closed
at code 0 and 100 uA, and reads the change of V(OUTP, OUTN). Each sensitivity times the kit's
mismatch sigma for that device's size (a transistor's drawn W, L and m, a resistor's body and
head by the effective size that ngspice reports, within a few % of the drawn one; threshold 3.356 mV um for nfet_01v8 with the
kit's size factor of its bin, 5.856 mV um for pfet_01v8, 2.06 % / sqrt(W L) for a poly body
and 6.3 % / sqrt(W) for a head) gives its sigma at the output. The run is on the schematic,
whose devices keep their names. On the extracted core (every finger its own device, dcoc_lpf
as schematic) the sum came out the same, 3.91 mV at tt. A pair's figure below is one side
times sqrt(2).

| source, sigma at the output, tt | first loop | preamplifier loop |
|---|---|---|
| 5 mV input offset (a mean, not a sigma) | 7.33 mV | 3.80 mV |
| G1 of cell 1 | 4.65 mV | 2.40 mV |
| out_buf followers | 2.45 mV | 2.45 mV |
| Gf of cell 1 | 2.42 mV | 1.24 mV |
| G2 of cell 1 | 1.43 mV | 0.72 mV |
| preamplifier pair | | 0.68 mV |
| aux pair | 1.47 mV | 0.57 mV |
| G1 of cell 2 | 1.07 mV | 0.55 mV |
| every other source | 1.3 mV | 0.7 mV |
| sum | 6.36 mV | 3.92 mV |
| mean + 3 sigma, settled | 26.4 mV | 15.6 mV |

At the other corners the sum is 4.02 mV (ss_cold), 3.94 mV (ss_hot), 4.00 mV (ff_cold) and
3.85 mV (ff_hot), and mean + 3 sigma 15.2 to 16.0 mV. The followers sit after the sense
nodes and keep their whole offset; every source ahead of the sense nodes is divided by about
two against the first loop, since the loop gain doubled while the forward gain stayed.

Note that in a schematic a device written with m takes one mismatch draw at the sigma of a
single finger, because the kit's models scale the draw by their own mult parameter, which m
on the instance does not set. Over the 139 devices of one schematic sample the draws are 2.4
times their expected sigma in rms, and 12.8 times for a 60-finger hold capacitor. The
extraction gives each finger its own draw, 0.92 to 1.03 times the expected sigma in rms over
gc_bias, the cascade and out_buf. Mismatch figures of a schematic dcoc_lpf, as in the preview
below, therefore overstate the preamplifier's share about twice.

## Offset yield (make offset-yield)

The offset bench on the drawn core with the preamplifier loop: 100 mismatch samples at tt and
40 at ss_cold and ff_hot, 5 mV of input offset, HOLD = 100, code 0 after hand-over. The signed
residual is read over the 10 ns that end 2 us after EN, and the settled figure is the operating
point with the loop closed. `tools/offset_yield.py` gives mean, sigma, |mean| + 3 sigma and the
sample of largest magnitude.

| corner | samples | figure | mean (mV) | sigma (mV) | mean + 3 sigma (mV) | worst (mV) |
|---|---|---|---|---|---|---|
| tt | 100 | at 2 us | 3.41 | 3.96 | 15.30 | 15.72 |
| tt | 100 | settled | 3.38 | 3.91 | 15.10 | 15.17 |
| ss_cold | 40 | at 2 us | 3.14 | 5.25 | 18.88 | 17.45 |
| ss_cold | 40 | settled | 3.00 | 5.01 | 18.03 | 15.78 |
| ff_hot | 40 | at 2 us | 2.78 | 4.70 | 16.88 | 14.97 |
| ff_hot | 40 | settled | 2.75 | 4.65 | 16.71 | 14.65 |

The design target was 20 mV at tt over 100 samples and 30 mV at the two corners over 40, and
all three are met. The sigma at tt, 3.96 mV, is the budget's 3.92 mV. The first 40 seeds are a
wide draw: at tt they alone give 4.89 mV of sigma and 17.6 mV at mean + 3 sigma, against 3.22
mV for seeds 41 to 100, so the corners' 40-sample figures compare with tt's first 40. Sample 34
is the worst at every corner. The first loop gave 10.2 mV mean, 8.3 mV sigma and 34.9 mV at tt
over 40 samples.

The reading at 2 us lies within 0.56 mV of the settled one at tt (1.67 mV at ss_cold, 0.32 mV
at ff_hot), against 2.0 to 4.8 mV with the first loop, so it no longer depends on HOLD through
the hold nodes. The hold-node common mode at 2 us (hold_cm_mv, against the preamplifier's
outputs) has a median of 1.7 mV at tt, 2.6 mV at ss_cold and 1.1 mV at ff_hot, but 9 of the
100 tt samples, 11 of 40 at ss_cold and 2 of 40 at ff_hot lie above 5 mV, up to 8.8, 11.4 and
7.4 mV. The equalisers start both hold nodes at the chains' common mode, but during the code-7
acquisition a sample with a large open-loop offset swings the preamplifier outputs apart and
the two chains again conduct unequally. The common mode has no loop gain and relaxes only
through the chains (4 us at code 7, 60 us at code 0), so it stays where acquisition leaves it.
It costs the differential reading the fractions of a millivolt above.

## Cost of the drawn leaves (make budget)

Run with the first offset loop, before the redesign. The macro with gc_bias, out_buf and
dcoc_lpf extracted against the same macro with those three as schematics, the cascade extracted
in both, worst of the five corners (ac at 100 uA, offset
with ten mismatch samples a corner). The systematic offset is the offset bench without mismatch.

| figure | schematic leaves | drawn leaves | cost | budget |
|---|---|---|---|---|
| gain at 100 uA (ss_cold) | 37.91 dB | 37.89 dB | 0.02 dB | 0.5 dB |
| bandwidth (ss_cold) | 1139.7 MHz | 1146.0 MHz | none | 5 % |
| offset without mismatch (ss_cold) | 9.00 mV | 8.84 mV | 0.16 mV | 2 mV |
| offset, worst of 50 mismatch samples | 12.2 mV (ff_cold) | 29.4 mV (ff_cold) | see below | 2 mV |

The mismatch figures do not compare like with like. In the schematic a device written with m
takes one draw for all its copies, while the extraction gives every drawn finger its own, so
the two runs draw different numbers from the same seeds and their worst samples differ by more
than the layout does. The systematic offset, which the layout alone sets, moves by 0.16 mV.

## Noise by device (make noise-table)

`benches/noise_table.sp` and `tools/noise_table.py`: one `.noise` point at 100 MHz, tt, I_gc =
100 uA, FL = 0, on the schematic of every block (the extraction renumbers the devices), referred
to the input, with the preamplifier loop. Thermal takes the channel, gate, source, drain and body
resistance generators of each transistor and the resistors; 1/f is the flicker generator. The
total is 5.16 nV/rtHz, and 53 % of its power is 1/f. The eye bench's `.noise` on the extracted
macro gives 5.17 nV/rtHz at tt.

| device | total | thermal | 1/f | share of power |
|---|---|---|---|---|
| xdut.xcore.xvga.xc1.xg1n | 2.82 | 1.71 | 2.24 | 29.7 % |
| xdut.xcore.xvga.xc1.xg1p | 2.82 | 1.71 | 2.24 | 29.7 % |
| xdut.xcore.xvga.xc1.xan | 1.36 | 1.15 | 0.72 | 6.9 % |
| xdut.xcore.xvga.xc1.xap | 1.36 | 1.15 | 0.72 | 6.9 % |
| xdut.xcore.xvga.xc1.xg2n | 1.04 | 0.62 | 0.83 | 4.0 % |
| xdut.xcore.xvga.xc1.xg2p | 1.04 | 0.62 | 0.83 | 4.0 % |
| xdut.xcore.xvga.xc1.xgfp | 0.89 | 0.54 | 0.71 | 3.0 % |
| xdut.xcore.xvga.xc1.xgfn | 0.89 | 0.54 | 0.71 | 3.0 % |
| xdut.xcore.xvga.xc1.xrx1 | 0.82 | 0.82 | 0.00 | 2.5 % |
| xdut.xcore.xvga.xc1.xrx2 | 0.82 | 0.82 | 0.00 | 2.5 % |
| xdut.xcore.xvga.xc2.xg1n | 0.64 | 0.39 | 0.51 | 1.5 % |
| xdut.xcore.xvga.xc2.xg1p | 0.64 | 0.39 | 0.51 | 1.5 % |
| all others | 1.11 | 1.03 | 0.43 | 4.6 % |

The halved aux pair now carries 13.8 % of the noise power, against 24.2 % and a total of 5.53
nV/rtHz with the first loop, so the input noise fell by 0.37 nV/rtHz. The preamplifier does not
appear: the low-pass removes its noise from the band. G1 of cell 1 carries 59 % of the power,
half of it 1/f at L = 0.15 um, which is why the stretch row's 3 nV/rtHz is out of reach without
longer input devices.

## Gain-control bias with mismatch (make dr7)

First drawing; not rerun on the drawn core.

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

Drawn core with the new offset loop, from `make modes` (`signoff sim signoff/nelcellvga.toml
offset --corner tt --samples 0 --at MODE`), extracted leaves. tt, no mismatch, 5 mV input
offset, pin code 0, hold = 100 unless changed. EN rises at 50 ns and the offset is read 2 us
later. "None" means the code was still 7 at the end of the 2.15 us run, and V(DCP,DCN) is then
read at the end. The settled offset is the operating point with the loop closed, and the hold
common mode is that of DCP and DCN against the preamplifier outputs (PRP, PRN) at 2 us.

| mode | hand-over | V(DCP,DCN) | offset at 2 us | settled offset | hold common mode |
|---|---|---|---|---|---|
| none (hold = 100) | 1075.3 ns | 17.52 mV | 3.78 mV | 3.80 mV | 1.56 mV |
| hold = 0 | 75.2 ns | 2.79 mV | 49.98 mV, missed | 3.80 mV | 2.68 mV |
| hold = 255 | none | 17.52 mV | 3.82 mV | 3.80 mV | 0.75 mV |
| RST_N low for 20 ns at 1.25 us | none after the pulse | 17.52 mV | 3.81 mV | 3.80 mV | 0.44 mV |
| EN low for 20 ns at 1.25 us | none after the pulse | 17.52 mV | 3.84 mV | 3.80 mV | 1.85 mV |
| CLK never runs | none | 17.52 mV | 3.82 mV | 3.80 mV | 0.75 mV |
| CLK stopped at 1.2 us, EN low for 20 ns at 1.25 us | none after the pulse | 17.52 mV | 3.84 mV | 3.80 mV | 1.85 mV |

The first row is the same bench without a mode (`signoff sim signoff/nelcellvga.toml offset
--corner tt --samples 0`). Every mode that keeps code 7 through the run, and the normal
hand-over, reaches the settled offset within 0.05 mV. With hold = 0 the loop hands over 25 ns
after EN, before it has acquired, and 2 us later the output is still 50 mV off, more than the
30 mV of the offset row. The first drawing, with the old loop, left 11.0 mV there and 7.9 to
8.0 mV in the other modes.

The hold = 0 deck that signoff wrote was run again by hand to 8.15 us (ngspice -b with the
run's SPICE_USERINIT_DIR, a copy under build/), reading the nodes at set times:

| time | output | V(DCP,DCN) | V(PRP,PRN) | hold common mode |
|---|---|---|---|---|
| 0.2 us | 333.2 mV | 3.54 mV | 412.3 mV | 1.64 mV |
| 1 us | 244.4 mV | 9.41 mV | 410.2 mV | 2.65 mV |
| 1.5 us | 137.0 mV | 12.98 mV | 384.7 mV | 2.81 mV |
| 2.05 us | 49.5 mV | 15.93 mV | 211.1 mV | 2.68 mV |
| 3 us | 8.6 mV | 17.35 mV | 39.5 mV | 2.55 mV |
| 4 us | 4.3 mV | 17.50 mV | 19.7 mV | 2.51 mV |
| 8 us | 3.9 mV | 17.52 mV | 17.8 mV | 2.34 mV |

The loop is not stuck but slew-limited. While the output is far off, the preamplifier's
differential output clips near 0.41 V, so the code-0 chains charge the hold capacitors at a
fixed rate of about 7 mV/us instead of exponentially. The loop needs V(DCP,DCN) near 17.5 mV
here, and code 7 must bring it most of the way before the hand-over.

## Smallest HOLD (offset with mismatch)

Drawn core with the new offset loop, ten mismatch samples at tt and at ss_cold,
`signoff sim signoff/nelcellvga.toml offset --corner tt,ss_cold --samples 10 --at hold=N -j 3`,
extracted leaves. Each cell is the worst sample at 2 us.

| hold | tt | ss_cold | samples over 30 mV |
|---|---|---|---|
| 10 | 189.2 mV (sample 8) | 229.7 mV (sample 8) | 2 at tt, 5 at ss_cold |
| 20 | 24.4 mV (sample 8) | 200.7 mV (sample 8) | 5 at ss_cold |
| 50 | 6.7 mV (sample 7) | 13.7 mV (sample 8) | none |
| 100 | 6.7 mV (sample 7) | 6.8 mV (sample 7) | none |

HOLD = 50 is the smallest of the values run that keeps every sample within 30 mV at both
corners, for these ten samples only. Values between 20 and 50 were not run. The datasheet and
the README ask for HOLD = 100, the offset rows' own setting, and its row comes from the same
command without --at (`--out build/hold_100`), not from the whole sign-off run. There the
mean + 3 sigma statistic of the offset_3sigma row reads 10.45 mV (ss_cold). With the old loop
the rows read 28.9 mV worst at tt and 29.4 mV at ff_cold (Offset with mismatch at the other
corners), on other draws, since the redesign changed the devices.

The misses are not the settled offset, which the same runs put at -5.1 to +6.7 mV. Every
sample that misses settles positive (+1.9 to +6.7 mV, samples 3, 4, 7, 8 and 10), and these are
the samples whose loop needs the most on V(DCP,DCN), 17 to 31 mV at the hand-over of hold = 50.
With hold = 10 and 20 they leave code 7 with 7 to 15 mV at ss_cold, and at code 0 the clipped
preamplifier closes the rest at a fixed rate (Mode runs of the offset bench), too slowly for
2 us. The other five samples need -5 to +10 mV, which code 7 reaches by hold = 10, and read
within 1.6 mV of their settled value at hold = 10 and within 0.3 mV from hold = 20, at both
corners. In the samples that settle positive the hold common mode at 2 us reaches 6.3 mV
(hold = 10, tt, sample 10), 6.1 mV (hold = 50, ss_cold, sample 8) and 5.7 mV (hold = 100,
ss_cold, sample 8). In the others it stays within 0.8 mV.

## Enable after power-up (make powerup)

The whole macro from a 10 ns supply ramp with no initial condition (`uic`), drawn core with the
preamplifier loop, at ss_cold, where the hold capacitors charge slowest, on the offset row's
ten mismatch samples: I_gc = 100 uA, 5 mV of input offset through the TIA-like source, whose
common mode ramps with the supply, 100 fF a side on the outputs, HOLD = 100, FL = 0 and RST_N
released at 20 ns. EN rises at TEN and the offset is read over the 10 ns that end 2 us later.
The bench also prints the last time before EN at which DCP or DCN lay 10 mV or more from the
operating point with EN low, and that distance at EN. `make powerup TEN=10n,5u,50u,100u`; the
target alone runs TEN = 100u. EN at 10 ns, the end of the ramp, stands for EN held high
through power-up.

| EN at | offset at 2 us | samples over 30 mV | hold nodes off at EN |
|---|---|---|---|
| 10 ns | 33.4 to 254.6 mV | 10 | 1449 to 1478 mV |
| 5 us | 33.4 to 254.6 mV | 10 | 1214 to 1316 mV |
| 50 us | 0.4 to 5.9 mV | none | 287 to 546 mV |
| 100 us | 1.7 to 6.7 mV (sample 7) | none | 0.2 to 27.2 mV |

The two 50 pF hold capacitors start at 0 V and settle near 1.45 V, charged only through the
triode-PMOS chains. Their voltages at EN give 2 to 3 uA a side over the first 5 us and about
0.9 uA from 5 to 50 us. At 5 us they have risen by 0.16 to 0.32 V, and the output 2 us after EN
lies within 0.13 mV of the figure with EN at the end of the ramp, sample by sample. Until the
hold nodes near their operating point the aux pair of cell 1 sits far from its bias and the
loop cannot cancel the offset in 2 us.

EN must therefore stay low for 100 us after the supply reaches 90 %. Eight samples then lie
within 10 mV of the operating point, reached 75.7 to 99.8 us after the ramp, and samples 5
and 8 are still 27.2 and 23.5 mV off. Sample 7, the worst, reads 6.72 mV against 6.77 mV in
the offset_corners row at ss_cold, which starts from the operating point (Offset with mismatch
at the other corners). With EN at 50 us every sample also meets, but with the hold nodes 0.29
to 0.55 V short the readings are not the settled ones (sample 7 reads 1.2 mV and sample 10
0.6 mV, against 6.7 mV at 100 us), so 50 us is not given as a setting. The other corners and
the wider samples of the yield run were not run after power-up.

The clock starts 1 us before EN. While EN is low the sequencer is cleared without a clock and
holds code 7, and clock edges over a 100 us wait would bound the time step and take about 45
minutes. At tt without mismatch and with EN at 5 us, an earlier form of the deck with the clock
running from 5 ns and a 2 ns step limit read 336.39 mV. Copies with the clock from 4 us read
336.38 mV at the same limit and 336.30 mV at the bench's 20 ns (run by hand under build/).
Each run of `make powerup` took 58 to 120 s with eight sharing the cores.

## Eye at every corner (eye bench in CI)

From the clean-clone `.ci/run` on the drawn core with the preamplifier loop and the eye bench's
25 ps step limit. The jitter of each 127-bit half of the window, the latency from a sent bit's
crossing to the output's that tools/eye.py finds when it aligns the record with the sent PRBS7
bits, and the input-referred noise from `.noise` that sizes the Gaussian source of the
transient (an estimate, since devices are silent in a transient). The first loop's figures
are in brackets; they came from another draw of the noise, which alone moves the jitter by
about 6 ps (Run time, Eye).

| corner | eye | jitter | first half | second half | latency | noise at 100 MHz | power |
|---|---|---|---|---|---|---|---|
| tt | 647 mV (670) | 29.1 ps (41.5) | 28.0 ps | 29.1 ps | 0.38 ns | 5.17 nV/rtHz (5.5) | 19.1 mW (19.5) |
| ss_cold | 465 mV (480) | 41.6 ps (46.7) | 39.5 ps | 41.5 ps | 0.45 ns | 5.24 nV/rtHz (5.6) | 11.2 mW (11.4) |
| ss_hot | 686 mV (707) | 36.4 ps (49.7) | 34.3 ps | 36.2 ps | 0.45 ns | 5.84 nV/rtHz (6.3) | 15.7 mW (16.1) |
| ff_cold | 589 mV (617) | 22.1 ps (31.6) | 21.5 ps | 22.1 ps | 0.30 ns | 4.67 nV/rtHz (5.0) | 22.1 mW (22.5) |
| ff_hot | 811 mV (832) | 26.4 ps (38.6) | 26.4 ps | 26.4 ps | 0.31 ns | 5.08 nV/rtHz (5.4) | 31.7 mW (32.3) |

The eye is 15 to 28 mV smaller than with the first loop at every corner.

The first half's jitter rose from 35.9 to 49.7 ps at ss_hot when the out_buf pair went from
eight fingers of 1.5 um to two of 6 um a side, which also moved code 7 from 6.9 to 7.3 MHz at
ff_cold. The rise is another draw of the input noise, not the drawing. The seeded noise source
gives another sequence from the same seed once the netlist holds other devices. In a 40 ns run
of the eye deck at ss_hot that saves the source (a copy of the deck under build/), its held
values correlate at -0.09 between the two drawings and at -0.11 between the present drawing
and its out_buf schematic, while the same netlist run twice gave the same sequence.

The eye at ss_hot (`signoff sim CONFIG eye --corner ss_hot`) was run with CONFIG as
signoff/nelcellvga.toml, as a copy without the out_buf [[cell]] block, and as a copy whose
out_buf takes the schematic and the GDS drawn by the layout script of commit 7739563^ (eight
fingers of 1.5 um), both from an archive of that commit under build/. The decks of the two
extracted runs were then run again with seeds 2 and 3 and with the noise source off (`make
eye-redraw EYE_RUN=RUN/spec/eye/ss_hot SEED=N`, or `NOISE=0`).

| out_buf pair | noise | jitter | first half | second half | eye |
|---|---|---|---|---|---|
| two fingers of 6 um, extracted | seed 1 | 49.7 ps | 49.7 ps | 31.9 ps | 707 mV |
| two fingers of 6 um, schematic | seed 1 | 47.6 ps | 47.0 ps | 37.8 ps | 704 mV |
| eight fingers of 1.5 um, extracted | seed 1 | 39.7 ps | 35.9 ps | 39.7 ps | 692 mV |
| two fingers of 6 um, extracted | seed 2 | 36.6 ps | 36.2 ps | 35.7 ps | 706 mV |
| eight fingers of 1.5 um, extracted | seed 2 | 41.7 ps | 38.0 ps | 36.5 ps | 696 mV |
| two fingers of 6 um, extracted | seed 3 | 46.1 ps | 42.7 ps | 44.3 ps | 705 mV |
| eight fingers of 1.5 um, extracted | seed 3 | 45.8 ps | 35.4 ps | 45.4 ps | 696 mV |
| two fingers of 6 um, extracted | off | 14.4 ps | 13.6 ps | 14.4 ps | 712 mV |
| eight fingers of 1.5 um, extracted | off | 14.7 ps | 14.0 ps | 14.7 ps | 704 mV |

The older out_buf gives the recorded 35.9 ps in the first half. With the noise off, the
crossings of the two drawings lie within 0.6 ps of each other once the 3.9 ps of extra latency
of the older one is taken off. In both, rising edges cross about 6 ps early and falling edges 6
ps late, and that split sets most of the 14 ps. With the noise on, single edges that the draw
pushes out set the figure. In the 49.7 ps run a rising edge at 120.5 ns into the window crosses
23.9 ps early and a falling edge at 122.5 ns crosses 25.8 ps late, both in the first half. One
drawing gave 36.6 to 49.7 ps over three seeds, so a difference of that size between two runs
of different netlists says nothing about the drawing.

## Offset with mismatch at the other corners (offset_corners in CI)

Drawn core with the preamplifier loop, hold = 100, ten samples a corner, from the clean-clone
`.ci/run`. The first loop's worst, sample 4 at every corner, is in brackets.

| corner | worst of 10 samples |
|---|---|
| tt | 6.71 mV (sample 7) (28.9) |
| ss_cold | 6.77 mV (sample 7) (28.9) |
| ss_hot | 6.68 mV (sample 7) (28.7) |
| ff_cold | 6.77 mV (sample 7) (29.4) |
| ff_hot | 6.56 mV (sample 7) (29.4) |

The offset_3sigma row reads 10.1 mV over the ten tt samples. The first ten seeds draw no
sample as wide as sample 34 of the yield run (Offset yield).

## CI time

One whole `.ci/run` in a fresh clone with an empty HOME, on 8 cores, with the preamplifier loop
and the sped-up eye and stab_dcoc benches, took 1331 s (22.2 min) and ended with exit status 0:
the set-up, the 102 unit tests, `signoff run` of all five configurations with the four planted
faults, and the two open items. nelcellvga's spec rows took 733 s and its three faults 266 s,
and it ended in SIGNOFF PASS. dcoc_lpf and gc_bias ended in SIGNOFF PASS, out_buf and
vga_cascade in SIGNOFF OPEN on their open items (out_buf_bandwidth 2700 MHz, node_wiring
61.1 fF). The clone had no ../shared beside it, so signoff's lock comparison was not applicable
there. A second clean-clone `.ci/run`, after the op table, the offset budget and the EM
check were moved onto one helper that runs their decks, took 1336 s with the same verdicts.

Each run's time in that CI run, from its deck's creation to its log's last write, with up to
eight runs sharing the cores:

| bench | runs | shortest | longest |
|---|---|---|---|
| eye | 5 corners | 277 s (tt) | 306 s (ff_hot) |
| offset | 50 samples | 54 s | 82 s |
| model | 5 corners | 83 s (tt) | 101 s (ss_cold) |
| flow | 1 | 57 s | 57 s |
| gc | 5 | 8 s | 12 s |
| op | 5 | 9 s | 11 s |
| seq | 1 | 10 s | 10 s |
| stab_dcoc | 5 | 8 s | 10 s |
| ac | 25 | 5 s | 9 s |
| hpf | 5 | 7 s | 9 s |
| startup | 5 | 6 s | 6 s |
| noise | 5 | 4 s | 6 s |
| stab_cell | 5 | 2 s | 3 s |

The longest run is the eye at ff_hot, 5.1 minutes. Before the speed-up a clean-clone run
failed after 72 minutes, with the eye at four corners and stab_dcoc at ss_cold stopped by
signoff's 30-minute time-out.

## Run time

signoff stops a bench at 30 minutes, and every bench of signoff/nelcellvga.toml should finish
within 10 minutes at every corner while eight runs share the 8 cores. The times below come from
`signoff sim signoff/nelcellvga.toml BENCH --corner tt --out build/...` on the drawn core (the
four analog blocks extracted, the kit cells as transistor netlists), on the 8-core machine while
other simulations ran on it. The last column counts the ngspice processes on the machine, ours
included, sampled every 30 s over the run, or counted once at its end for runs under a minute.

| bench | runs | time | ngspice runs on the machine |
|---|---|---|---|
| ac | 5 I_gc points, one at a time (-j 1) | 49 s | 5 |
| gc | 1 | 15 s | 7 |
| hpf | 1 | 15 s | 7 |
| stab_cell | 1 | 5 s | 7 |
| stab_dcoc | 1 | 16 s | 8 |
| startup | 1 | 9 s | 7 |
| eye | 1 | 292 s | 5 to 8 |
| offset | 2 samples, one at a time (-j 1) | 164 s | 9 |
| noise | 1 | 12 s | 7 |
| op | 1 | 16 s | 7 |
| model | 1 command | 95 s | 5 |
| seq | 1 command, no corners | 12 s | 5 |
| flow | 1 command, no corners | 61 s | 4 |

signoff refuses `--samples 1` (it takes 0, or 2 or more), so the offset bench ran two samples,
about 82 s each. With the default -j the five ac runs took 18 s side by side. eye and
stab_dcoc are given after the changes below. No bench was timed at the other corners, and
no run was made with eight of our runs at once.

### Eye

The transient spends its time in time points, about 7 to 10 ms each with some 1,100 extracted
MOS. Two things set their number. The 10 ps step limit applies over all 730 ns, although the
first 375 ns are the code-7 acquisition with the input static, and each 0.2 ns step of the
noise source is a breakpoint after which ngspice cuts the step. The noise ran from 37 ps,
though only the window from 475 ns reads it. Hand runs of signoff's tt deck (`rusage`, 40 ns of
transient) gave these counts:

| step limit | first 40 ns, noise from 37 ps | 40 ns of data and noise (hold = 0) |
|---|---|---|
| 10 ps | 4,672 | 4,754 |
| 25 ps | 2,322 | 2,458 |
| 50 ps | 1,515 | 1,709 |
| 1 ns | 1,112 | 1,453 |

The deck now limits the step to 25 ps and starts the noise at tdata - 10 ns + 37.1 ps (365.04 ns
with hold = 30), still off the 0.1 ns grid of the other sources. The window, the hold and the
noise sizing from `.noise` are unchanged. Runs on the drawn core, extracted:

| deck | corner | time | time points | eye | jitter (first, second half) | power |
|---|---|---|---|---|---|---|
| 10 ps, noise from 37 ps (before) | tt | 846 s | 85,946 | 669.76 mV | 41.52 ps (41.52, 27.48) | 19.485 mW |
| 10 ps, noise from 37 ps (before) | ss_cold | 784 s | not counted | 480.50 mV | 46.73 ps (46.73, 30.98) | 11.434 mW |
| 25 ps, noise from 37 ps | tt | 369 s | 43,422 | 669.68 mV | 41.31 ps (41.31, 27.31) | 19.485 mW |
| 25 ps, noise from 37 ps | ss_cold | 347 s | 43,416 | 480.43 mV | 46.77 ps (46.77, 31.07) | 11.434 mW |
| 25 ps, noise from tdata - 10 ns (now) | tt | 292 s | 37,643 | 671.06 mV | 36.99 ps (36.99, 30.84) | 19.485 mW |
| 25 ps, noise from tdata - 10 ns (now) | ss_cold | 294 s | not counted | 480.28 mV | 40.78 ps (40.78, 35.71) | 11.434 mW |

The before and now rows are `signoff sim` runs. The two rows with the 25 ps limit and the noise
from 37 ps are signoff's own before decks with only the step limit changed, run by hand with
ngspice -b and the run's SPICE_USERINIT_DIR. The point counts come from hand runs with `rusage`
added, whose figures equal those of the signoff run of the same deck. During the before runs
two to three of our runs and other simulations shared the machine, which was not logged.

The 25 ps limit alone moves the eye by 0.1 mV and the jitter by 0.2 ps at most. The later noise
start puts other numbers of the seeded generator into the window, so it draws another noise
sample. That moves the jitter by -4.5 ps at tt and -6.0 ps at ss_cold, outside the
2 ps we aimed for, and the eye by +1.3 and -0.2 mV. Other seeds with the new deck at tt (hand
runs, `.option seed` changed) show that the peak-to-peak jitter of 254 bits spreads over more
than that from one noise sample to the next:

| seed | eye | jitter |
|---|---|---|
| 1 (signoff's) | 671.06 mV | 36.99 ps |
| 2 | 671.24 mV | 41.14 ps |
| 3 | 672.47 mV | 43.46 ps |

A 50 ps limit with the later noise gave 671.04 mV and 36.99 ps at tt in 23,765 points and
202 s, and was not taken. These runs were made before the offset loop was redesigned; the eye
at every corner with this deck and the new loop is in Eye at every corner.

### stab_dcoc

The 301-point DC sweep of the correction range took most of the bench. Each point went
through dynamic gmin stepping, near 600 Newton iterations a point on the schematic deck, with
about 100 more lost first on a plain attempt that never converged.

The cause is the simulator mode, not a node of the core or the fixture. signoff's start-up file
sets `ngbehavior=hsa`, and in HSPICE compatibility ngspice 45 solves every point of a DC sweep
of a circuit without event-driven devices as a new operating point, from the junction start.
Plain Newton from that start does not converge for the macro, nor for one nfet on a saturated
tail, so every point falls back to gmin stepping. In its own mode ngspice starts each point
from the one before, and so does it in HSPICE mode once the circuit holds an XSPICE device,
since the sweep then takes the event-driven path.

We bisected on the all-schematic deck that `signoff sim signoff/nelcellvga.toml stab_dcoc
--corner tt --schematic` writes, rerun by hand with ngspice -b and the run's SPICE_USERINIT_DIR,
with the sweep cut to 31 points of 10 mV. Each count is the operating points that needed gmin
stepping, of the op and the 31 sweep points (32 in all):

| deck | gmin stepping |
|---|---|
| as signoff writes it | 32 |
| inductors of the loop break replaced by 1 mOhm, 1 F capacitors removed | 32 |
| kit inverters and buffers replaced by sources | 32 |
| I_gc source without its 1 GOhm | 32 |
| MOS hold capacitors removed | 32 |
| dcoc_lpf replaced by 10 kOhm a side (no VREP n-well left) | 32 |
| gc_bias replaced by voltage sources at its operating point | 32 |
| loop open, DCP and DCN held by sources | 32 |
| vga_cascade alone, loop open, out_buf replaced by resistors | 32 |
| the same without the aux pairs of cells 2 and 3 (their floating tail node) | 32 |
| the same without any aux pair or shorted dummy | 32 |
| one vga_cell with ideal biases | 31 |
| one vga_cell with any one device removed | 16 to 32 |
| one 48/0.15 um nfet on a 150/0.5 um tail nfet, 500 Ohm load | 30 |
| the same with a 15 um tail, or an ideal tail current | 0 |
| one nfet with a drain resistor | 0 |
| as signoff writes it, ngspice's own mode (`ngbehavior` unset) | 4 |
| the 48/0.15 um nfet on its tail, with one adc_bridge added | 1 |

The nfet on its tail needs gmin stepping even as a plain `op` at 100 mV of input, where 5000
Newton iterations from the junction start do not converge, in either mode. The behaviour of
the sweep in HSPICE mode was found by these runs, not read in ngspice's source. The deck now
holds an adc_bridge on VDD that drives nothing. With it the whole schematic deck needs gmin
stepping 5 times in its 303 solutions and takes 2 s against 59 s, and the figures agree to
0.01 mV. Drawn core, extracted, `signoff sim` before and after:

| corner | time | T0 | crossover | correction range | offset limit | phase margin |
|---|---|---|---|---|---|---|
| tt, before | 540 s | 67.584 | 6.261 MHz | 94 mV | 20.316 mV | 89.40 deg |
| tt, now | 16 s | 67.584 | 6.261 MHz | 94 mV | 20.317 mV | 89.40 deg |
| ss_cold, before | 656 s | 58.481 | 4.012 MHz | 81 mV | 22.280 mV | 89.79 deg |
| ss_cold, now | 37 s | 58.481 | 4.012 MHz | 81 mV | 22.282 mV | 89.79 deg |

The before run at ss_cold shared the machine with 3 to 7 ngspice runs, the now runs with 8 to
10. The sweep keeps its 301 points of 1 mV.

## Eye with a mismatch sample (make eye-mismatch SEED=3)

Drawn core with the new offset loop, extracted leaves, from `make eye-mismatch SEED=3`: the tt
eye deck that `make eye` wrote, with mismatch switched on and seed 3, run by hand with ngspice
-b. The seed also sets the noise source, so the two runs below draw different noise.

| run | eye | jitter (first, second half) | V(DCP,DCN) at hand-over | power |
|---|---|---|---|---|
| `make eye`, no mismatch, seed 1 | 647.39 mV | 29.15 ps (28.04, 29.15) | 17.54 mV | 19.085 mW |
| mismatch, seed 3 | 674.94 mV | 26.35 ps (26.35, 24.94) | 26.67 mV | 19.781 mW |

The 2.8 ps between the two jitter figures lies within the spread of about 6 ps that seeds 1 to
3 give a single eye run (Run time, Eye). The first drawing, with the old loop, gave 618 mV and
39.1 ps here.

## Real-number model against the transistors (model bench in CI, make datasheet)

The model bench fits the model to block runs at I_gc = 0.5, 2, 5, 15, 20, 25, 35, 40, 50 and
200 uA (gc_bias, three extracted vga_cell and out_buf in signal order with the offset loop
open, and dcoc_lpf driven with a test current and then from the sense nodes for the
preamplifier's gain), then compares the model's gain at 20 MHz with the macro on transistors
(drawn core, loop closed at code 0, 5 mV of TIA offset) at 1, 3, 10, 30 and 100 uA. Each cell
gives the transistor gain in dB and the model's difference from it. From the clean-clone
`.ci/run` with the preamplifier loop.

| corner | 1 uA | 3 uA | 10 uA | 30 uA | 100 uA | gain_err_db |
|---|---|---|---|---|---|---|
| tt | -32.9 / +0.31 | -16.2 / +0.09 | 11.7 / -0.12 | 38.6 / +0.06 | 40.1 / +0.06 | 0.31 dB |
| ss_cold | -34.6 / +0.17 | -14.3 / +0.09 | 17.1 / -0.11 | 37.9 / +0.11 | 38.0 / +0.02 | 0.17 dB |
| ss_hot | -35.2 / +0.19 | -16.9 / -0.07 | 13.0 / -0.26 | 40.6 / -0.36 | 41.2 / +0.06 | 0.36 dB |
| ff_cold | -30.4 / +0.54 | -14.4 / +0.34 | 12.9 / -0.01 | 39.6 / +0.17 | 41.3 / +0.05 | 0.54 dB |
| ff_hot | -33.4 / +0.48 | -20.1 / +0.14 | 4.1 / -0.15 | 29.8 / -0.08 | 39.2 / +0.15 | 0.48 dB |

For the record (DR12), the closed-loop pole of the offset loop and the bandwidth at 1 and
100 uA, transistors / model. The pole is read from the phase lead (F15), so at 100 uA and
code 0 it sits about 10 % above the -3 dB corner of the hpf and fl_codes benches.

| corner | T0 at 1 uA | T0 at 100 uA | 1 uA code 0 (kHz) | 1 uA code 7 (kHz) | 100 uA code 0 (kHz) | 100 uA code 7 (kHz) | BW 1 uA (MHz) | BW 100 uA (MHz) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.160 | 139.3 | 3.12 / 3.08 | 47.0 / 46.7 | 369 / 373 | 5978 / 5642 | 898 / 1089 | 1414 / 1742 |
| ss_cold | 0.111 | 107.5 | 2.23 / 2.20 | 34.1 / 33.9 | 208 / 215 | 3327 / 3307 | 762 / 1103 | 1136 / 1318 |
| ss_hot | 0.128 | 158.2 | 2.58 / 2.56 | 38.3 / 38.3 | 364 / 361 | 5887 / 5399 | 738 / 908 | 1194 / 1460 |
| ff_cold | 0.204 | 151.2 | 3.81 / 3.79 | 58.2 / 58.1 | 484 / 479 | 7942 / 7341 | 1120 / 1350 | 1870 / 2248 |
| ff_hot | 0.176 | 133.5 | 3.98 / 3.95 | 59.1 / 58.9 | 441 / 452 | 7040 / 6735 | 1096 / 1226 | 1774 / 2335 |

T0 is the model's own product of the aux pair, cells 2 and 3, the CML gain to the sense nodes
and the preamplifier (stab_dcoc reads 133 at tt on the transistors). The model's code-0 pole is
within 4 % of the transistors', its code-7 pole 1 to 8 % low, and its bandwidth 12 to 45 % high
(F13). With the first loop T0 was 61 to 83 at 100 uA and the model gained 0.59 dB worst.

## Sequencer (seq bench in CI, make seq)

tb/dcoc_seq_tb.sv runs 37 checks around the model in Verilator (reset, hand-over for hold =
0, 30 and 255 with EN 5 ns and 1 ps before an edge, a pin-code change through all eight codes,
EN pulses between edges, EN with CLK stopped, RST_N while running, and the offset decay at
pin codes 2 and 5). No check fails. The decay fits 840 kHz and 2845 kHz against the model's
own 839.6 kHz and 2841 kHz (model with its typical values, 100 uA). The Icarus reset test
finds no unknown bit of seg_on in six cases (clock held, running or undriven, EN low or high).
fault_logic (release from the first synchroniser flop) fails 15 checks.

## OpenROAD flow of dcoc_seq (flow bench in CI, make flow)

Stock OpenROAD-flow-scripts on sky130hd, 60 x 60 um die at 46 % use, 10 ns clock, CORNERS
slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V), hold margin 0.1 ns, then OpenSTA one
corner at a time on 6_final.v and 6_final.spef with a 5 % derate. About 70 s on two cores.
Both corners are timed on the one SPEF that OpenRCX writes at the nominal RC corner, so the
wire parasitics do not follow the slow and fast corners; only the cells and the derate do.

| figure | value |
|---|---|
| violations (route DRC, antenna, slew, capacitance, fanout) | 0 |
| setup slack, slow | 5.26 ns |
| hold slack, slow | 0.094 ns |
| setup slack, fast | 7.05 ns |
| hold slack, fast | 0.159 ns |

## Lower corner at every code (fl_codes, make datasheet)

The -3 dB lower corner at 100 uA, in kHz, on the drawn core with the preamplifier loop.

| corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 327 | 497 | 751 | 1117 | 1653 | 2472 | 3879 | 5582 |
| ss_cold | 191 | 290 | 434 | 641 | 939 | 1388 | 2144 | 3250 |
| ss_hot | 316 | 476 | 712 | 1054 | 1550 | 2308 | 3641 | 5444 |
| ff_cold | 426 | 659 | 1006 | 1503 | 2226 | 3342 | 5249 | 7189 |
| ff_hot | 393 | 604 | 913 | 1365 | 2034 | 3075 | 4769 | 6454 |

With the first loop code 0 spanned 229 to 456 kHz and code 7 3.99 to 7.33 MHz.

## Supply current by block (power_blocks, make datasheet)

Operating point at 100 uA with the offset loop closed at code 0, currents in mA, drawn core
with the preamplifier loop. The logic draws no static current. The last column is the output
common mode. The halved aux tail takes 0.27 mA off the cascade at tt and the preamplifier adds
0.05 mA to dcoc_lpf.

| corner | gc_bias | vga_cascade | out_buf | dcoc_lpf | total | power | output CM |
|---|---|---|---|---|---|---|---|
| tt | 0.47 | 6.54 | 3.46 | 0.116 | 10.59 | 19.1 mW | 0.69 V |
| ss_cold | 0.31 | 4.24 | 2.28 | 0.075 | 6.90 | 11.2 mW | 0.54 V |
| ss_hot | 0.44 | 5.97 | 3.19 | 0.107 | 9.71 | 15.7 mW | 0.49 V |
| ff_cold | 0.48 | 6.91 | 3.63 | 0.121 | 11.14 | 22.1 mW | 0.93 V |
| ff_hot | 0.70 | 9.91 | 5.20 | 0.176 | 15.99 | 31.7 mW | 0.83 V |

## Eye against the FL code (make eye-codes)

Drawn core with the new offset loop, extracted leaves, from `signoff sim
signoff/nelcellvga.toml eye --corner tt,ss_cold --at fl=0,1,2,3,4,5,6,7 --out build/eye_codes
-j 3`, the command of `make eye-codes` with three runs at a time. 100 uA, HOLD = 30, 5 mV
input offset, noise sized from `.noise`. At FL = 7 the code never changes, so no hand-over time
is printed and the eye is read from the same 475 ns as at the other codes.

| FL | tt eye | tt jitter | ss_cold eye | ss_cold jitter |
|---|---|---|---|---|
| 0 | 647.4 mV | 29.1 ps | 465.5 mV | 41.6 ps |
| 1 | 647.4 mV | 31.2 ps | 465.5 mV | 43.0 ps |
| 2 | 647.4 mV | 33.8 ps | 465.5 mV | 44.9 ps |
| 3 | 647.4 mV | 37.1 ps | 465.4 mV | 47.3 ps |
| 4 | 647.4 mV | 41.5 ps | 465.4 mV | 50.5 ps |
| 5 | 647.4 mV | 47.3 ps | 465.2 mV | 55.1 ps |
| 6 | 646.0 mV | 54.4 ps | 464.7 mV | 61.4 ps |
| 7 | 644.0 mV | 61.2 ps | 463.6 mV | 67.7 ps |

Every code meets the 150 ps jitter row and the 150 mV eye row at both corners. The eight runs of
a corner share one netlist and one seed, so they draw the same noise, and the rise of the jitter
with the code is baseline wander rather than another draw. Against other runs, a single figure
carries the spread of about 6 ps that seeds 1 to 3 give (Run time, Eye). V(DCP,DCN) at hand-over
is 17.54 mV at tt and 15.73 mV at ss_cold at every code below 7. The first drawing, with the old
loop, gave 616 mV and 39.5 ps at tt with code 0 and 582 mV and 79.8 ps with code 7, and 434 mV
and 41.9 to 88.4 ps at ss_cold.
