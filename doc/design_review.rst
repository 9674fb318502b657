Design review
=============

Before design the plan was checked against the requirements alone, by working concrete cases
through it, and every fault was kept with its failing case (DR1 to DR8). A second review of the
plan added R1 to R3, and the first-cut simulations added F1 to F5. The first cut was then run at
its corners and crossings and a review of the layout, model and logic plans added H1 and DR9 to
DR13. The corner and layout work added F6 to F12, and the model, sequencer bench and flow added
F13 to F18. A review of the drawn cascade and of the records added L1 to L3 and M1 to M4, and a
review of the whole drawn core added N1 to N9. Each row names the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR1
     - Triode-PMOS chain with gates at VSS: overdrive 0.2 V at ss_cold to 0.8 V at ff_hot, so
       f_L leaves the fl_slow and fl_fast windows.
     - serious
     - Chain gates biased by a diode replica at the sense common mode, fed from the
       constant-gm current, every chain device 1 um wide.
     - hpf at every corner (done, part of CI). One-element chain across the five corners (done in
       the block bench, 0.66x to 1.46x of tt). hpf at the five crossings (done, ``make
       crossings``, 187 kHz and 3.2 MHz at the closest).
   * - DR2
     - DCOC starts from a saturated low-pass, so the slow code stretches the acquisition.
     - serious
     - DCOC_ON follows EN through kit buffers, and a switch shorts DCP to DCN while it is low.
     - Mode runs of the offset bench (done at tt, ``make modes``). The same modes at ss_cold and
       at ss, 85 C, 1.62 V with low R, with the worst sample of tt (done, recorded in
       doc/runs.md). hold = 0 misses at ss_cold (F11).
   * - DR3
     - Constant-gm current spans 0.5x to 2x, which moves the knee and costs headroom at
       85 C with low R.
     - serious
     - Knee near 31 uA at tt. Stacks sized at typical load drop of 0.25 V.
     - ac at every corner (done, part of CI). The op bench at the five corners (row headroom, part
       of CI) and at the crossings (done, ``make crossings``). ac at ff_hot with I_gc of 60, 100
       and 150 uA (done, 0.003 dB between 100 and 150 uA).
   * - DR4
     - Node X carries Gf and aux-pair current that the hand check left out.
     - serious
     - The aux tail is always on and the equaliser zeroes its input, so X carries the same
       current with the loop open or closed. The PMOS bleeder was removed (R2).
     - Operating-point table with DCOC on and off (done, equal in both states).
   * - DR5
     - PRBS data during the code-7 hold leaves a wander that the slow code keeps.
     - serious
     - The eye bench holds zero differential during the hold, starts PRBS7 at hand-over and
       reads 254 bits from hand-over + 100 ns.
     - eye at every corner, printing the jitter of each 127-bit half (done, part of CI). The run
       with data during acquisition has not been made.
   * - DR6
     - A 1 MOhm shunt across the I_gc source adds 0.4 to 1.4 uA at the 1 uA setting.
     - moderate
     - 1 GOhm across the source. Decks print the measured I(IGC).
     - gc and ac print I(IGC) at every corner (done, within 0.2 % of the setting).
   * - DR7
     - A signal tail formed as a difference of two 1 mA currents clips at low I_gc.
     - moderate
     - The signal tail is a direct mirror of k I_gc beside a fixed floor of about I_T/14,
       clamped at I_T by a replica. The dump takes the rest.
     - gc_bias with 20 mismatch samples at 1, 3 and 10 uA (done, ``make dr7``).
   * - DR8
     - The aux pair had too little current for T0 = 30.
     - serious
     - Aux pair 40/0.3 um with a 0.6 mA tail, giving T0 near 56. Halved with the preamplifier
       of N1.
     - stab_dcoc prints T0 and the correction range at every corner (done, part of CI).
   * - R1
     - With CLK stopped, or an EN pulse between clock edges, DCOC_ON re-closes the loop while
       the sequencer still holds the slow pin code.
     - serious
     - The sequencer is cleared asynchronously whenever EN or RST_N is low and released
       through a two-flop synchroniser, so code 7 is set before the loop closes.
     - Mode runs with an EN pulse, with CLK stopped before it, and with no clock at all
       (done, ``make modes``). The self-checking sequencer bench *planned*.
   * - R2
     - The PMOS bleeder at X has a Vds of only the load drop, so it cannot saturate at
       ss_cold.
     - serious
     - Bleeder removed. The aux current is booked in the X-node drop.
     - One-device run at 75 uA and 0.15 V (done: -41 mV at ss_cold for 20/0.5 um, +43 mV for
       75/0.5 um). Operating-point table (done).
   * - R3
     - The residual offset moves the rising and falling crossings apart, which the jitter
       budget left out.
     - serious
     - The eye bench carries the 5 mV input offset. T0 was raised from 29 to 56, which also
       brought the offset row inside its limit.
     - eye with the 5 mV offset at every corner (done, part of CI). Eye with mismatch seed 3 at
       tt (done, ``make eye-mismatch``: 37.0 ps), a recorded run because signoff draws
       mismatch only for rows with samples.
   * - F1
     - Offset row missed at tt: 49.6 mV on one of 10 samples with T0 = 29 and 2 x 1.85 um
       loads.
     - serious
     - Loads widened to 6 x 7.96 um, aux gm raised to 0.7 gm_G1.
     - offset with 10 samples at tt (done, 23.3 mV worst).
   * - F2
     - The DCOC loop peaked by 2.5 to 3.5 dB near 1 MHz at code 0 once the chain was
       lengthened.
     - serious
     - Chain of single 1 um devices, hold capacitor doubled to 25 pF, chain length halved.
     - ac peaking at every I_gc and corner (done, 0.71 dB worst).
   * - F3
     - Vds - Vdsat of the DCOC replica sink is 69 mV at ss_cold and -21 mV at ss_hot, and
       the out_buf tail keeps 82 mV at ss_hot.
     - moderate
     - Closed with H1 and DR10.
     - Row headroom at the five corners (part of CI).
   * - F4
     - The out_buf CML gain is +3 dB rather than the planned +1 dB, so T0 and f_L run higher.
     - minor
     - Kept. The low-pass was re-centred on the measured T0.
     - hpf and stab_dcoc at every corner (done).
   * - F5
     - A constant k I_gc tail gave -88 dB at 1 uA and let gate-drain feedthrough peak by
       2.4 dB at ff_hot.
     - serious
     - Floor of about I_T/14 beside the I_gc mirror, so the gain at 1 uA is near -40 dB.
     - ac peaking at 1 uA at every corner (done).
   * - H1
     - At ss, 85 C, 1.62 V with low R the constant-gm current is 1.5 to 1.7 times typical, and
       seven stack devices fall below zero margin (cell 1's G2 tail, the Gf tails, the out_buf
       tail, gc_bias M2 and XPT, the DCOC replica sink).
     - serious
     - See DR10. The op bench prints the worst stack margin as a figure.
     - Row headroom (project row) at the five corners, part of CI: 203 mV worst. op at the
       crossings (done, ``make crossings``): 115 mV worst, at ss_hot_lowr.
   * - DR9
     - Once vga_cascade is drawn, stab_cell finds no vga_cell and the op table cannot name
       renumbered devices.
     - serious
     - vga_cell is drawn as its own cell with FBP and FBN labelled, and both cells are listed
       with their layouts. The op bench finds each transistor by its drain, gate and source
       nets.
     - stab_cell on the extracted vga_cell and op on the extracted cascade at every corner
       (part of CI).
   * - DR10
     - Every VBN and VBF mirror runs at its diode's 12.5 uA/um, so widening one device moves
       its current rather than its Vdsat.
     - serious
     - VBN and VBF diodes at 2.5 uA/um with every mirror five times wider. Signal tails at 3.3
       uA/um. The replica sink runs at 0.25 uA/um from a diode of its own, and the replica and
       chain share an n-well at VREP. gc_bias core at half its density.
     - Row headroom (part of CI), hpf and ac at the crossings (done).
   * - DR11
     - The 1 uA gain rests on millivolts of VSS drop, which a C-only extraction hides.
     - moderate
     - Each cell's signal tails mirror a diode of their own, fed with a current from gc_bias.
       The rail is met1, met2 and met4, taken at the middle of the cascade (F10).
     - ``make rails`` at tt (done): the 1 uA gain moves 0.09 dB with wire resistance.
   * - F6
     - A single 3.75 um diode mirrored into 300 um tails gave 12 % more tail current, which
       drove the dump current to zero at maximum gain.
     - moderate
     - Diode and tail fingers have one width (15 um).
     - Operating-point table (done): tails of 935 and 941 uA for 20 times 47.9 uA at tt.
   * - F7
     - Fingers written with m share one mismatch draw in ngspice, so 80 tail fingers of a
       3.75 um diode gave a DR7 spread of 9.6 % against 5 % before.
     - moderate
     - Diode and tail fingers of 15 um. The macro benches run on the extracted cascade, whose
       fingers each draw their own mismatch.
     - ``make dr7`` (done): 5.1 % at 1 uA.
   * - F8
     - The extracted cascade had 1.8 dB more gain than the schematic, because the drawn 1.25 um
       Gf fingers weaken the feedback.
     - minor
     - The schematic carries the drawn finger widths. Gain and peaking are judged extracted.
     - ac at every corner on the extracted cascade (part of CI).
   * - F9
     - Extracted wiring on X is 30.8 to 31.4 fF and on the inter-cell OUT nodes 31.0 to
       32.3 fF, against a budget of 30 fF.
     - minor
     - Kept. Most of it is coupling inside the fingers. Bandwidth stays above 1.29 GHz.
     - Extraction (part of CI), recorded in doc/runs.md.
   * - F10
     - With VSS labelled at one end of the cascade, the tails sat 9 to 13 mV and the dumps up
       to 24 mV above the pin, and the 1 uA gain moved 0.57 dB with wire resistance.
     - moderate
     - met4 over the rail, taken at the middle, and ring sides widened to the cell edge.
     - ``make rails`` (done): 0.09 dB.
   * - F11
     - With HOLD = 0 the loop hands over at 75 ns before it has acquired, and at ss_cold the
       worst tt mismatch sample is 49 mV off 2 us after enable.
     - moderate
     - None in the circuit. The datasheet asks for HOLD = 100 at 100 MHz, the offset rows'
       setting (29.4 mV worst on the drawn core); HOLD of 10, then 20, were enough on earlier
       drawings and are not now.
     - Offset at ss_cold with HOLD = 0, 10, 20 and 40 (done, doc/runs.md).
   * - F12
     - The eye bench read the hand-over from SEG0 alone, so any FL but 0 failed the run.
     - minor
     - The hand-over is the last fall of SEG6, which every code below 7 drops. FL = 7 stops the
       run with a message.
     - eye at tt with FL = 6 (done, doc/runs.md).
   * - DR12
     - The model's high-pass and roll-off hold at maximum gain alone. With T0 fixed at its
       maximum-gain value, code 7 sits at 5 MHz at 1 uA where the circuit is near 90 kHz, and
       three real poles at the cell's own f_c give 0.51 f_c for the cascade.
     - moderate
     - T0 is the product of the model's own gain chain at each I_gc (aux pair, cells 2 and 3,
       CML to the sense nodes), and each pole sits at 1.39 f_c.
     - model bench at the five corners (part of CI): T0 0.064 to 0.102 at 1 uA and 61 to 83 at
       100 uA. For the record, f_L within 1.5 % of the transistors at 1 uA and within 3 % at
       code 0 and 100 uA. Code 7 at 100 uA reads 4 to 7 % high and the bandwidth 8 to 39 %
       high (F13).
   * - DR13
     - The plan's hand-over timing is not the RTL's: the pin code applies on edge hold + 3
       after EN, or one later when EN lands in the first flop's setup window.
     - moderate
     - The latency is stated in the plan and the datasheet. The seq bench requires code 7
       through edge hold + 2 and the pin code by edge hold + 4, with EN 5 ns and 1 ps before
       an edge, for hold = 0, 30 and 255 (F16 adds the exact edge).
     - seq bench (part of CI): 37 checks, no failure. fault_logic, which takes the release
       from the first synchroniser flop, fails 15 of them.
   * - F13
     - The model's bandwidth is 8 to 39 % above the transistors' (8 to 42 % on the first drawing). Three real poles at 1.39 f_c
       match three maximally flat cells only, and the fit puts A0 beta between 0.25 and 1.3
       at 100 uA over the corners. The out_buf pole and the cascade's own wiring (F9) are
       outside the cell fit.
     - minor
     - Kept, since the plan fixes the 1.39 placement and no row reads the model's bandwidth.
       The datasheet gives the transistor bandwidth and names the model's as an upper bound.
     - model bench at the five corners (part of CI), figures bw_1u and bw_100u.
   * - F14
     - The first model missed 1 dB at ss_hot (0.97 dB at 30 uA and 0.9 dB at 1 uA). It used the
       hard clamp of the tail law and one gain law for all three cells. Cell 1 is 0.3 to 0.5 dB
       below cells 2 and 3 because the aux pair loads its X node, and the signal-tail mirror
       compresses about 2 % before the clamp.
     - moderate
     - Cell 1 has H = rho A0^2 / (1 + rho A0 beta) with rho = R_X / R_L fitted from the block
       bench (0.93 to 1.01). The tail line is fitted, with 1/I weights, through the points
       below 0.9 I_T, and the knee is a p-norm whose order and clamp are fitted above it.
     - model bench at the five corners (part of CI): 0.49 dB worst, ff_cold at 1 uA.
   * - F15
     - At 1 uA, T0 is near 0.07, so the response steps by 0.6 dB around the offset loop and has
       no -3 dB point. A corner read from -3 dB fails, and one read from the distance to the
       20 MHz value picks up the phase of the upper poles.
     - minor
     - The record reads the closed-loop pole from the phase lead: the phase peaks at
       sqrt(w_z w_p), and |H(20 MHz)| / |H(0)| gives w_p / w_z.
     - model bench (part of CI), figures fl_1u_code0 and fl_1u_code7.
   * - F16
     - The DR13 window alone passes a counter one edge late, because edge hold + 4 is inside
       it.
     - moderate
     - With EN mid-cycle, clear of any setup window, the seq bench also requires the pin code
       right after edge hold + 3 and not before.
     - seq bench (part of CI). By hand, on copies: the code register one edge late fails 6
       checks, the count started at 255 fails 8, the count started at 1 fails 15 and EN
       left out of the clear fails 23.
   * - F17
     - With the sense nodes crossed (fault_circuit_model) the loop is positive, yet at 30 and
       100 uA the operating point sits on the loop's unstable balance, so .ac reads a normal
       gain there. Only at 10 uA, where the op settles on a latched state, does the gain drop
       (41.6 dB below the model at tt).
     - minor
     - None needed for the fault, which the model bench catches at every corner through the
       10 uA point. A symmetric .op cannot show a positive DC loop, so a bench aimed at the
       loop's sign reads stab_dcoc's phase rather than a gain.
     - fault_circuit_model in ``signoff run`` (part of CI). On the drawn core the operating
       point sat on the balance at 10 uA too and the fault went uncaught, so the model
       bench's macro deck now carries the TIA's 5 mV of offset, which the closed loop removes
       and a loop of the wrong sign latches on: the fault reads 60 to 105 dB of gain error at
       30 and 100 uA, and the normal macro 0.59 dB worst.
   * - F18
     - The flow repairs hold against HOLD_SLACK_MARGIN without the 5 % derate, so the slow
       corner's hold slack after derating is 0.094 ns against a margin of 0.1 ns. The kit's
       Liberty files are at 1.60 V and 1.95 V where the corners are 1.62 V and 1.98 V.
     - minor
     - Kept, since every slack is positive. The slow Liberty at 1.60 V is pessimistic for
       setup. The fast one at 1.95 V is a little slower than the 1.98 V corner, so the fast
       hold slack is slightly optimistic.
     - flow bench (part of CI): setup 5.26 and 7.05 ns, hold 0.094 and 0.159 ns, no violation.
   * - L1
     - Each G1 and G2 source bus met its met3 trunk through one via1 and one via2 a side, and
       each drain bus through one via2, so a cut carried about 0.47 mA at tt against 0.29 mA
       (via) and 0.48 mA (via2) at Tj = 90 C. DRC has no such rule and the extraction is C only.
     - serious
     - Every contact and via array on a DC path is registered with the transistors whose
       current it carries, and sized from the ff_hot current at both ends of the gain range:
       three via1 and two via2 on each source drop, two via2 on each bus drop, two via1 on
       each dump drain. Own check tools/em.py counts the cuts of each array from the GDS
       against the sky130_fd_sc_hd tech LEF limits. An array with no current must give its
       reason, and a selector that names no transistor of the schematic, or a transistor
       that the operating point lacks, fails the check. Licon cuts are not counted, because no
       limit for them is published: the tech LEF gives DCCURRENTDENSITY for mcon and the
       vias only, and the SKY130 periphery rules leave electromigration to electrical rules
       that are not public (rule x.4, not checked by DRC). Each out_buf output sink drain, with two
       licons, puts 37 uA through a licon at ff_hot (em bench of out_buf).
     - em_cuts row in the cascade, gc_bias, out_buf and dcoc_lpf configurations (part of CI):
       0.84 worst for the cascade (ff_hot), 0.45, 0.85 and 0.12 for the leaves (ff_hot).
       gc_bias read 0.89 while its diodes were mapped twice. Before the redraw 2.5.
       tests/test_em.py (part of CI) holds known answers, both orders of the worst, a loose
       cut, a missing and a garbled GDS, a selector that names no transistor, a transistor
       without an operating point, maps with an empty term list, a blank reason, a zero share
       or an unknown key, and the drawn cell with all but one via1 of a G1 source drop
       deleted, which fails at 2.5 of the limit.
   * - L2
     - The pair routine put one device's gate strap on top and the other's at the bottom, so
       INP-xn was 2.14 fF against INN-xp 0.94 fF and xp-OUTN 2.80 fF against xn-OUTP 1.17 fF,
       and the OUTP exit ran 23 um over INP against 9 um for OUTN.
     - moderate
     - Each pair is one diffusion with an end dummy at each side, its units in a pattern that
       maps onto itself under the mirror with P and N swapped and that shares one centroid.
       Gate lines and drain buses swap levels at the axis. DCP and DCN sit outside VSS shield
       trunks, the dump buses between VSS shields, and the OUT exits span the cell over the X
       load bodies, which are alike along their length.
     - pn_coupling row (tools/symmetry.py, part of CI): INP-xn 4.77 against INN-xp 4.75 fF,
       xp-OUTN 2.15 against xn-OUTP 2.28 fF, worst pair FBN-xp 0.76 against FBP-xn 0.84 fF
       (8.9 %), after six attempts in the design notes. out_buf 4.2 %. dcoc_lpf is open in signoff/pending: DCP
       to vlow 0.54 fF against none on DCN, every other coupling within 7.2 %.
   * - L3
     - G1 gates were contacted at one end only: 8 fingers of 6.25/0.15 um, about 85 ohm a side
       and 1.7 nV/rtHz differential, which a C-only .noise does not show.
     - moderate
     - G1 is 24 fingers of 2.085 um a side, each contacted at both ends through bars 0.14 um
       from the diffusion with three poly contacts each.
     - Hand estimate from the drawn geometry (poly 48.2 ohm/sq, 152 ohm a poly contact, li
       12.8 ohm/sq, mcon 9.3 ohm, via1 4.5 ohm): fingers 3.3 ohm a side (R/12 each plus the
       0.14 um necks), bars, contacts and straps 2.9 ohm, 6.2 ohm a side in all, 0.32 nV/rtHz
       a side and 0.45 nV/rtHz differential. G2, Gf and the aux pair are gated at the top
       only, since their gate noise is divided by the gain before them. The out_buf pair, two
       fingers of 6 um a side gated at both ends, has about 150 ohm a side, 1.6 nV/rtHz at
       its own input and 0.03 nV/rtHz at the macro input at maximum gain.
   * - M1
     - The datasheet put the hand-over (HOLD + 3) x 10 ns after the first edge that EN meets,
       where it comes on that edge's HOLD + 3rd count, (HOLD + 2) periods later.
     - minor
     - The datasheet states (HOLD + 2) to (HOLD + 3) periods, as the seq bench checks it.
     - seq bench (part of CI): the exact-edge case requires the pin code on edge HOLD + 3
       itself, the window case by edge HOLD + 4.
   * - M3
     - tools/eye.py classified samples by sign, so an inverted output or a wrong bit still read
       as an open eye.
     - serious
     - The record is aligned with the sent PRBS bits (whole bits by search, the rest from the
       crossing phase), each sample is classed by the bit that was sent, and inverted polarity
       or any bit error fails the run.
     - tests/test_eye.py (part of CI): a known eye and latency, an inverted record, a record
       with one wrong bit at the start, middle and end of the window, swapped sent polarity and
       missing or garbled sent bits. The tt eye reads 630.1 mV with both tools.
   * - M4
     - The HOLD >= 10 claim rested on a run without sample 10; both flow corners are timed on
       one nominal SPEF unsaid; the knee read 31 and 32 uA; the model's revision after the
       first comparison was not said; ``make eye`` rewrote a committed plot; superseded
       stab_dcoc crossing figures stayed in the records.
     - minor
     - Hold = 10 rerun with samples 1 to 10: sample 2 reads 36.9 mV at ss_cold. Hold = 20
       held 23.8 mV worst until the out_buf pair was redrawn, and 32.9 mV after, so the
       datasheet now asks for HOLD = 100, the offset rows' setting. The SPEF corner, the model's revision and the knee (one figure,
       printed by the model bench) stated; ``make eye`` writes
       build/eye/eye_tt.png and only ``make datasheet`` refreshes doc/; the old table dropped.
     - doc/runs.md (hold = 10, 20, 30 and 100 with samples 1 to 10; model bench knee).
   * - N1
     - The offset row held on its ten seeds only: forty samples at tt gave 10.2 mV mean and
       8.3 mV sigma, 34.9 mV at mean + 3 sigma. The aux pair injected beside G1, so whatever
       is referred to cell 1's input reached the sense nodes times gm_G1/gm_aux (1.7), and
       the followers lay outside the loop.
     - serious
     - A preamplifier of gain near 4 in dcoc_lpf, ahead of the chains, with the aux pair
       halved (gm_aux/gm_G1 0.29), so the loop gain doubles (T0 136 at tt) and every source
       ahead of the sense nodes is halved at the output. The hold capacitors doubled to hold
       f_L, since longer chains peaked the loop. The followers stay outside the loop: at
       0.49 to 0.54 V of common mode at ss no kit pair can sense them. G1 and Gf keep their
       fingers; the budget does not need wider ones.
     - Offset budget by source (``make offset-budget``, doc/runs.md): 3.92 mV sigma and
       15.6 mV at mean + 3 sigma at tt, from 6.36 and 26.4 mV. Row offset_3sigma (project row,
       part of CI). Yield runs of 100 samples at tt and 40 at ss_cold and ff_hot (``make
       offset-yield``): 15.3 mV at mean + 3 sigma at tt (3.41 mV mean, 3.96 mV sigma, 15.7 mV
       worst), 18.9 mV at ss_cold and 16.9 mV at ff_hot.
   * - N2
     - The eye at four corners and stab_dcoc at ss_cold passed signoff's 30-minute time-out,
       and a clean-clone ``.ci/run`` failed after 72 minutes.
     - serious
     - Eye: 25 ps step limit and the noise source from 10 ns before the data, 846 to 292 s at
       tt. stab_dcoc: signoff's HSPICE mode solved each DC point of a purely analog circuit
       afresh through gmin stepping; an adc_bridge that drives nothing makes each point start
       from the last, 540 to 16 s at tt with the same figures.
     - Times of every bench and of one clean-clone ``.ci/run`` in doc/runs.md (Run time, CI
       time). The step limit alone moves eye and jitter by 0.1 mV and 0.2 ps; the later noise
       start draws another noise sample and moves jitter by -4.5 ps at tt and -6.0 ps at
       ss_cold, inside the 37 to 43 ps that seeds 1 to 3 give.
   * - N3
     - Records left on the first drawing (modes, rails, eye against FL, eye with mismatch, CI
       time), the README's SIGNOFF PASS that a clean clone did not give, vga_cell comments off
       the operating point.
     - moderate
     - Sections rerun on the redesigned core, superseded tables dropped, verdicts and
       comments restated from the runs (gm_G1 6.7 mS, gm_aux 1.9 mS at tt).
     - doc/runs.md sections, each naming its command.
   * - N4
     - The tt gain rose from 38.5 to 40.0 dB and the ss_hot jitter from 35.9 to 49.7 ps without
       a traced cause.
     - minor
     - Traced: the gain follows the drawn finger widths written into the schematics (G1 in
       2.085 um fingers +0.57 dB, Gf in 0.625 um fingers +0.44 dB, gc_bias and out_buf
       fingers +0.48 dB); the extraction itself moves it 0.04 dB. The jitter is another draw
       of the seeded noise: with the noise off both out_buf drawings give 14.4 and 14.7 ps.
     - Leaf-by-leaf ac runs and eye runs with seeds 1 to 3 and noise off (doc/runs.md).
   * - N5
     - Own rows of the drawn leaves open: node_wiring, out_buf_bandwidth, dcoc_lpf
       pn_coupling.
     - minor
     - dcoc_lpf redrawn for the preamplifier with the sink rows under a VSS plate: pn_coupling
       5.1 % worst, met. The other two stay open and true in signoff/pending (61.1 fF, 2700
       MHz).
     - vga_cascade, out_buf and dcoc_lpf configurations (part of CI).
   * - N6
     - While DCOC_ON was low the hold nodes sat 88 mV above the sense common mode, because a
       chain from a saturated output conducts unequally on its two sides; at 2.04 us they
       were still 42 mV off, which added 2 to 5 mV to the reading and tied it to HOLD.
     - moderate
     - An equaliser on the preamplifier's outputs beside the one on DCP/DCN, so both chains
       see one voltage while the loop is open and the hold nodes rest at the chains' common
       mode. Precharging to VREP was tried and left them 7 to 12 mV off.
     - The offset bench prints the hold-node common mode at 2 us (hold_cm_mv) and the settled
       offset (settled_mv) beside the 2 us reading (offset yield runs): the 2 us reading lies
       within 0.56 mV of the settled one at tt and 1.67 mV at ss_cold. The common mode has a
       median of 1.7 mV at tt, but 9 of 100 samples exceed 5 mV (8.8 mV worst; 11 of 40 at
       ss_cold, 11.4 mV), because a large open-loop offset swings the preamplifier outputs
       apart during acquisition and the chains conduct unequally again. Not met for those
       samples; recorded in doc/runs.md.
   * - N7
     - out_buf's TAIL drains had two top contacts, about 3.7 kOhm to the far end of each strip
       and 55 mV of average drop against 102 mV of tail headroom at ss_hot_lowr.
     - moderate
     - TAIL drains contacted over their length; the OUT trunks narrowed where they carry no
       DC to keep the bandwidth.
     - out_buf extracted with wire resistance at ss_hot_lowr (``make tail-rc``): 83.2 mV,
       from 77.3 mV, still short of the 100 mV budget and open in the design notes; 101.8 mV
       with capacitance only.
   * - N8
     - tools/em.py took a box's current with a default of zero, so a selector that names no
       device passed, and licon cuts were not counted.
     - moderate
     - A selector that matches no transistor fails, as does a transistor with no operating
       point. Licon cuts are left out with the reason in L1: no limit is published for them.
     - tests/test_em.py (part of CI), with a selector that names no device.
   * - N9
     - EN raised 5 us after power-up misses the offset row, because the hold capacitors still
       charge from 0 V.
     - moderate
     - The datasheet and README require EN low for 100 us after the supply.
     - ``make powerup``, ss_cold, ten samples.
