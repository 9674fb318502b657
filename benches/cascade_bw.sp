vga_cascade bandwidth at maximum gain into the out_buf input
.include ../spice/gc_bias.sp
.include ../spice/out_buf.sp
.include ../spice/vga_cell.sp
.include ../spice/vga_cascade.sp

* SUPPLY AND GAIN CONTROL
VDD vdd 0 {vdd}
IGC vdd igcsrc {igc}
RGC vdd igcsrc 1G
VIGC igcsrc igc 0
XBIAS vdd 0 igc isig1 isig2 isig3 vdump vbf vbn gc_bias

* TIA-LIKE SOURCE
VCM cm 0 {vdd-0.45}
VDP tiap cm dc 0 ac 0.5
VDN tian cm dc 0 ac -0.5
RSP tiap inp 100
RSN tian inn 100
CSP inp 0 100f
CSN inn 0 100f

* DCOC PINS HELD AT THE CML COMMON MODE
VDC dc 0 {vdd-0.2}
RDP dc dcp 10k
RDN dc dcn 10k

* CASCADE UNDER TEST
XVGA vdd 0 inp inn stgp stgn isig1 isig2 isig3 vdump vbf dcp dcn vbn vga_cascade

* OUT_BUF INPUT LOAD, WITH THE CDR INPUT ON ITS OUTPUT
XBUF vdd 0 stgp stgn outp outn snsp snsn vbn out_buf
CLP outp 0 100f
CLN outn 0 100f

.control
set num_threads=1
save stgp stgn inp inn vigc#branch
op
let igc_ua = i(vigc)*1e6
echo "igc_ua = $&igc_ua"
ac dec 40 1meg 20G
let gain = db((v(stgp)-v(stgn))/(v(inp)-v(inn)))
meas ac g20 find gain at=20e6
let peak = vecmax(gain) - g20
let g3 = g20 - 3
meas ac fbw when gain=g3 fall=last
echo "gain_db = $&g20"
echo "peak_db = $&peak"
let bw = fbw/1e6
echo "bw_mhz = $&bw"
.endc
.end
