* ovf_amp DC bench: supply current, output CM, gain in both ranges, headroom of the key nodes.
* Sensor: 10 mV/mT differential source at CM 0.9 V behind 2 kOhm a side (plain resistors: the
* sensor is a bench model). Load: the transconductor's input pair, nfet_01v8_lvt 20 um x 2 um,
* sources on two 10 uA sinks joined by R_deg (77 kOhm, res_high_po), drains on VDD.
* VRC: 0.8 V through the 20 kOhm / 4 pF VREF branch. IB: 5 uA from VDD.
vdd vdd 0 {vdd}
vcm scm 0 0.9
vdif sdp scm 0
edn sdn scm sdp scm -1
rsp sdp inp 2k
rsn sdn inn 2k
vref vref 0 0.8
rvrc vref vrc 20k
cvrc vrc 0 4p
ib vdd ib 5u
vrng rng0 0 0
rrng rng0 rng 1k
xdut vdd 0 inp inn outp outn vrc rng ib ovf_amp
* load: the transconductor's pair
xlp vdd outp lsp 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xln vdd outn lsn 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrd1 lsp lsc 0 sky130_fd_pr__res_high_po_0p35 l=38.5
xrd2 lsc lsn 0 sky130_fd_pr__res_high_po_0p35 l=38.5
ilp lsp 0 10u
iln lsn 0 10u
.control
set num_threads=1
op
let idd = -i(vdd)
let iamp = idd - 20u
print idd
echo "supply_ua = $&iamp" 
let cm = (v(outp)+v(outn))/2
print cm v(xdut.vga) v(xdut.vgb) v(xdut.tail) v(xdut.n1a) v(xdut.n1b) v(xdut.vcm) v(xdut.pb) v(xdut.cms) v(xdut.ctail) v(xdut.oa) v(outp) v(outn)
dc vdif -0.1 0.1 0.01
let vo = v(outp)-v(outn)
let g1 = deriv(vo)
print vo g1
alter vrng dc = {vdd}
dc vdif -0.01 0.01 0.001
let vo = v(outp)-v(outn)
let g10 = deriv(vo)
print vo g10
.endc
.end
