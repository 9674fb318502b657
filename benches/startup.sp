* gc_bias start-up from a supply ramp with no initial state

.param igc_start=100u

* SUPPLY RAMP
VDD vdd 0 pwl(0 0 200n {vdd})
IGC vdd igcs {igc_start}
RGC vdd igcs 1G
VIGC igcs igc 0

XBIAS vdd 0 igc isig1 isig2 isig3 vdump vbf vbn gc_bias

.control
set num_threads=1
save v(vdd) v(xbias.src) vigc#branch
tran 2n 20u uic
let igc_end = vigc#branch[length(vigc#branch)-1]*1e6
echo "igc_ua = $&igc_end"

* The core current is the R_B voltage over R_B, so its settling is read on that voltage.
let vfinal = v(xbias.src)[length(v(xbias.src))-1]
let vsupply = v(vdd)[length(v(vdd))-1]
let t90 = 1e3
meas tran t90 when v(vdd)=0.9*vsupply cross=1
let tlow = 0
let thigh = 0
let low_limit = 0.95*vfinal
let high_limit = 1.05*vfinal
let vpeak = vecmax(v(xbias.src))

* A core that never starts leaves almost no voltage on R_B.
if vfinal < 0.05
  echo "tstart_us = 1000"
else
  meas tran tlow when v(xbias.src)=low_limit cross=last
  if vpeak > high_limit
    meas tran thigh when v(xbias.src)=high_limit cross=last
  end
  let tsettle = tlow
  if thigh > tsettle
    let tsettle = thigh
  end
  let tstart_us = (tsettle-t90)*1e6
  if tstart_us < 0
    let tstart_us = 0
  end
  let vsrc_mv = vfinal*1e3
  print vsrc_mv
  print tstart_us
end
.endc

.end
