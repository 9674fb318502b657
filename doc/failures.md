# Design failures

Failures met while designing the first cut, with their cause and fix. Figures come from
schematic runs at the corner named.

## out_buf

- **CML gain of -3.0 dB with a 4 um pair (tt).** Body effect lifts Vth to 0.78 V, so Vov is
  about 0.34 V and gm/Id about 3.8. The pair was widened to 12 um.
- **Tail margin of 0.08 V at ff_hot with an 8 um pair.** With the input common mode at
  VDD - 0.43 V and twice the current, the pair's Vgs of 1.06 V squeezes the tail. The 12 um pair
  gives 0.17 V.
- **Follower output common mode of 0.60 V at tt with 20 um followers.** Their Vgs was 0.99 V with
  a body-effect Vth of 0.80 V, which threatened the sink headroom at ss_cold. Followers of 40 um
  give 0.69 V at tt and leave the sinks 0.42 V at ss_cold.
- **ngspice error "unknown parameter (*)".** A `*` comment after a device line is read as a
  parameter. Comments on device lines use `$`.
