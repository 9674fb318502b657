Design review
=============

Before design the plan was checked against the requirements alone, by working concrete cases
through it, and every fault was kept with its failing case (DR1 to DR8). A second review of the
plan added R1 to R3, and the first-cut simulations added F1 to F5. Each row names the
test or run that covers it. A run marked *planned* belongs to the corner work and has not been
made yet.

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
       the block bench, 0.66x to 1.46x of tt). Crossings *planned*.
   * - DR2
     - DCOC starts from a saturated low-pass, so the slow code stretches the acquisition.
     - serious
     - DCOC_ON follows EN through kit buffers, and a switch shorts DCP to DCN while it is low.
     - Mode runs of the offset bench (done at tt, ``make modes``). ss_cold and the hot, low-R,
       1.62 V crossings with the worst-sign seed *planned*.
   * - DR3
     - Constant-gm current spans 0.5x to 2x, which moves the knee and costs headroom at
       85 C with low R.
     - serious
     - Knee near 32 uA at tt. Stacks sized at typical load drop of 0.25 V.
     - ac at every corner (done, part of CI). Operating-point table at tt, ss_cold, ss_hot and
       ff_hot (done, ``make op``). ac at ff_hot with I_gc of 60, 100 and 150 uA and the
       crossings *planned*.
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
       with data during acquisition *planned*.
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
     - Aux pair 40/0.3 um with a 0.6 mA tail, giving T0 near 56.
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
     - Open. The sink needs a longer device or a cascode-free lower Vdsat. The out_buf tail
       needs a higher cell-3 common mode or its own bias.
     - Operating-point table at ss_cold and ss_hot (done).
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
