gc_bias start-up from a supply ramp into the loads of three cells

.param ramp=200n

* SUPPLY THROUGH ITS SOURCE RESISTANCE
VSUP sup 0 pwl(0 0 {ramp} {vdd})
RSUP sup vdd 1

* I_GC FROM A KIT PMOS MIRROR
* The reference rises with the supply, as a current DAC on the same rail would.
IREF ref 0 pwl(0 0 {ramp} 100u)
RREF ref 0 1G
XPR ref ref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2
XPG igcd ref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2
VMG igcd igc 0

XBIAS vdd 0 igc isig1 isig2 isig3 vdump vbf vbn gc_bias

* CELL LOADS
* Each ISIG feeds a cell diode and the gates of its 40 tail fingers. The tail copies have
* their drains on VSS, which loads ISIG with the full channel, more than the cell does.
VMS isig1 diode1 0
XDS1 diode1 diode1 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XDS2 isig2 isig2 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XDS3 isig3 isig3 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XTS1 0 diode1 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 m=40
XTS2 0 isig2 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 m=40
XTS3 0 isig3 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 m=40
* four dump sinks of two fingers in each cell
XDUMP 0 vdump 0 0 sky130_fd_pr__nfet_01v8 w=6.25 l=1 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 m=24
* Gf tails of the three cells
XTF 0 vbf 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=12
* VBN: aux tail of cell 1, out_buf tail and sinks, dcoc_lpf replica
XTA 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=32
XBT 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=280
XREP 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=9.4 l=1 ad=2.726 as=2.726 pd=19.38 ps=19.38

.control
set num_threads=1
save v(vdd) vms#branch vmg#branch

* A fast ramp, as in the macro start-up bench, and a slow one, each judged on its own.
foreach ramp_time 200n 5u
  alterparam ramp=$ramp_time
  reset
  tran 2n 15u uic

  let isig = vms#branch
  let isig_end = isig[length(isig)-1]
  let vsupply = v(vdd)[length(v(vdd))-1]
  let igc_ua = vmg#branch[length(vmg#branch)-1]*1e6
  let isig1_ua = isig_end*1e6
  print igc_ua isig1_ua

* The time runs from the supply at 90 % until ISIG1 stays within 5 % of its final value.
* A reference that never starts leaves ISIG1 near zero.
  let tsupply = 0
  let tlow = 0
  let thigh = 0
  let low_limit = 0.95*isig_end
  let high_limit = 1.05*isig_end
  let isig_peak = vecmax(isig)
  meas tran tsupply when v(vdd)=0.9*vsupply cross=1
  if isig_end < 1e-6
    echo "tstart_us = 1000"
  else
    meas tran tlow when vms#branch=low_limit cross=last
    if isig_peak > high_limit
      meas tran thigh when vms#branch=high_limit cross=last
    end
    let tsettle = tlow
    if thigh > tsettle
      let tsettle = thigh
    end
    let tstart_us = (tsettle-tsupply)*1e6
    if tstart_us < 0
      let tstart_us = 0
    end
    print tstart_us
  end
end
.endc

.end
