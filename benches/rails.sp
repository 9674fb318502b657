nelcellvga rails: gain at 1 and 100 uA with the VSS drop of the extracted cascade
.param code=0 igc=100u
.include ../spice/nelcellvga.sp
.include ../spice/nelcellvga_core.sp
.include fixture.inc
.include pins.inc

* INPUT
VCM cm 0 {vdd-0.45}
VDP tiap cm dc 0 ac 0.5
VDN tian cm dc 0 ac -0.5

* Every node voltage of each operating point goes to a file, where tools/rails.py finds the
* pieces of the cascade's VSS.
.control
set num_threads=1
save outp outn inp inn vigc#branch

alterparam igc=100u
reset
op
print all > op_high.txt
ac lin 1 20e6 20e6
let high = db((v(outp)-v(outn))/(v(inp)-v(inn)))
echo "gain_high_db = $&high"

alterparam igc=1u
reset
op
print all > op_low.txt
ac lin 1 20e6 20e6
let low = db((v(outp)-v(outn))/(v(inp)-v(inn)))
echo "gain_low_db = $&low"
.endc
.end
