* gc_bias signal tail and dump current with mismatch, fixed seeds

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../spice/gc_bias.sp
.temp 27

VDD vdd 0 1.8
IGC vdd igcsrc 1u
RGC vdd igcsrc 1G
VIGC igcsrc igc 0
XBIAS vdd 0 igc isig1 isig2 isig3 vdump vbf vbn gc_bias

* CELL TAIL AND DUMP SINK COPIES
* Drains are held near their operating points in the cell at tt.
XDS isig1 isig1 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XTAIL tail isig1 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 m=20
VTAIL tail 0 0.55
XDUMPP dumpp vdump 0 0 sky130_fd_pr__nfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
VDUMPP dumpp 0 1.45
XDUMPN dumpn vdump 0 0 sky130_fd_pr__nfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
VDUMPN dumpn 0 1.45

.control
set num_threads=1
let k = 20*10/7
let samples = 20
let settings = vector(3)
let settings[0] = 1e-6
let settings[1] = 3e-6
let settings[2] = 10e-6
let ratio = unitvec(samples*3)
let dump = unitvec(samples*3)
let floor = unitvec(samples)

* SAMPLES
let n = 0
while n < samples
  let seed = 1000+n
  setseed $&seed
  mc_source

* The floor is read at zero I_gc and taken off, which leaves the mirror of k*I_gc.
  alter IGC dc = 0
  op
  let floor[n] = -i(vtail)
  destroy all
  let j = 0
  while j < 3
    let setting = settings[j]
    alter IGC dc = $&setting
    op
    let ratio[n*3+j] = (-i(vtail)-floor[n])/(k*i(vigc))
    let dump[n*3+j] = -(i(vdumpp)+i(vdumpn))*1e6
    destroy all
    let j = j+1
  end
  let n = n+1
end

* STATISTICS
let floor_mean_ua = mean(floor)*1e6
let floor_sigma_ua = sqrt(mean(floor*floor)-mean(floor)^2)*1e6
print floor_mean_ua floor_sigma_ua
let j = 0
while j < 3
  let sum_r = 0
  let sum_rr = 0
  let sum_d = 0
  let sum_dd = 0
  let n = 0
  while n < samples
    let r = ratio[n*3+j]
    let d = dump[n*3+j]
    let sum_r = sum_r+r
    let sum_rr = sum_rr+r*r
    let sum_d = sum_d+d
    let sum_dd = sum_dd+d*d
    let n = n+1
  end
  let igc_ua = settings[j]*1e6
  let tail_mean = sum_r/samples
  let tail_sigma = sqrt(sum_rr/samples-tail_mean*tail_mean)
  let dump_mean_ua = sum_d/samples
  let dump_sigma_ua = sqrt(sum_dd/samples-dump_mean_ua*dump_mean_ua)
  echo "igc_ua = $&igc_ua"
  print tail_mean tail_sigma dump_mean_ua dump_sigma_ua
  let j = j+1
end
.endc

.end
