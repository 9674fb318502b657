VDP cmp cm PWL(
+ 0 0 1e-10 {-vpp/4} 6e-09 {-vpp/4} 6.1e-09 {vpp/2} 7e-09 {vpp/2}
+ ) td={tdata}
